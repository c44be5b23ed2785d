import re
import tomllib

import numpy as np
import pytest

from benches import calibrate, offsets, spice
from benches import zout
from benches.zout import ZoutError

VDD = 0.7
STEP = 100e-6


def stepped(z_txp, z_txn, load=100.0, step=STEP):
    """Node moves of txp and txn for a current step into txp, from the nodal equations of two legs and the load."""
    conductance = np.array([[1 / z_txp + 1 / load, -1 / load], [-1 / load, 1 / z_txn + 1 / load]])
    delta_p, delta_n = np.linalg.solve(conductance, [step, 0.0])
    return delta_p, delta_n


def step_log(z_txp, z_txn, data=1, high=0.505, low=0.195):
    txp, txn = (high, low) if data else (low, high)
    delta_p, delta_n = stepped(z_txp, z_txn)
    return f"step = {txp} {txn} {txp + delta_p} {txn + delta_n}\n"


# impedance arithmetic
def test_leg_impedances_from_a_known_network():
    z_txp, z_txn = zout.leg_impedances(STEP, *stepped(50.0, 45.0))
    assert z_txp == pytest.approx(50.0, rel=1e-9)
    assert z_txn == pytest.approx(45.0, rel=1e-9)


def test_leg_impedances_see_a_factor_of_two_and_the_load():
    z_txp, _ = zout.leg_impedances(STEP, *stepped(100.0, 50.0))
    assert z_txp == pytest.approx(100.0, rel=1e-9)
    z_txp, _ = zout.leg_impedances(STEP, *stepped(50.0, 50.0, load=200.0), load_ohm=200.0)
    assert z_txp == pytest.approx(50.0, rel=1e-9)
    # the wrong load reads a different leg
    z_txp, _ = zout.leg_impedances(STEP, *stepped(50.0, 50.0, load=200.0), load_ohm=100.0)
    assert abs(z_txp - 50.0) > 5


@pytest.mark.parametrize("moves", [(-2.5e-3, -1e-3), (1e-3, 2.5e-3), (2.5e-3, -1e-3), (0.0, 0.0)])
def test_leg_impedances_reject_moves_that_no_network_gives(moves):
    with pytest.raises(ZoutError):
        zout.leg_impedances(STEP, *moves)


def test_driver_step_assigns_the_legs_by_data():
    high = zout.driver_step(step_log(48.0, 53.0, data=1), (6, 9, 1), VDD)
    assert high["pu_txp"] == (pytest.approx(48.0), 6)
    assert high["pd_txn"] == (pytest.approx(53.0), 9)
    low = zout.driver_step(step_log(53.0, 48.0, data=0), (6, 9, 0), VDD)
    assert low["pd_txp"] == (pytest.approx(53.0), 9)
    assert low["pu_txn"] == (pytest.approx(48.0), 6)


def test_driver_step_rejects_the_wrong_levels_and_a_bad_log():
    with pytest.raises(ZoutError, match="sits at"):
        zout.driver_step(step_log(50.0, 50.0, data=1), (7, 7, 0), VDD)
    with pytest.raises(ZoutError, match="printed 0 driver steps"):
        zout.driver_step("txp = 0.5\n", (7, 7, 1), VDD)
    with pytest.raises(ZoutError, match="garbled"):
        zout.driver_step("step = 0.505 0.195 0.5095 nan\n", (7, 7, 1), VDD)


# choosing the worst
@pytest.mark.parametrize("values, expected", [
    ([(52.3, 6), (48.8, 7)], (52.3, 6)),
    ([(48.8, 7), (52.3, 6)], (52.3, 6)),
    ([(51.0, 7), (47.0, 8)], (47.0, 8)),
    ([(47.0, 8), (51.0, 7)], (47.0, 8)),
])
def test_worse_takes_the_code_furthest_from_fifty(values, expected):
    assert zout.worse(values) == expected


def test_worse_needs_values():
    with pytest.raises(ZoutError):
        zout.worse([])


def seeds_with(first, second):
    legs = ("pu_txp", "pd_txp", "pu_txn", "pd_txn")
    return {11: {"worse": dict(zip(legs, first))}, 12: {"worse": dict(zip(legs, second))}}


@pytest.mark.parametrize("swap", [False, True])
def test_extremes_and_worst_seed_in_both_orders(swap):
    low_seed = [(50.5, 7), (49.0, 7), (51.0, 7), (43.0, 9)]
    high_seed = [(56.0, 5), (50.2, 7), (49.5, 8), (48.0, 8)]
    results = seeds_with(high_seed, low_seed) if swap else seeds_with(low_seed, high_seed)
    lowest, highest = zout.extremes(results)
    low_id, high_id = (12, 11) if swap else (11, 12)
    assert lowest == (43.0, low_id, "pd_txn", 9)
    assert highest == (56.0, high_id, "pu_txp", 5)
    assert zout.worst_seed(results) == low_id
    results[high_id]["worse"]["pu_txp"] = (57.5, 5)
    assert zout.worst_seed(results) == high_id


# searches replayed from the decisions that ngspice printed
def threshold(flip):
    return lambda code: code < flip


def trace_of(search, must_rise, **options):
    calls = []

    def record(code):
        calls.append((code, must_rise(code)))
        return calls[-1][1]

    try:
        search(record, **options)
    except calibrate.CalibrationError:
        pass
    return calls


@pytest.mark.parametrize("flip", [1, 9, 33, 63])
def test_trim_replay_matches_the_search(flip):
    trace = trace_of(calibrate.sar, threshold(flip))
    assert zout.rerun_search(calibrate.sar, trace, "trim") == flip - 1


