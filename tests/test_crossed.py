import pytest

from benches import crossed, spice


def replica_rext_mv(conductance, supply_mv=700.0):
    # rext over 200 ohm against a replica of the given conductance
    return supply_mv * conductance * 200 / (1 + conductance * 200)


def test_pull_up_code_of_a_linear_replica():
    step = 1.5e-4
    base = 1 / 200 - 4.5 * step
    rext7 = replica_rext_mv(base)
    rext8 = replica_rext_mv(base + step)
    assert crossed.pull_up_code(rext7, rext8, 700.0) == pytest.approx(11.5, abs=1e-6)


def test_pull_up_code_below_code_7_when_the_replica_is_strong():
    step = 1.5e-4
    base = 1 / 200 + 3 * step
    code = crossed.pull_up_code(replica_rext_mv(base), replica_rext_mv(base + step), 700.0)
    assert code == pytest.approx(4.0, abs=1e-6)


def test_pull_up_code_refuses_swapped_or_garbled_levels():
    low, high = replica_rext_mv(4.5e-3), replica_rext_mv(4.6e-3)
    with pytest.raises(ValueError):
        crossed.pull_up_code(high, low, 700.0)
    with pytest.raises(ValueError):
        crossed.pull_up_code(0.0, high, 700.0)
    with pytest.raises(ValueError):
        crossed.pull_up_code(low, 700.0, 700.0)


def leg_ohms(first, step):
    return [1 / (first + code * step) for code in range(16)]


def test_pull_down_code_inside_the_range():
    step = 1e-3
    assert crossed.pull_down_code(leg_ohms(1 / 50 - 9.25 * step, step)) == pytest.approx(9.25, abs=1e-6)


def test_pull_down_code_extrapolated_past_either_rail():
    step = 1e-3
    assert crossed.pull_down_code(leg_ohms(1 / 50 + 2 * step, step)) == pytest.approx(-2, abs=1e-6)
    assert crossed.pull_down_code(leg_ohms(1 / 50 - 17 * step, step)) == pytest.approx(17, abs=1e-6)


def test_pull_down_code_refuses_a_short_or_reversed_sweep():
    ohms = leg_ohms(1 / 60, 5e-4)
    with pytest.raises(ValueError):
        crossed.pull_down_code(ohms[:15])
    with pytest.raises(ValueError):
        crossed.pull_down_code(ohms[::-1])


def test_rail_margin_takes_the_nearer_rail():
    assert crossed.rail_margin(13.0) == 2.0
    assert crossed.rail_margin(1.5) == 1.5


def ffemux_log(setups, holds, errors=(0, 0, 0)):
    found = {"main_errors": errors[0], "pre_errors": errors[1], "post_errors": errors[2],
             "bits_compared": 97, "slot_min_ps": 39.0, "slot_max_ps": 41.0}
    for latch, setup, hold in zip(crossed.FFEMUX_LATCHES, setups, holds):
        found[f"setup_{latch}_ps"] = setup
        found[f"hold_{latch}_ps"] = hold
    return found


def test_ffemux_worst_margin_in_either_order():
    setups = [60.0] * 12
    holds = [70.0] * 12
    setups[2], setups[9] = 20.0, 40.0
    holds[4], holds[7] = 50.0, 30.0
    result = crossed.judge_ffemux(ffemux_log(setups, holds))
    assert result.passed
    assert result.figures["setup, hold"] == "20.0 ps (post0), 30.0 ps (pre2)"
    setups[2], setups[9] = 40.0, 20.0
    holds[4], holds[7] = 30.0, 50.0
    result = crossed.judge_ffemux(ffemux_log(setups, holds))
    assert result.figures["setup, hold"] == "20.0 ps (main3), 30.0 ps (pre1)"


def test_ffemux_fails_on_errors_and_on_a_negative_margin():
    assert not crossed.judge_ffemux(ffemux_log([60.0] * 12, [70.0] * 12, errors=(0, 1, 0))).passed
    holds = [70.0] * 12
    holds[5] = -3.0
    result = crossed.judge_ffemux(ffemux_log([60.0] * 12, holds))
    assert not result.passed and "post1" in result.failures[0]


def test_missing_figure_fails_loudly():
    found = ffemux_log([60.0] * 12, [70.0] * 12)
    del found["hold_pre3_ps"]
    with pytest.raises(spice.SpiceError):
        crossed.judge_ffemux(found)
    with pytest.raises(spice.SpiceError):
        crossed.judge_driver({"vppd_mv": 600.0})


