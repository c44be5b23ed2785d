import pytest

from benches.calibrate import CalibrationError, majority, sar, supply, walk


def threshold(flip):
    """Fake comparator that asks for a higher code below flip."""
    calls = []

    def must_rise(code):
        calls.append(code)
        return code < flip

    must_rise.calls = calls
    return must_rise


@pytest.mark.parametrize("flip", [1, 2, 17, 32, 33, 50, 63])
def test_sar_lands_below_the_flip(flip):
    code, trace = sar(threshold(flip))
    assert code == flip - 1
    assert len(trace) in (6, 7)


@pytest.mark.parametrize("flip", [1, 5, 8, 9, 15])
@pytest.mark.parametrize("start", [0, 7, 14])
def test_walk_finds_the_same_pair_from_either_side(flip, start):
    if start >= flip:
        expected_direction = -1
    else:
        expected_direction = 1
    (low, high), trace = walk(threshold(flip), start=start)
    assert (low, high) == (flip - 1, flip)
    codes = [code for code, _ in trace]
    assert codes[0] == start
    assert all(b - a == expected_direction for a, b in zip(codes, codes[1:]))


def test_walk_and_sar_pick_the_same_code():
    for flip in range(1, 16):
        (low, _), _ = walk(threshold(flip))
        code, _ = sar(threshold(flip), bits=4)
        assert low == code


@pytest.mark.parametrize("stuck", [True, False])
def test_sar_rejects_a_stuck_comparator(stuck):
    with pytest.raises(CalibrationError, match="railed"):
        sar(lambda code: stuck)


@pytest.mark.parametrize("stuck", [True, False])
def test_walk_rejects_a_stuck_comparator(stuck):
    with pytest.raises(CalibrationError, match="railed"):
        walk(lambda code: stuck)


def test_majority_votes():
    assert majority(lambda count: [1, 0, 1][:count], 3)
    assert not majority(lambda count: [0, 0, 1][:count], 3)
    with pytest.raises(ValueError):
        majority(lambda count: [1, 1], 2)


def edges(body, vdd):
    values = [float(token.rstrip("n")) for token in body[4:-1].split()]
    points = list(zip(values[0::2], values[1::2]))
    rises = [time for (time, level), (_, following) in zip(points, points[1:]) if level < vdd / 2 <= following]
    falls = [time for (time, level), (_, following) in zip(points, points[1:]) if level >= vdd / 2 > following]
    return rises, falls


def test_window_schedule_follows_the_logic():
    from benches.calibrate import REPLICA_WORDS, WORD_NS, schedule

    vdd, start = 0.7, 0.1
    waves = schedule(vdd, start_ns=start)
    clock_rises, clock_falls = edges(waves["clk"], vdd)
    assert len(clock_rises) == 30 and len(clock_falls) == 30
    words = [round((time - start) / WORD_NS, 6) for time in clock_rises]
    assert words[:15] == [2 + 2 * index for index in range(15)]
    assert words[15:] == [34 + 2 * index for index in range(15)]
    # high for one word of a two-word period
    assert all(abs(fall - rise - WORD_NS) < 1e-9 for rise, fall in zip(clock_rises, clock_falls))

    # rep_en covers every decision, two words before the first
    (enable,), (disable,) = edges(waves["rep_en"], vdd)
    assert clock_rises[0] - enable == pytest.approx(2 * WORD_NS)
    assert disable == pytest.approx(start + 2 * REPLICA_WORDS * WORD_NS)
    assert clock_falls[-1] < disable

    # cal_sel 01 for the first 32 words, 10 for the next 32
    (select0_on,), (select0_off,) = edges(waves["cal_sel0"], vdd)
    (select1_on,), (select1_off,) = edges(waves["cal_sel1"], vdd)
    assert select0_on == pytest.approx(enable) and select0_off == pytest.approx(select1_on)
    assert select1_on == pytest.approx(start + REPLICA_WORDS * WORD_NS)
    assert all(time < select0_off for time in clock_rises[:15])
    assert all(select1_on < time < select1_off for time in clock_rises[15:])


def test_clock_holds_repeat_the_high_level_and_keep_the_edges():
    from benches.calibrate import schedule

    vdd = 0.7
    plain, held = schedule(vdd)["clk"], schedule(vdd, holds_ps=(5, 20))["clk"]
    assert edges(held, vdd) == edges(plain, vdd)
    values = [float(token.rstrip("n")) for token in held[4:-1].split()]
    points = list(zip(values[0::2], values[1::2]))
    rises, _ = edges(plain, vdd)
    for rise in rises:
        for hold in (5, 20):
            assert any(abs(time - (rise + 0.015 + hold * 1e-3)) < 1e-9 and level == vdd for time, level in points)
    assert len(points) == len(list(zip(*[iter(plain[4:-1].split())] * 2))) + 2 * len(rises)
    assert all(later > earlier for (earlier, _), (later, _) in zip(points, points[1:]))


def test_window_energy_needs_the_trim():
    import inspect

    from benches.calibrate import window_energy

    parameters = list(inspect.signature(window_energy).parameters)
    assert parameters == ["header", "netlist", "folder", "trim", "pu_code", "pd_code"]
    assert all(inspect.signature(window_energy).parameters[name].default is inspect.Parameter.empty for name in parameters)