@pytest.mark.parametrize("flip, start", [(8, 7), (5, 7), (12, 3), (1, 0)])
def test_walk_replay_finds_the_pair(flip, start):
    trace = trace_of(calibrate.walk, threshold(flip), start=start)
    assert zout.rerun_search(calibrate.walk, trace, "walk", start=start) == (flip - 1, flip)


@pytest.mark.parametrize("stuck", [True, False])
def test_walk_and_trim_at_a_rail_raise(stuck):
    walked = [(code, stuck) for code in (range(7, 16) if stuck else range(7, -1, -1))]
    with pytest.raises(ZoutError, match="railed"):
        zout.rerun_search(calibrate.walk, walked, "pull-up code", start=7)
    trimmed = [(32, stuck), (48 if stuck else 16, stuck), (56 if stuck else 8, stuck), (60 if stuck else 4, stuck),
               (62 if stuck else 2, stuck), (63 if stuck else 1, stuck)] + ([] if stuck else [(0, False)])
    with pytest.raises(ZoutError, match="railed"):
        zout.rerun_search(calibrate.sar, trimmed, "offset trim")


def test_replay_rejects_a_trace_that_the_search_did_not_make():
    with pytest.raises(ZoutError, match="decided at"):
        zout.rerun_search(calibrate.walk, [(7, True), (9, False)], "walk", start=7)
    with pytest.raises(ZoutError, match="more than the search"):
        zout.rerun_search(calibrate.walk, [(7, True), (8, False), (9, False)], "walk", start=7)
    with pytest.raises(ZoutError, match="beyond"):
        zout.rerun_search(calibrate.walk, [(7, True)], "walk", start=7)


def decision_lines(label, trace, rise_when_high=True):
    lines = []
    for code, rise in trace:
        high = rise if rise_when_high else not rise
        lines.append(f"{label} = {code} {int(rise)} {VDD if high else 1.2e-06}")
    return lines


def session_log(trim_flip=27, pu_flip=8, pd_flips=(7, 8), pu_start=7, pd_starts=(6, 7)):
    lines = decision_lines("trim_step", trace_of(calibrate.sar, threshold(trim_flip)))
    lines.append(f"pu_start = {pu_start}")
    lines += decision_lines("pu_step", trace_of(calibrate.walk, threshold(pu_flip), start=pu_start), False)
    for index, (flip, start) in enumerate(zip(pd_flips, pd_starts)):
        lines.append(f"pd{index}_start = {start}")
        lines += decision_lines(f"pd{index}_step", trace_of(calibrate.walk, threshold(flip), start=start))
    return "\n".join(lines) + "\n"


def test_calibration_reads_a_whole_session():
    found = zout.calibration(session_log(), VDD)
    assert found["trim"] == 26
    assert found["pu"] == (7, 8)
    assert found["pd"] == [(6, 7), (7, 8)]
    assert found["predicted"] == 3
    assert zout.states(found) == [(7, 6, 1), (7, 7, 1), (8, 7, 1), (8, 8, 1), (7, 6, 0), (7, 7, 0), (8, 7, 0), (8, 8, 0)]


def test_calibration_rejects_missing_and_garbled_decisions():
    log = session_log()
    with pytest.raises(ZoutError, match="pd1_start"):
        zout.calibration(log.replace("pd1_start = 7\n", ""), VDD)
    with pytest.raises(ZoutError, match="garbled"):
        zout.calibration(log.replace("pu_step = 7 1", "pu_step = 7 x", 1), VDD)
    with pytest.raises(ZoutError, match="not at a rail"):
        zout.calibration(log.replace(f"trim_step = 32 0 1.2e-06", "trim_step = 32 0 0.33"), VDD)
    # a walk that ngspice stopped at a rail
    railed = session_log(pu_flip=16, pu_start=14)
    with pytest.raises(ZoutError, match="pull-up code.*railed high"):
        zout.calibration(railed, VDD)


# the mismatch header
def test_mismatch_header_sets_its_own_seed_and_sigma():
    for header in (spice.header(spice.corner("tt", temp=0), seed=3),
                   f".option seed=5 reltol=1e-4\n.temp 0\n.param vdd=0.7\n.include \"{spice.ROOT / 'benches' / 'globals.sp'}\"\n"):
        text = zout.mismatch_header(header, 107)
        assert "seed=107" in text and "seed=3" not in text and "seed=5" not in text
        assert "reltol=1e-4" in text or "reltol" not in header
        assert ".param vthsigma=0.01" in text and "vthsigma=0\n" not in text
        assert "globals.sp" not in text and ".func jarea" in text


def test_mismatch_header_needs_the_globals():
    with pytest.raises(ZoutError, match="vthsigma"):
        zout.mismatch_header(".option seed=1\n.temp 0\n", 101)
    with pytest.raises(ZoutError, match="not there"):
        zout.mismatch_header('.option seed=1\n.include "/nowhere/globals.sp"\n', 101)


def test_other_end():
    assert zout.other_end(0) == 100
    assert zout.other_end(100) == 0
    assert zout.other_end(25) == 100


# draws
def test_draws_must_be_there_and_sane():
    log = "draw_0 = 0.004\ndraw_1 = -0.012\n"
    assert zout.draws(log, "draw", 2) == [0.004, -0.012]
    with pytest.raises(ZoutError, match="printed 0 values"):
        zout.draws(log, "draw", 3)
    with pytest.raises(ZoutError, match="printed 2 values"):
        zout.draws(log + "draw_1 = -0.012\n", "draw", 2)
    with pytest.raises(ZoutError, match="garbled"):
        zout.draws(log.replace("-0.012", "-0.0l2"), "draw", 2)
    with pytest.raises(ZoutError, match="no threshold offset"):
        zout.draws("draw_0 = 0\ndraw_1 = 0.01\n", "draw", 2)
    with pytest.raises(ZoutError, match="beyond"):
        zout.draws("draw_0 = 10\n", "draw", 1)


