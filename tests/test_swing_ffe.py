import sys

import numpy as np
import pytest

from benches import driverbench, ffe, swing
from benches.driverbench import BenchError

VOLTS = 0.35


def ideal_levels(settings, weight=1.0, offset=0.0):
    """Settled high and low of an ideal SST driver, each tap slice pulling one sixteenth against main."""
    levels = {}
    for pre, post in settings:
        high = VOLTS * (16 - 2 * weight * (pre + post)) / 16
        levels[(pre, post)] = (high + offset, -high + offset)
    return levels


def waveform(settings, volts=VOLTS, delay=50e-12, tau=8e-12, step=1e-12, swapped=False):
    """Pads' differential voltage of the walk from an ideal three-tap driver, each slot's level reached
    through one exponential after a delay; swapped puts pre on x[n-1] and post on x[n+1]."""
    main, firsts = driverbench.walk(settings)
    main, pre, post = driverbench.streams(main)
    if swapped:
        pre, post = post, pre
    active = np.zeros(len(main), dtype=int)
    for index, first in enumerate(firsts[1:], start=1):
        active[first:] = index
    signs = [2 * np.asarray(bits, dtype=float) - 1 for bits in (main, pre, post)]
    targets = []
    for slot, index in enumerate(active):
        taps_pre, taps_post = settings[index]
        weights = (16 - taps_pre - taps_post, -taps_pre, -taps_post)
        targets.append(volts / 16 * sum(weight * sign[slot] for weight, sign in zip(weights, signs)))
    times = np.arange(0, driverbench.START + len(main) * driverbench.UI, step)
    values = np.zeros_like(times)
    value = 0.0
    for index, time in enumerate(times):
        slot = int((time - driverbench.START - delay) // driverbench.UI)
        target = targets[slot] if 0 <= slot < len(targets) else targets[0]
        value += (target - value) * (1 - np.exp(-step / tau))
        values[index] = value
    return times, values, firsts


def test_walk_gives_each_setting_a_high_and_a_low_run():
    main, firsts = driverbench.walk([(0, 0), (1, 0)])
    run = driverbench.RUN_BITS
    assert firsts == [driverbench.LEAD_BITS, driverbench.LEAD_BITS + 2 * run]
    assert list(main[firsts[1]:firsts[1] + 2 * run]) == [1] * run + [0] * run
    assert not main[:driverbench.LEAD_BITS].any()


def test_pre_leads_and_post_lags_main_by_one_slot():
    main = np.array([0, 0, 1, 1, 1, 0, 0], dtype=np.int8)
    same, pre, post = driverbench.streams(main)
    assert list(same) == list(main)
    assert list(pre) == [0, 1, 1, 1, 0, 0, 0]
    assert list(post) == [0, 0, 0, 1, 1, 1, 0]


def test_windows_close_where_the_pre_stream_leaves_the_run():
    (high, low), = driverbench.windows([driverbench.LEAD_BITS])
    falling = driverbench.START + (driverbench.LEAD_BITS + driverbench.RUN_BITS) * driverbench.UI
    assert high[1] == pytest.approx(falling - driverbench.UI)
    assert low[1] == pytest.approx(falling + (driverbench.RUN_BITS - 1) * driverbench.UI)
    assert high[1] - high[0] == pytest.approx(driverbench.WINDOW)


def test_level_is_the_mean_over_the_window():
    times = np.linspace(0, 100e-12, 101)
    volts = np.where(times < 50e-12, -0.2, 0.3)
    mean, spread = driverbench.level(times, volts, 60e-12, 90e-12)
    assert mean == pytest.approx(0.3)
    assert spread == pytest.approx(0.0)
    mean, spread = driverbench.level(times, times * 1e9, 20e-12, 40e-12)
    assert mean == pytest.approx(0.03)
    assert spread == pytest.approx(0.02)


@pytest.mark.parametrize("start, stop", [(-10e-12, 20e-12), (50e-12, 120e-12), (40e-12, 40e-12)])
def test_level_rejects_a_window_outside_the_waveform(start, stop):
    times = np.linspace(0, 100e-12, 101)
    with pytest.raises(BenchError):
        driverbench.level(times, np.zeros_like(times), start, stop)


def test_level_rejects_a_garbled_waveform():
    times = np.linspace(0, 100e-12, 101)
    volts = np.zeros_like(times)
    volts[30] = np.nan
    with pytest.raises(BenchError):
        driverbench.level(times, volts, 10e-12, 50e-12)
    with pytest.raises(BenchError):
        driverbench.level(times[::-1], np.zeros_like(times), 10e-12, 50e-12)
    with pytest.raises(BenchError):
        driverbench.level(times, volts[:50], 10e-12, 50e-12)
    with pytest.raises(BenchError):
        driverbench.level([], [], 0, 1e-12)


def test_read_waveform_fails_on_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(BenchError):
        driverbench.read_waveform(tmp_path / "none.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(txp) v(txn)\n0 0.1 0.2\n1e-12 oops 0.2\n")
    with pytest.raises(BenchError):
        driverbench.read_waveform(garbled)
    short = tmp_path / "short.txt"
    short.write_text("time v(txp) v(txn)\n0 0.1 0.2\n1e-12 0.1 0.2\n")
    with pytest.raises(BenchError):
        driverbench.read_waveform(short)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(BenchError):
        driverbench.read_waveform(empty)


def test_read_waveform_gives_txp_minus_txn(tmp_path):
    path = tmp_path / "wave.txt"
    rows = "\n".join(f"{index * 1e-12:.3e} {0.5 + 0.01 * index:.4f} 0.2" for index in range(20))
    path.write_text("time v(txp) v(txn)\n" + rows + "\n")
    times, volts = driverbench.read_waveform(path)
    assert volts[0] == pytest.approx(0.3)
    assert volts[10] == pytest.approx(0.4)


def test_swings_finds_the_settled_levels_of_every_setting():
    levels = ideal_levels(ffe.WALK)
    times, volts, firsts = waveform(ffe.WALK)
    found = driverbench.swings(times, volts + 0.004, ffe.WALK, firsts)
    for setting in ffe.WALK:
        assert found[setting][0] == pytest.approx(levels[setting][0] + 0.004, abs=1e-5)
        assert found[setting][1] == pytest.approx(levels[setting][1] + 0.004, abs=1e-5)


def test_swings_rejects_a_level_that_has_not_settled():
    times, volts, firsts = waveform(ffe.WALK, tau=40e-12)
    with pytest.raises(BenchError, match="moves by"):
        driverbench.swings(times, volts, ffe.WALK, firsts)


def test_swings_rejects_a_driver_that_does_not_swing():
    times, volts, firsts = waveform(swing.FFE_OFF, volts=-0.1)
    with pytest.raises(BenchError, match="does not swing"):
        driverbench.swings(times, volts, swing.FFE_OFF, firsts)


@pytest.mark.parametrize("swapped", [False, True])
def test_excursions_put_pre_ahead_of_the_edge_and_post_behind_it(swapped):
    times, volts, firsts = waveform(ffe.WALK, tau=3e-12, swapped=swapped)
    levels = driverbench.swings(times, volts, ffe.WALK, firsts)
    found = driverbench.excursions(times, volts, ffe.WALK, firsts, levels)
    sixteenth = 2 * VOLTS / 16
    lead, lag = found[(2, 0)]
    assert (lag if swapped else lead) == pytest.approx(2 * sixteenth, rel=0.02)
    assert (lead if swapped else lag) == pytest.approx(0, abs=1e-3)
    lead, lag = found[(0, 4)]
    assert (lead if swapped else lag) == pytest.approx(4 * sixteenth, rel=0.02)
    assert (lag if swapped else lead) == pytest.approx(0, abs=1e-3)
    assert max(found[(0, 0)]) == pytest.approx(0, abs=1e-3)


def test_excursions_need_points_around_the_edge():
    times, volts, firsts = waveform(swing.FFE_OFF)
    levels = driverbench.swings(times, volts, swing.FFE_OFF, firsts)
    sparse = np.concatenate((times[times < 420e-12], times[times > 680e-12]))
    with pytest.raises(BenchError, match="too few points"):
        driverbench.excursions(sparse, np.interp(sparse, times, volts), swing.FFE_OFF, firsts, levels)


def test_vppd_is_high_minus_low():
    assert swing.vppd({(0, 0): (0.33, -0.31)}) == pytest.approx(0.64)


def test_steps_of_an_ideal_driver_are_one_sixteenth():
    sixteenth, found = ffe.steps(ideal_levels(ffe.WALK, offset=0.01))
    assert sixteenth == pytest.approx(2 * VOLTS / 16)
    assert len(found) == 8
    for _, step, error in found:
        assert step == pytest.approx(sixteenth)
        assert error == pytest.approx(0, abs=1e-9)


def test_steps_catch_a_doubled_weight_and_a_wrong_sign():
    levels = ideal_levels(ffe.WALK)
    doubled = dict(levels)
    doubled.update({setting: value for setting, value in ideal_levels(ffe.WALK, weight=2).items() if setting != (0, 0)})
    assert ffe.worst(ffe.steps(doubled)[1])[2] == pytest.approx(100)
    flipped = ideal_levels(ffe.WALK, weight=-1)
    assert ffe.worst(ffe.steps(flipped)[1])[2] == pytest.approx(200)
    flat = {setting: levels[(0, 0)] for setting in ffe.WALK}
    assert ffe.worst(ffe.steps(flat)[1])[2] == pytest.approx(100)


@pytest.mark.parametrize("first, second", [((2, 0), (2, 4)), ((2, 4), (2, 0))])
def test_worst_step_is_picked_in_either_order(first, second):
    levels = ideal_levels(ffe.WALK)
    sixteenth = 2 * VOLTS / 16
    for setting, share in ((first, 0.10), (second, 0.25)):
        high, low = levels[setting]
        levels[setting] = (high - share * sixteenth, low + share * sixteenth)
    _, found = ffe.steps(levels)
    setting, _, error = ffe.worst(found)
    assert setting == second
    assert error == pytest.approx(25)


def test_steps_fail_on_a_missing_setting_or_no_swing():
    levels = ideal_levels(ffe.WALK)
    del levels[(0, 3)]
    with pytest.raises(BenchError, match="pre 0, post 3"):
        ffe.steps(levels)
    with pytest.raises(BenchError, match="does not swing"):
        ffe.steps({setting: (-0.1, 0.1) for setting in ffe.WALK})


def shifted(levels, settings, share):
    """levels with the given settings' swing lowered by a share of a sixteenth, as from a heavier tap step."""
    sixteenth = 2 * VOLTS / 16
    levels = dict(levels)
    for setting in settings:
        high, low = levels[setting]
        levels[setting] = (high - share * sixteenth, low + share * sixteenth)
    return levels


def test_every_step_met_counts_five_post_and_three_pre_settings():
    levels = ideal_levels(ffe.WALK, offset=0.01)
    assert ffe.settings_met(ffe.POST_CHAIN, levels, 20) == 5
    assert ffe.settings_met(ffe.PRE_CHAIN, levels, 20) == 3


def test_counting_stops_at_the_first_step_over_the_limit():
    # the step to post 3 is 1.3 sixteenths and the step to post 4 is one again, so the count ends at post 2
    levels = shifted(ideal_levels(ffe.WALK), [(0, 3), (0, 4)], 0.3)
    assert ffe.settings_met(ffe.POST_CHAIN, levels, 20) == 3
    assert ffe.settings_met(ffe.PRE_CHAIN, levels, 20) == 3
    levels = shifted(ideal_levels(ffe.WALK), [(1, 0), (2, 0)], -0.3)
    assert ffe.settings_met(ffe.PRE_CHAIN, levels, 20) == 1
    assert ffe.settings_met(ffe.POST_CHAIN, levels, 20) == 5


@pytest.mark.parametrize("share, count", [(0.19, 5), (0.21, 3), (-0.21, 3)])
def test_a_step_counts_only_within_the_limit(share, count):
    levels = shifted(ideal_levels(ffe.WALK), [(0, 3), (0, 4)], share)
    assert ffe.settings_met(ffe.POST_CHAIN, levels, 20) == count


def test_a_missing_level_fails_the_count():
    levels = ideal_levels(ffe.WALK)
    del levels[(0, 4)]
    with pytest.raises(BenchError, match="pre 0, post 4"):
        ffe.settings_met(ffe.POST_CHAIN, levels, 20)
    levels = ideal_levels(ffe.WALK)
    del levels[(0, 0)]
    with pytest.raises(BenchError, match="pre 0, post 0"):
        ffe.settings_met(ffe.PRE_CHAIN, levels, 20)


def test_step_limit_is_the_ffe_step_row(tmp_path):
    assert ffe.step_limit() == 20
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "ffe_step"\nfigure = "ffe.step_error_pct"\nmax = 12.5\n')
    assert ffe.step_limit(path) == 12.5
    path.write_text('[[spec]]\nname = "ffe_post"\nfigure = "ffe.post_settings"\nmin = 5\n')
    with pytest.raises(BenchError, match="no single ffe_step"):
        ffe.step_limit(path)
    path.write_text("[[spec]\nname = ")
    with pytest.raises(BenchError, match="cannot be read"):
        ffe.step_limit(path)
    with pytest.raises(BenchError, match="cannot be read"):
        ffe.step_limit(tmp_path / "missing.toml")


def test_walk_covers_every_chain():
    for chain in ffe.CHAINS:
        assert set(chain) <= set(ffe.WALK)
    assert len(set(ffe.WALK)) == len(ffe.WALK)


def test_deck_loads_the_pads_and_drives_the_streams_through_a_resistor():
    text, main, firsts = driverbench.deck("* header", "* cells", (6, 7), [(0, 0), (2, 4)])
    assert "rload txp txn 100" in text
    assert "cloadp txp 0 150f" in text and "cloadn txn 0 150f" in text
    for name in ("main", "pre", "post"):
        assert f"r{name} {name}_src {name} {driverbench.SOURCE_OHM}" in text
    assert "v_pu2 pu2_src 0 pwl(0 0 1.0000e-12 0 2.1000e-11 {vdd})" in text
    assert "v_pu0 pu0_src 0 pwl(0 0)" in text
    assert "wrdata walk.txt v(txp) v(txn)" in text
    switch = driverbench.START + firsts[1] * driverbench.UI
    assert f"v_sel31 sel31_src 0 pwl(0 0 {switch:.4e} 0" in text


def test_codes_are_two_codes_in_range():
    assert driverbench.codes_from("13,12") == (13, 12)
    for text in ("13", "1,2,3", "16,1", "-1,2", "a,b"):
        with pytest.raises(BenchError):
            driverbench.codes_from(text)


def fake_search(monkeypatch, found):
    searched = []

    def search(header, netlist, folder):
        searched.append(folder)
        if isinstance(found, Exception):
            raise found
        return found

    monkeypatch.setattr(driverbench.calibrate, "calibrate", search)
    return searched


def test_codes_come_from_the_bench_search_without_a_training(monkeypatch, tmp_path, capsys):
    monkeypatch.setitem(sys.modules, "benches.train", None)
    searched = fake_search(monkeypatch, {"cmp_trim": 31, "pu_code": 13, "pd_code": 11, "runs": 17})
    measured = []
    status = driverbench.main("swing", "", lambda header, netlist, folder, codes: measured.append(codes),
                              ["--corner", "ss", "--out", str(tmp_path)])
    assert status == 0
    assert searched == [tmp_path / "calibrate"]
    assert measured == [(13, 11)]
    printed = capsys.readouterr().out
    for line in ("cmp_trim = 31", "pu_code = 13", "pd_code = 11", "calibrate_runs = 17", "calibrate_cpu_s = "):
        assert line in printed


def test_given_codes_skip_the_search(monkeypatch, tmp_path):
    searched = fake_search(monkeypatch, {"cmp_trim": 31, "pu_code": 13, "pd_code": 11, "runs": 17})
    measured = []
    status = driverbench.main("ffe", "", lambda header, netlist, folder, codes: measured.append(codes),
                              ["--codes", "7,6", "--out", str(tmp_path)])
    assert status == 0 and not searched and measured == [(7, 6)]


def test_a_failed_search_fails_the_bench(monkeypatch, tmp_path, capsys):
    fake_search(monkeypatch, driverbench.calibrate.CalibrationError("walk left the codes 0 to 15: railed high"))
    measured = []
    status = driverbench.main("swing", "", lambda header, netlist, folder, codes: measured.append(codes),
                              ["--out", str(tmp_path)])
    assert status == 1 and not measured
    assert "railed high" in capsys.readouterr().err