def test_supply_reads_the_header_and_fails_without_one():
    assert supply("* ss\n.param vdd=0.665\n.temp 100\n") == pytest.approx(0.665)
    assert supply(".PARAM VDD = 0.735\n") == pytest.approx(0.735)
    with pytest.raises(CalibrationError, match="no .param vdd"):
        supply("* ss\n.temp 100\n")


# update window energy from the window run's measures
WINDOW = {"p_idle_w": 40e-6, "e_busy_j": 180e-12, "p_on_w": 900e-6, "e_tail_j": 0.06e-12, "p_last_w": 40.5e-6}
# 191 idle words of 1.28 ns at 40 uW
WINDOW_PJ = 180 + 0.06 + 40e-6 * 191 * 1.28e-9 * 1e12


def test_window_energy_of_known_measures():
    from benches.calibrate import window_pieces

    energy, pieces = window_pieces(WINDOW)
    assert energy == pytest.approx(WINDOW_PJ, rel=1e-12)
    assert WINDOW_PJ == pytest.approx(189.8392, rel=1e-12)
    assert pieces["window_idle_pj"] == pytest.approx(9.7792, rel=1e-12)
    assert pieces["window_busy_pj"] + pieces["window_tail_pj"] + pieces["window_idle_pj"] == pytest.approx(energy, rel=1e-12)
    assert pieces["window_idle_spread_pj"] == pytest.approx(0.5e-6 * 191 * 1.28e-9 * 1e12, rel=1e-12)
    assert pieces["window_replicas_on_uw"] == pytest.approx(900.0) and pieces["window_idle_uw"] == pytest.approx(40.0)


def test_window_energy_follows_each_piece_once():
    from benches.calibrate import window_pieces

    doubled_idle, _ = window_pieces({**WINDOW, "p_idle_w": 80e-6, "p_last_w": 80e-6})
    assert doubled_idle - WINDOW_PJ == pytest.approx(9.7792, rel=1e-9)
    doubled_busy, _ = window_pieces({**WINDOW, "e_busy_j": 360e-12})
    assert doubled_busy - WINDOW_PJ == pytest.approx(180.0, rel=1e-9)
    # the replicas' power is printed, and counted only inside the busy words' energy
    assert window_pieces({**WINDOW, "p_on_w": 2e-3})[0] == pytest.approx(WINDOW_PJ, rel=1e-12)


@pytest.mark.parametrize("name", ["p_idle_w", "e_busy_j", "p_on_w", "e_tail_j", "p_last_w"])
def test_window_energy_refuses_a_flipped_sign(name):
    from benches.calibrate import window_pieces

    with pytest.raises(CalibrationError, match=name):
        window_pieces({**WINDOW, name: -WINDOW[name]})
    with pytest.raises(CalibrationError):
        window_pieces({key: -value for key, value in WINDOW.items()})


@pytest.mark.parametrize("name", ["p_idle_w", "e_busy_j", "p_on_w", "e_tail_j", "p_last_w"])
@pytest.mark.parametrize("value", [None, "garbled", float("nan"), float("inf")])
def test_window_energy_refuses_a_missing_or_garbled_measure(name, value):
    from benches.calibrate import window_pieces

    found = {key: item for key, item in WINDOW.items() if key != name}
    if value is not None:
        found[name] = value
    with pytest.raises(CalibrationError, match=name):
        window_pieces(found)


@pytest.mark.parametrize("last_uw", [56.0, 24.0])
def test_idle_flatness_trips_with_the_last_word_above_or_below_the_operating_point(last_uw):
    from benches.calibrate import window_pieces

    # 16 uW over the idle words is 3.91 pJ, past 2% of the 189.8 pJ window; 15 uW is 3.67 pJ
    with pytest.raises(CalibrationError, match="not flat"):
        window_pieces({**WINDOW, "p_last_w": last_uw * 1e-6})
    inside = 40.0 + (last_uw - 40.0) * 15 / 16
    assert window_pieces({**WINDOW, "p_last_w": inside * 1e-6})[0] == pytest.approx(WINDOW_PJ, rel=1e-12)


def test_window_run_on_resistors_gives_their_power_over_the_whole_window(tmp_path):
    from benches import spice
    from benches.calibrate import WINDOW_WORDS, WORD_NS, window_control, window_pieces

    # 70 uW from the driver supply and 35 uW from the calibration supply, from the start of the run
    text = "\n".join(["* resistors in place of the zcal block", "vdrv vdd_drv 0 0.7", "vcal vdd_cal 0 0.7",
                      "rdrv vdd_drv 0 7k", "rcal vdd_cal 0 14k", window_control(start=0.1)])
    energy, pieces = window_pieces(spice.measures(spice.run(text, tmp_path, "window")))
    assert pieces["window_idle_uw"] == pytest.approx(105.0, rel=1e-6)
    assert pieces["window_replicas_on_uw"] == pytest.approx(105.0, rel=1e-6)
    assert pieces["window_tail_pj"] == pytest.approx(105e-6 * WORD_NS * 1e3, rel=1e-6)
    assert energy == pytest.approx(105e-6 * (0.1 + WINDOW_WORDS * WORD_NS) * 1e3, rel=1e-6)