def test_check_draws_needs_new_values_each_seed():
    rng = np.random.default_rng(1)
    seeds = {seed: {f"x.n{index}": value for index, value in enumerate(rng.normal(0, 0.01, 20))} for seed in range(16)}
    zout.check_draws(seeds)
    repeated = dict(seeds)
    repeated[99] = seeds[3]
    with pytest.raises(ZoutError, match="same offsets"):
        zout.check_draws(repeated)
    with pytest.raises(ZoutError, match="no offsets"):
        zout.check_draws({})


def test_pooled_sigma_of_a_known_sample():
    # 1, 3, 5 and 7 mV lie 3, 1, 1 and 3 mV from their mean, so the pooled sigma is the root of 5 mV
    per_seed = {1: {"a.n1": 0.001, "a.n2": 0.003}, 2: {"a.n1": 0.005, "a.n2": 0.007}}
    assert zout.pooled_sigma(per_seed) == pytest.approx(2.2360679775e-3, rel=1e-10)
    assert zout.pooled_sigma({1: {"a.n1": 0.001, "b.n1": 0.0}, 2: {"a.n1": 0.003, "b.n1": 9.0}}, ("a.",)) == pytest.approx(0.001)
    assert zout.pooled_sigma({1: {"a.n1": -0.002, "a.n2": 0.002}}) == pytest.approx(0.002)


@pytest.mark.parametrize("per_seed, match", [
    ({1: {"a.n1": 0.001, "a.n2": float("nan")}}, "offset nan"),
    ({1: {"a.n1": 0.001, "a.n2": "0.002"}}, "offset '0.002'"),
    ({1: {"a.n1": 0.001, "a.n2": None}}, "offset None"),
    ({1: {"a.n1": 0.001, "a.n2": 0.002}, 2: {"b.n1": 0.001}}, "no offset"),
    ({1: {"a.n1": 0.001, "a.n2": 0.002}, 2: {"a.n1": 0.001}}, r"\[1, 2\]"),
    ({1: {"a.n1": 0.001}}, "offsets under"),
    ({}, "no offset"),
])
def test_pooled_sigma_fails_on_a_garbled_or_missing_offset(per_seed, match):
    with pytest.raises(ZoutError, match=match):
        zout.pooled_sigma(per_seed, ("a.",))


PATHS = ([f"xdrv.xs{index // 8}.n{index % 8}" for index in range(64)] + [f"xzcal.xcmp.n{index}" for index in range(30)]
         + list(zout.PAIR) + [f"xzcal.xrep{name}.n{index}" for name in ("1a", "2e") for index in range(6)])


@pytest.mark.parametrize("sigma", [0.007, 0.0101, 0.013])
def test_a_die_is_the_plain_draw_times_the_sigma(sigma):
    die = zout.draw_die(101, PATHS, sigma)
    raw = np.random.default_rng(101).normal(0.0, 1.0, len(PATHS))
    assert list(die) == PATHS
    assert list(die.values()) == pytest.approx(list(raw * sigma), rel=1e-15, abs=0)
    # a plain draw keeps its own scatter, so its sample sigma is not the stated one
    assert abs(np.std(list(die.values())) - sigma) > 1e-6
    assert zout.draw_die(101, PATHS, sigma) == die
    other = zout.draw_die(102, PATHS, sigma)
    assert all(other[path] != die[path] for path in PATHS)


def test_the_stated_sigma_keeps_the_pooled_dies_above_the_row():
    netlist = spice.cell_netlist()
    paths = zout.session_devices(netlist) + zout.driver_devices(netlist)
    dies = {seed: zout.draw_die(seed, paths) for seed in zout.SEEDS}
    pooled = zout.pooled_sigma(dies)
    assert sigma_row()["min"] * 1e-3 <= pooled < zout.VTH_SIGMA_V
    # the same seeds drawn at the row's own sigma pool below it
    assert zout.pooled_sigma({seed: zout.draw_die(seed, paths, 0.01) for seed in zout.SEEDS}) < 0.01
    assert len(zout.part(dies[101], *zout.PAIR)) == 2 and len(zout.part(dies[101], *zout.REPLICAS)) > 100


def readback_log(label, values):
    return "".join(f"{label}_{index} = {value:.6g}\n" for index, value in enumerate(values))


def sigma_row():
    limits = tomllib.loads(spice.LIMITS.read_text())
    return next(row for row in limits["spec"] if row["name"] == "zout_sigma")


def test_the_printed_sigmas_are_those_read_back(capsys):
    def printed_with(scale):
        results, carried = {}, {}
        for seed in (101, 102, 103):
            die = zout.draw_die(seed, PATHS)
            session, driver = zout.part(die, "xzcal."), zout.part(die, "xdrv.")
            values = [value * scale for value in session.values()]
            printed = zout.read_back(readback_log("draw", values), "draw", dict(zip(session, values)), "zcal")
            values = [value * scale for value in driver.values()]
            printed.update(zout.read_back(readback_log("drvdraw", values), "drvdraw", dict(zip(driver, values)), "driver"))
            carried[seed] = printed
            results[seed] = {"worse": {leg: (50.0 + seed / 1000, 8) for leg in zout.LEGS}, "trim": 30, "pu": (8, 9),
                             "pd": [(7, 8), (8, 9)], "predicted": 3, "searches": 3, "decisions": 6, "retries": 0,
                             "walk_cpu_s": 4.0, "driver_cpu_s": 5.0, "start_cpu_s": 1.0}
        zout.report(results, zout.sigmas(carried), 100.0, 0.0, 10.0)
        return spice.measures(capsys.readouterr().out), carried

    found, carried = printed_with(1.0)
    pooled = [value for printed in carried.values() for value in printed.values()]
    pair = [printed[path] for printed in carried.values() for path in zout.PAIR]
    replicas = [value for printed in carried.values() for path, value in printed.items() if path.startswith("xzcal.xrep")]
    assert found["vth_sigma_mv"] == pytest.approx(np.std(pooled) * 1e3, abs=1e-3)
    assert found["pair_sigma_mv"] == pytest.approx(np.std(pair) * 1e3, abs=1e-3)
    assert found["replica_sigma_mv"] == pytest.approx(np.std(replicas) * 1e3, abs=1e-3)
    assert found["drawn_sigma_mv"] == pytest.approx(zout.VTH_SIGMA_V * 1e3)
    halved, _ = printed_with(0.5)
    assert halved["vth_sigma_mv"] == pytest.approx(found["vth_sigma_mv"] / 2, abs=2e-3)
    assert halved["vth_sigma_mv"] < sigma_row()["min"]