def test_startup_needs_nine_cycles_on_every_release():
    good = {"start_cycles": 9, "restart_cycles": 9, "held_high_cycles": 9, "held_low_cycles": 9, "start_delay_ps": 1500}
    assert crossed.judge_startup(good).passed
    assert not crossed.judge_startup({**good, "restart_cycles": 10}).passed
    assert not crossed.judge_startup({**good, "start_cycles": 8}).passed
    assert not crossed.judge_startup({**good, "held_high_cycles": 0}).passed
    assert not crossed.judge_startup({**good, "held_low_cycles": 18}).passed
    with pytest.raises(spice.SpiceError):
        crossed.judge_startup({key: value for key, value in good.items() if key != "held_low_cycles"})


def test_driver_swing_limit():
    found = {"vppd_mv": 361.0, "edge_ps": 11.0, "z_pu_ohm": 60.0, "z_pd_ohm": 59.0}
    assert crossed.judge_driver(found).passed
    assert not crossed.judge_driver({**found, "vppd_mv": 180.5}).passed
    assert not crossed.judge_driver({**found, "edge_ps": 22.0}).passed


def test_zcal_fails_when_the_code_leaves_the_range():
    found = {"cmp_decisions_ok": 4, "lone_1mv_ok": 4, "trim_step_mv": 2.5, "trim_span_mv": 157.5,
             "trim_low_mv": -80.0, "half_supply_mv": 350.0}
    step = 1.5e-4
    base = 1 / 200 - 4.5 * step
    inside = {**found, "rext_code7_mv": replica_rext_mv(base), "rext_code8_mv": replica_rext_mv(base + step)}
    assert crossed.judge_zcal(inside).passed
    base = 1 / 200 - 9.5 * step
    outside = {**found, "rext_code7_mv": replica_rext_mv(base), "rext_code8_mv": replica_rext_mv(base + step)}
    result = crossed.judge_zcal(outside)
    assert not result.passed and "16.5" in result.failures[0]
    assert not crossed.judge_zcal({**inside, "lone_1mv_ok": 3}).passed


def test_cases_cross_the_ranges_and_leave_the_locked_corners():
    locked = spice.corners()
    for case, (process, changes) in crossed.CASES.items():
        entry = crossed.corner_entry(case)
        assert entry["process"] == process
        assert 0.665 <= entry["vdd"] <= 0.735
        assert entry["temp"] in (0, 100)
        assert entry["params"]["rspread"] in (0.85, 1.15)
        same = {key: locked[process][key] for key in ("vdd", "temp")}
        assert {key: entry[key] for key in ("vdd", "temp")} != same or \
            entry["params"]["rspread"] != locked[process]["params"]["rspread"]
    assert crossed.corner_entry("ss") == spice.corner("ss")


def test_unknown_case_is_refused():
    with pytest.raises(spice.SpiceError):
        crossed.corner_entry("nokit")
    with pytest.raises(SystemExit):
        crossed.main(["--case", "nokit"])


def pdstep_log(ohms, pu_change=0.0):
    found = {f"r_pd{code}_ohm": ohm for code, ohm in enumerate(ohms)}
    found.update({"r_pu7_ohm": 50.0, "pu_change_pct": pu_change, "pd_change_pct": 37.0})
    return found


def test_pdstep_reports_the_pull_down_code_and_a_moving_pull_up():
    result = crossed.judge_pdstep(pdstep_log(leg_ohms(1 / 50 - 6.5e-3, 1e-3)))
    assert result.passed
    assert result.figures["pull-down code for 50 ohm"] == "6.5 (6.5 from a rail)"
    assert not crossed.judge_pdstep(pdstep_log(leg_ohms(1 / 50 - 6.5e-3, 1e-3), pu_change=0.5)).passed
    assert not crossed.judge_pdstep(pdstep_log(leg_ohms(1 / 50 - 18e-3, 1e-3))).passed
    with pytest.raises(spice.SpiceError):
        crossed.judge_pdstep(pdstep_log(leg_ohms(1 / 50, 1e-3)[:12]))


def test_deck_keeps_its_title_and_takes_the_corner_before_its_body():
    entry = crossed.corner_entry("ss_cold")
    text = crossed.deck_text("zcal", entry)
    lines = text.split("\n")
    assert lines[0].startswith("zcal bench")
    assert ".temp 0" in lines and ".param vdd=0.665" in lines and ".param rspread=1.15" in lines
    assert text.index("globals.sp") < text.index("cells/inv.sp") < text.index("rshunt=1e10")
