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