def test_a_read_back_other_than_the_draw_fails():
    die = zout.draw_die(101, PATHS, 0.01)
    values = list(die.values())
    zout.read_back(readback_log("draw", values), "draw", die, "zcal")
    with pytest.raises(ZoutError, match="not the drawn"):
        zout.read_back(readback_log("draw", [values[1]] + values[1:]), "draw", die, "zcal")
    with pytest.raises(ZoutError, match="not the drawn"):
        zout.read_back(readback_log("draw", [value * 0.7 for value in values]), "draw", die, "zcal")
    with pytest.raises(ZoutError, match="printed 0 values"):
        zout.read_back(readback_log("draw", values[:-1]), "draw", die, "zcal")
    with pytest.raises(ZoutError, match="garbled"):
        zout.read_back(readback_log("draw", values).replace("draw_3 = ", "draw_3 = x"), "draw", die, "zcal")


# starting points of the driver
def test_guesses_map_each_state_and_need_every_one():
    block = "".join(f"xs0.net{index} = {index / 100}\n" for index in range(12))
    log = f"guess_0 = 1\n{block}txp = 0.5\ntxn = 0.2\nguess_1 = 1\n{block}txp = 0.2\ntxn = 0.5\n"
    found = zout.guesses(log, 2)
    assert found[1]["txp"] == 0.2 and found[0]["xs0.net3"] == 0.03
    sets = zout.nodesets(found[0]).split("\n")
    assert ".nodeset v(xdrv.xs15.net3)=0.03" in sets and ".nodeset v(txp)=0.5" in sets
    with pytest.raises(ZoutError, match="not 0 to 2"):
        zout.guesses(log, 3)
    with pytest.raises(ZoutError, match="printed"):
        zout.guesses("guess_0 = 1\ntxp = 0.5\n", 1)


# runs and their fallback
@pytest.mark.parametrize("options, name, reply", [("STEPPING_OPTIONS", "zcal", "step = 1 2 3 4\n"),
                                                   ("NODESET_OPTIONS", "decision0", "decision = 0.7\n")])
def test_run_session_repeats_a_failed_run_with_the_fallback(monkeypatch, tmp_path, options, name, reply):
    options = getattr(zout, options)
    decks = []

    def fake_run(text, folder, label):
        decks.append((label, text))
        if options in text:
            raise spice.SpiceError("ngspice failed: Timestep too small")
        return reply

    monkeypatch.setattr(spice, "run", fake_run)
    log, retried = zout.run_session(f"* deck\n{options}\n", tmp_path, name)
    assert retried and log == reply
    assert [label for label, _ in decks] == [name, f"{name}_fallback"]
    assert zout.FALLBACK_OPTIONS in decks[1][1] and options not in decks[1][1]


@pytest.mark.parametrize("log", [" meas tran q find v(cmp_out) at=0.45n failed!\n", "No. of Data Rows : 0\n"])
def test_run_session_fails_on_an_empty_measure_in_both_runs(monkeypatch, tmp_path, log):
    # ngspice exits 0 with such a log; spice.run must fail it, and the fallback run too
    import subprocess
    monkeypatch.setattr(spice.subprocess, "run",
                        lambda *args, **kwargs: subprocess.CompletedProcess(args, 0, stdout=log, stderr=""))
    with pytest.raises(ZoutError, match="then"):
        zout.run_session(f"* deck\n{zout.STEPPING_OPTIONS}\n", tmp_path, "zcal")


def test_run_session_has_no_fallback_for_the_driver(monkeypatch, tmp_path):
    calls = []

    def fake_run(text, folder, name):
        calls.append(name)
        raise spice.SpiceError("ngspice failed: exit code 1")

    monkeypatch.setattr(spice, "run", fake_run)
    with pytest.raises(ZoutError, match="exit code 1"):
        zout.run_session(f"* deck\n{zout.OPTIONS}\n", tmp_path, "driver0")
    assert calls == ["driver0"]


# offsets drawn in Python
CELLS = """.subckt pair a b vss
Nleft a b vss vss nmos_rvt nfin=2 delvtrand={agauss(0, vthsigma, 1)} $ left
Nright b a vss vss nmos_rvt nfin=2
+ delvtrand={agauss(0, vthsigma, 1)}
.ends pair
.subckt top a b vss
* two pairs
xone a b vss pair
xtwo b a vss pair
Cab a b 1f
.ends top
"""


def test_transistors_walk_the_hierarchy_in_order():
    assert offsets.transistors(CELLS, "top", "xblock.") == [
        "xblock.xone.nleft", "xblock.xone.nright", "xblock.xtwo.nleft", "xblock.xtwo.nright"]
    with pytest.raises(offsets.OffsetError, match="no subcircuit"):
        offsets.transistors(CELLS.replace(".subckt pair", ".subckt other"), "top")


def test_draws_repeat_for_a_seed_and_differ_between_seeds():
    paths = [f"x.n{index}" for index in range(400)]
    first = offsets.draw(101, paths, 0.01)
    assert offsets.draw(101, paths, 0.01) == first
    second = offsets.draw(102, paths, 0.01)
    assert all(first[path] != second[path] for path in paths)
    assert np.std(list(first.values())) == pytest.approx(0.01, rel=0.15)
    assert np.std(list(offsets.draw(101, paths, 0.02).values())) == pytest.approx(0.02, rel=0.15)
    with pytest.raises(offsets.OffsetError, match="twice"):
        offsets.draw(101, paths + paths[:1], 0.01)


def test_alter_lines_name_the_flattened_device():
    assert offsets.reference("xzcal.xcmp.ninp") == "@n.xzcal.xcmp.ninp[delvtrand]"
    assert offsets.alters({"xzcal.xcmp.ninp": -0.0125}, lambda path: path.replace("xzcal", "xtp7")) == [
        "alter @n.xtp7.xcmp.ninp[delvtrand] = -0.0125"]
    with pytest.raises(offsets.OffsetError):
        offsets.reference("nalone")


def test_readback_must_hold_the_drawn_values():
    drawn = {"a.n1": 0.0123456789, "a.n2": -0.004}
    offsets.check_readback(drawn, {"a.n1": 0.0123457, "a.n2": -0.004}, "deck")
    with pytest.raises(offsets.OffsetError, match="not the drawn"):
        offsets.check_readback(drawn, {"a.n1": 0.0124, "a.n2": -0.004}, "deck")
    with pytest.raises(offsets.OffsetError, match="not the drawn"):
        offsets.check_readback(drawn, {"a.n1": -0.0123456789, "a.n2": -0.004}, "deck")
    with pytest.raises(offsets.OffsetError, match="printed no"):
        offsets.check_readback(drawn, {"a.n1": 0.0123456789}, "deck")


# the trim deck
def test_trim_path_is_the_comparator_path_of_the_block():
    names = [line.split()[0].lower() for line in zout.trim_path()]
    assert {"xcmp", "xtrim", "xref", "xsel0a", "xsel1a", "xsel0b", "xsel1b"} <= set(names)
    assert not any(name.startswith(("xrep", "xpre")) for name in names)
    assert "ccmpin" in names and "crepenb" not in names


def altered(deck):
    return {name: float(value) for name, value in re.findall(r"(?m)^alter @n\.(\S+)\[delvtrand\] = (\S+)$", deck)}


def test_each_seed_gives_its_die_to_every_deck():
    netlist = spice.cell_netlist()
    session, driver, trim = zout.session_devices(netlist), zout.driver_devices(netlist), zout.trim_devices(netlist)
    assert len(session) > 500 and len(driver) > 2000 and "xload.nn" in session and "xzcal.xcmp.ninp" in trim
    assert set(trim) < set(session) and not set(session) & set(driver)
    dies = {seed: zout.draw_die(seed, session + driver) for seed in (101, 102)}
    header = spice.header(spice.corner("tt", temp=0))
    trim_side = altered(zout.trim_deck(header, netlist, VDD, 100.0, {seed: {path: die[path] for path in trim}
                                                                     for seed, die in dies.items()}))
    assert len(trim_side) == 2 * len(trim)
    for seed, die in dies.items():
        own = zout.part(die, "xzcal.", "xload.")
        for deck in (zout.zcal_deck(header, netlist, VDD, 0.0, 100.0, own),
                     zout.decision_deck(header, netlist, VDD, 0.0, own, 30, (8, 7, 1), {"rext": 0.35}, zout.sample(own))):
            assert altered(deck) == pytest.approx({path: die[path] for path in session}, abs=1e-12)
        driver_side = altered(zout.driver_deck(header, netlist, VDD, (8, 8, 1), {"txp": 0.5}, zout.part(die, "xdrv.")))
        assert driver_side == pytest.approx({path: die[path] for path in driver}, abs=1e-12)
        mapped = {path: trim_side[zout.in_trim_deck(seed)(path)] for path in trim}
        assert mapped == pytest.approx({path: die[path] for path in trim}, abs=1e-12)
    assert dies[101] != dies[102]


def test_a_decision_deck_holds_one_decision_at_its_trim_codes_and_node_sets():
    netlist = spice.cell_netlist()
    die = zout.draw_die(101, zout.session_devices(netlist))
    header = spice.header(spice.corner("tt", temp=0))
    deck = zout.decision_deck(header, netlist, VDD, 0.0, die, 41, (9, 4, 2), {"rext": 0.35, "xzcal.ref": 0.35})
    assert deck.count("\ntran ") == 1 and "trim_step" not in deck and "pu_dc" not in deck
    assert zout.NODESET_OPTIONS in deck and zout.STEPPING_OPTIONS not in deck
    assert ".nodeset v(rext)=0.35" in deck and ".nodeset v(xzcal.ref)=0.35" in deck
    sources = dict(re.findall(r"(?m)^v(\w+) \w+_src 0 (\S+)$", deck))
    assert [float(sources[f"trim{bit}"]) for bit in range(6)] == [VDD, 0, 0, VDD, 0, VDD]
    assert [float(sources[f"pu{bit}"]) for bit in range(4)] == [VDD, 0, 0, VDD]
    assert [float(sources[f"pd{bit}"]) for bit in range(4)] == [0, 0, VDD, 0]
    assert (float(sources["cal_sel1"]), float(sources["cal_sel0"])) == (VDD, 0)
    assert deck.count("echo draw_") == len(die)
    session = zout.zcal_deck(header, netlist, VDD, 0.0, 100.0, die)
    assert "trim_step" in session and "pu_dc" in session and "pd1_dc" in session


def trim_log(flips, draws_of=None):
    lines = []
    for seed, flip in flips.items():
        for index, value in enumerate((draws_of or {}).get(seed, [])):
            lines.append(f"tdraw_{seed}_{index} = {value}")
    traces = {seed: trace_of(calibrate.sar, threshold(flip)) for seed, flip in flips.items()}
    # the shared deck prints its seeds' decisions step by step, interleaved
    for step in range(max(len(trace) for trace in traces.values())):
        for seed, trace in traces.items():
            if step < len(trace):
                lines += decision_lines(f"trim_step_{seed}", [trace[step]])
    return "\n".join(lines) + "\n"


def dies_for(seeds):
    paths = ["xzcal.xcmp.ninp", "xzcal.xcmp.ninn", "xzcal.xcmp.ntail", "xzcal.xtrim.xinv0.np"]
    return {seed: zout.draw_die(seed, paths) for seed in seeds}


@pytest.mark.parametrize("order", [(101, 102), (102, 101)])
def test_trims_read_each_seed_of_the_shared_deck(order):
    dies = {seed: dies_for(order)[seed] for seed in order}
    flips = {101: 27, 102: 1}
    log = trim_log({seed: flips[seed] for seed in order}, {seed: list(dies[seed].values()) for seed in order})
    assert zout.trims(log, dies, VDD) == {101: 26, 102: 0}


def test_trims_fail_on_a_garbled_missing_or_foreign_line():
    dies = dies_for((101, 102))
    draws_of = {seed: list(die.values()) for seed, die in dies.items()}
    log = trim_log({101: 27, 102: 40}, draws_of)
    assert zout.trims(log, dies, VDD) == {101: 26, 102: 39}
    with pytest.raises(ZoutError, match="garbled"):
        zout.trims(log.replace("trim_step_102 = 32 1", "trim_step_102 = 32 l", 1), dies, VDD)
    with pytest.raises(ZoutError, match="seed 102"):
        zout.trims("\n".join(line for line in log.split("\n") if not line.startswith("trim_step_102 = 36")), dies, VDD)
    with pytest.raises(ZoutError, match="does not hold"):
        zout.trims(log + "trim_step_103 = 32 1 0.7\n", dies, VDD)
    with pytest.raises(ZoutError, match="not the drawn"):
        zout.trims(log.replace(f"tdraw_101_1 = {draws_of[101][1]}", f"tdraw_101_1 = {draws_of[101][1] + 0.01}"), dies, VDD)
    with pytest.raises(ZoutError, match="tdraw_102_0"):
        zout.trims(log.replace("tdraw_102_0", "other"), dies, VDD)
    with pytest.raises(ZoutError, match="not at a rail"):
        zout.trims(log.replace("trim_step_101 = 32 0 1.2e-06", "trim_step_101 = 32 0 0.35"), dies, VDD)
    with pytest.raises(ZoutError, match="railed"):
        zout.trims(trim_log({101: 64, 102: 40}, draws_of), dies, VDD)


def test_walk_starts_need_every_walk_inside_the_range():
    log = "pu_guess = 12\npd0_guess = 11\npd1_guess = 12\n"
    assert zout.walk_starts(log) == {"pu": 12, "pd0": 11, "pd1": 12}
    with pytest.raises(ZoutError, match="pd1_guess"):
        zout.walk_starts(log.replace("pd1_guess = 12\n", ""))
    with pytest.raises(ZoutError, match="predicted"):
        zout.walk_starts(log.replace("pu_guess = 12", "pu_guess = 15"))


# the pair at three sigma
def test_the_pair_decks_set_the_pair_alone_in_both_senses():
    offset = zout.PAIR_SIGMAS * zout.VTH_SIGMA_V
    assert zout.pair_die(1) == {"xzcal.xcmp.ninp": pytest.approx(offset), "xzcal.xcmp.ninn": pytest.approx(-offset)}
    assert zout.pair_die(-1) == {"xzcal.xcmp.ninp": pytest.approx(-offset), "xzcal.xcmp.ninn": pytest.approx(offset)}
    with pytest.raises(ZoutError):
        zout.pair_die(0)
    netlist = spice.cell_netlist()
    assert set(zout.PAIR) < set(zout.trim_devices(netlist))
    header = zout.mismatch_header(spice.header(spice.corner("ss", temp=100)), 1, 0)
    deck = zout.trim_deck(header, netlist, 0.665, 0.0, {"pos": zout.pair_die(1)}, threshold=True)
    assert altered(deck) == {"xtppos.xcmp.ninp": pytest.approx(offset), "xtppos.xcmp.ninn": pytest.approx(-offset)}
    assert ".param vthsigma=0\n" in deck
    assert deck.count("echo level_pos = ") == 1 and f"repeat {zout.LEVEL_STEPS}" in deck
    assert "vlevel_pos level_pos 0 0.665" in deck and "rrep1_pos level_pos rext_pos 200" in deck
    plain = zout.trim_deck(header, netlist, 0.665, 0.0, {"pos": zout.pair_die(1)})
    assert "level_pos =" not in plain and "alter vcal_sel0 dc = 0.665" not in plain


def level_log(label, trip, ref=0.3325, vdd=0.665, steps=zout.LEVEL_STEPS, step=0.002375):
    """The echo lines of a level search on a comparator that decides high above trip on rext."""
    low, high = vdd / 2 - zout.LEVEL_SPAN_V, vdd / 2 + zout.LEVEL_SPAN_V
    lines = []
    for _ in range(steps):
        middle = (low + high) / 2
        q = vdd if middle > trip else 1e-6
        lines.append(f"level_{label} = {middle:.9g} {ref} {q} {ref - step:.9g} {ref + step:.9g}")
        low, high = (low, middle) if middle > trip else (middle, high)
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("residue", [0.0012, 0.00001, 0.0023, -0.0004, 0.02])
def test_threshold_reads_the_residue_from_the_bisection(residue):
    found = zout.threshold(level_log("pos", 0.3325 - residue), "pos", 0.665)
    assert found["residue"] == pytest.approx(residue, abs=found["bracket"] / 2 + 1e-12)
    assert found["bracket"] == pytest.approx(2 * zout.LEVEL_SPAN_V / 2 ** zout.LEVEL_STEPS, rel=1e-4)
    assert found["bracket"] < 1e-4
    assert found["step"] == pytest.approx(0.002375)


def test_threshold_fails_on_a_bad_search():
    log = level_log("pos", 0.3313)
    with pytest.raises(ZoutError, match="printed 10 steps"):
        zout.threshold("\n".join(log.split("\n")[1:]), "pos", 0.665)
    with pytest.raises(ZoutError, match="printed 0 steps"):
        zout.threshold(log, "neg", 0.665)
    with pytest.raises(ZoutError, match="garbled"):
        zout.threshold(log.replace(" 0.3325 ", " 0.33x5 ", 1), "pos", 0.665)
    rows = log.split("\n")
    words = rows[2].split()
    with pytest.raises(ZoutError, match="left cmp_out"):
        zout.threshold(log.replace(rows[2], " ".join(words[:4] + ["0.3"] + words[5:])), "pos", 0.665)
    with pytest.raises(ZoutError, match="high at every level"):
        zout.threshold(level_log("pos", 0.1), "pos", 0.665)
    with pytest.raises(ZoutError, match="low at every level"):
        zout.threshold(level_log("pos", 0.6), "pos", 0.665)
    # a decision that does not order by level
    flipped = rows[0].replace(" 0.665 ", " 1e-06 ") if " 0.665 " in rows[0] else rows[0].replace(" 1e-06 ", " 0.665 ")
    with pytest.raises(ZoutError, match="decided low at"):
        zout.threshold(log.replace(rows[0], flipped), "pos", 0.665)


def test_pair_trim_reports_a_rail_as_a_finding():
    def log_of(trace):
        return "\n".join(decision_lines("trim_step_pos", trace)) + "\n"

    assert zout.pair_trim(log_of(trace_of(calibrate.sar, threshold(58))), "pos", VDD) == (57, False)
    assert zout.pair_trim(log_of(trace_of(calibrate.sar, threshold(70))), "pos", VDD) == (63, True)
    assert zout.pair_trim(log_of(trace_of(calibrate.sar, threshold(0))), "pos", VDD) == (0, True)
    assert zout.pair_trim(log_of(trace_of(calibrate.sar, threshold(1))), "pos", VDD) == (0, False)
    with pytest.raises(ZoutError, match="decided at"):
        zout.pair_trim(log_of([(32, True), (40, True)]), "pos", VDD)
    with pytest.raises(ZoutError, match="more than the search"):
        zout.pair_trim(log_of(trace_of(calibrate.sar, threshold(58)) + [(5, True)]), "pos", VDD)


def test_report_pair_takes_the_larger_residue(capsys):
    level = {"residue": 0.0012, "bracket": 8.8e-5, "step": 0.002375}
    zout.report_pair({1: (57, False, level), -1: (6, False, dict(level, residue=-0.0019))})
    found = spice.measures(capsys.readouterr().out)
    assert found["pair3s_residue_mv"] == pytest.approx(1.9)
    assert found["pair3s_residue_pos_mv"] == pytest.approx(1.2) and found["pair3s_residue_neg_mv"] == pytest.approx(-1.9)
    assert found["pair3s_trim_pos"] == 57 and found["pair3s_railed_neg"] == 0
    assert found["trim_step_mv"] == pytest.approx(2.375)
    assert found["pair3s_offset_mv"] == pytest.approx(30.3)


# read-back in the driver runs
def test_driver_runs_set_every_device_and_read_back_the_checked_ones():
    netlist = spice.cell_netlist()
    driver = zout.part(zout.draw_die(101, zout.driver_devices(netlist)), "xdrv.")
    header = spice.header(spice.corner("ss", temp=100))
    sample = zout.sample(driver)
    assert list(sample) == list(driver)[::zout.READBACK_STRIDE] + list(driver)[-1:]
    decks = [zout.driver_deck(header, netlist, 0.665, state, {"txp": 0.5}, driver, checked)
             for state, checked in (((12, 11, 1), None), ((13, 12, 0), sample))]
    for deck in decks:
        assert altered(deck) == pytest.approx(driver, abs=1e-12)
    assert [line for line in decks[0].split("\n") if line.startswith("alter @")] == \
        [line for line in decks[1].split("\n") if line.startswith("alter @")]
    assert decks[0].count("echo drvdraw_") == len(driver)
    assert decks[1].count("echo drvdraw_") == len(sample) < len(driver) / 50
    log = readback_log("drvdraw", sample.values())
    assert zout.read_back(log, "drvdraw", sample, "driver") == pytest.approx(sample, rel=1e-5)


@pytest.mark.parametrize("start, pu_low, expected", [(11, 12, 11), (11, 13, 12), (11, 10, 9), (0, 11, 0), (14, 13, 14),
                                                     (13, 14, 14)])
def test_pull_down_starts_follow_the_pull_up_pair(start, pu_low, expected):
    assert zout.shifted(start, pu_low, 12) == expected


# one decision a run
def block_print(label, count, extra=""):
    lines = []
    for index in range(count):
        lines.append(f"{label}_{index} = 1")
        lines += [f"xzcal.n{node} = {index + node / 100}" for node in range(12)] + [f"rext = 0.3{index}", "vdrv#branch = -0.001"]
        lines.append(extra)
    return "\n".join(lines) + "\n"


def test_node_blocks_map_each_state_and_need_every_one():
    found = zout.node_blocks(block_print("state", 2), "state", 2)
    assert found[1]["xzcal.n3"] == pytest.approx(1.03) and found[0]["rext"] == pytest.approx(0.30)
    assert not any("#" in name for name in found[0])
    with pytest.raises(ZoutError, match="not 0 to 2"):
        zout.node_blocks(block_print("state", 2), "state", 3)
    with pytest.raises(ZoutError, match="printed 1 nodes"):
        zout.node_blocks("state_0 = 1\nrext = 0.3\n", "state", 1)


def test_ladder_and_block_nodes_merge_at_the_seeds_trim():
    printed = {"xtpl.xtrim.tap5": 0.32, "xtpl.xtrim.xinv0.xn": 0.0, "xtpl.ref": 0.35, "xtpl.trimref": 0.33,
               "xtpl.xref.mid": 0.5, "xtpl.xcmp.xl": 0.7, "rext_l": 0.35, "trim0_l": 0.7}
    ladder = zout.ladder_nodes(printed)
    assert ladder == {"xzcal.xtrim.tap5": 0.32, "xzcal.xtrim.xinv0.xn": 0.0, "xzcal.ref": 0.35,
                      "xzcal.trimref": 0.33, "xzcal.xref.mid": 0.5}
    with pytest.raises(ZoutError, match="no ladder nodes"):
        zout.ladder_nodes({"xtpl.xcmp.xl": 0.7, "xtpl.ref": 0.35})
    block = {"xzcal.xtrim.tap5": 0.1, "xzcal.xtrim.tap9": 0.2, "xzcal.ref": 0.1, "xzcal.xcmp.xl": 0.7, "rext": 0.34,
             "trim5": 0.7, "trim5_src": 0.7, "trim0": 0.0}
    nodes = zout.start_nodes(block, ladder, 0b000011, VDD)
    assert "xzcal.xtrim.tap9" not in nodes and nodes["xzcal.xtrim.tap5"] == 0.32 and nodes["xzcal.ref"] == 0.35
    assert nodes["xzcal.xcmp.xl"] == 0.7 and nodes["rext"] == 0.34
    assert [nodes[f"trim{bit}"] for bit in range(6)] == [VDD, VDD, 0, 0, 0, 0]
    assert nodes["trim5_src"] == 0 and nodes["trim0_src"] == VDD


def test_state_and_ladder_decks_set_each_state_in_turn():
    netlist = spice.cell_netlist()
    header = zout.mismatch_header(spice.header(spice.corner("tt", temp=0)), 1, 0)
    deck = zout.state_deck(header, netlist, VDD, 0.0, [(12, 7, 1), (13, 12, 2)])
    control = deck.split(".control")[1]
    assert control.count("\nop\n") == 2 and "echo state_1 = 1" in control and "alter @" not in control
    first, second = control.split("echo state_0 = 1")
    assert f"alter vpu3 dc = {VDD}" in first and "alter vpu0 dc = 0" in first and f"alter vcal_sel0 dc = {VDD}" in first
    assert f"alter vpd2 dc = {VDD}" in second and f"alter vcal_sel1 dc = {VDD}" in second and "alter vcal_sel0 dc = 0" in second
    ladder = zout.ladder_deck(header, netlist, VDD, 0.0, [41])
    assert f"alter vtrim5_l dc = {VDD}" in ladder and "alter vtrim4_l dc = 0" in ladder and "echo ladder_0 = 1" in ladder


def test_settled_reads_the_decision_and_fails_off_a_rail():
    assert zout.settled("decision = 0.699\n", VDD, "d") is True
    assert zout.settled("decision = 3e-08\n", VDD, "d") is False
    with pytest.raises(ZoutError, match="not at a rail"):
        zout.settled("decision = 0.35\n", VDD, "d")
    with pytest.raises(ZoutError, match="printed 0 values"):
        zout.settled("q = 0.7\n", VDD, "d")


@pytest.mark.parametrize("flip, start, high_rises", [(8, 7, True), (8, 11, True), (3, 7, False), (12, 12, False)])
def test_walk_from_finds_the_pair_of_a_decision_function(flip, start, high_rises):
    asked = []

    def decide_at(code):
        asked.append(code)
        rise = code < flip
        return rise if high_rises else not rise

    assert zout.walk_from("walk", start, high_rises, decide_at) == (flip - 1, flip)
    assert len(asked) == (flip - start + 1 if start < flip else start - flip + 2)
    with pytest.raises(ZoutError, match="walk: .*railed"):
        zout.walk_from("walk", 7, high_rises, lambda code: high_rises)


def test_the_nominal_deck_hands_its_states_to_the_decisions():
    nodes = "".join(f"xzcal.n{node} = {node / 100}\n" for node in range(12)) + "n.xzcal.xcmp.ninp#di = 0.1\nvdrv#branch = -1e-3\n"
    log = (f"pu_dc = 8 0.3 0.35 0.35\nstate_at = 8 7 1\n{nodes}end of state\npu_dc = 12 0.34 0.35 0.35\n"
           f"state_at = 12 7 1\n{nodes}end of state\npu_guess = 12\npd0_dc = 8 0.3 0.35 0.35\nstate_at = 12 8 2\n"
           f"{nodes}end of state\npd0_guess = 11\n")
    found = zout.harvested(log)
    assert set(found) == {(8, 7, 1), (12, 7, 1), (12, 8, 2)}
    assert found[(12, 7, 1)] == {f"xzcal.n{node}": node / 100 for node in range(12)}
    with pytest.raises(ZoutError, match="printed 0 nodes"):
        zout.harvested("state_at = 8 7 1\npu_guess = x\n")
    deck = zout.nominal_deck(spice.header(spice.corner("tt", temp=0)), spice.cell_netlist(), VDD, 0.0)
    assert "echo state_at = $code 7 1" in deck and "echo state_at = $pucode $code 2" in deck
    assert deck.count("print all") == 3
