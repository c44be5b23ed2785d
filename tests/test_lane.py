import json
import re
from pathlib import Path

import numpy as np
import pytest

from benches import deckparts, lane, spice
from model import measure, stateye
from tests.test_measure import nrz
from tests.test_stateye import receiver, with_cursors
from tests.test_tb_figures import limit

CASE = Path(__file__).parent / "cases" / "model_tt.json"


def test_find_bits_recovers_the_latency():
    sent = measure.prbs(7, 200)
    window = sent[8:8 + 127]
    delay = 23
    times, volts = nrz(np.concatenate((np.zeros(delay, dtype=np.int8), sent)), amplitude=0.05)
    lag, phase = lane.find_bits(times, volts, 0.0, window, range(0, 60))
    assert lag == delay + 8
    assert 0 <= phase < lane.UI


def test_find_bits_ignores_a_lone_error_and_rejects_a_short_run():
    sent = measure.prbs(7, 200)
    window = sent[8:8 + 127]
    bits = sent.copy()
    bits[50] ^= 1
    times, volts = nrz(bits, amplitude=0.05)
    assert lane.find_bits(times, volts, 0.0, window, range(0, 20))[0] == 8
    with pytest.raises(Exception):
        lane.find_bits(times[:400], volts[:400], 0.0, window, range(0, 20))


def test_slice_select_maps_pre_up_and_post_down():
    levels = dict(deckparts.slice_select(2, 3))
    code = {index: levels[f"sel{2 * index + 1}"] * 2 + levels[f"sel{2 * index}"] for index in range(16)}
    assert [code[index] for index in range(16)] == [1, 1] + [0] * 11 + [2, 2, 2]


def test_slice_select_rejects_no_main_slice():
    with pytest.raises(ValueError):
        deckparts.slice_select(8, 8)


def test_bits_are_most_significant_first():
    assert deckparts.bits("pu", 6, 4) == [("pu3", 0), ("pu2", 1), ("pu1", 1), ("pu0", 0)]
    with pytest.raises(ValueError):
        deckparts.bits("pu", 16, 4)


def test_pwl_steps_only_on_change():
    text = deckparts.pwl([(0, 0), (1e-10, 1), (2e-10, 1), (3e-10, 0)], 1e-11)
    assert text == "pwl(0 0 1.0000e-10 0 1.1000e-10 {vdd} 3.0000e-10 {vdd} 3.1000e-10 0)"


def test_parse_changes_reads_numbers_and_rejects_garbage():
    assert spice.parse_changes(["wireload=2", "temp=100"]) == {"wireload": 2.0, "temp": 100.0}
    for bad in (["wireload"], ["wireload=two"], ["=2"]):
        with pytest.raises(spice.SpiceError):
            spice.parse_changes(bad)


def test_latency_holds_the_lag_to_the_prediction():
    expected = lane.predicted_sample(2.0e-9, 20e-12, 0.3e-9)
    assert expected == pytest.approx(2.0e-9 + 20e-12 + 8.5 * lane.UI + 0.3e-9)
    assert lane.check_latency(expected + 0.4 * lane.UI, expected) == pytest.approx(0.4)
    assert lane.check_latency(expected - 0.45 * lane.UI, expected) == pytest.approx(-0.45)
    for shift in (0.6, -0.6, 1.0 - 0.3, 16.0):
        with pytest.raises(measure.MeasureError):
            lane.check_latency(expected + shift * lane.UI, expected)
    for garbled in (float("nan"), float("inf")):
        with pytest.raises(measure.MeasureError):
            lane.check_latency(garbled, expected)
        with pytest.raises(measure.MeasureError):
            lane.check_latency(expected, garbled)


def test_a_stream_one_bit_late_fails_even_with_a_bias_towards_the_prediction():
    # prbs7 shifted by one bit still aligns with no error, so only the latency bound catches it
    sent = measure.prbs(7, 200)
    window = sent[8:8 + 127]
    times, volts = nrz(np.concatenate(([0], sent)), amplitude=0.05)
    lag, phase = lane.find_bits(times, volts, 0.0, window, range(0, 60))
    late = lag * lane.UI + phase
    on_time = lane.find_bits(*nrz(sent, amplitude=0.05), 0.0, window, range(0, 60))
    on_time = on_time[0] * lane.UI + on_time[1]
    assert late - on_time == pytest.approx(lane.UI, abs=lane.UI / 10)
    assert abs(lane.check_latency(on_time + 0.3 * lane.UI, on_time)) < 0.5
    with pytest.raises(measure.MeasureError):
        lane.check_latency(late - 0.3 * lane.UI, on_time)


def test_agreement_is_the_model_error_against_the_transistors():
    assert lane.agreement_pct(90.0, 100.0) == pytest.approx(10.0)
    assert lane.agreement_pct(110.0, 100.0) == pytest.approx(10.0)
    assert lane.agreement_pct(100.0, 50.0) == pytest.approx(100.0)
    assert lane.agreement_pct(50.0, 100.0) == pytest.approx(50.0)
    assert lane.agreement_pct(103.0, -60.0) == pytest.approx(271.67, abs=0.01)
    for model_mv, transistor_mv in ((40.0, 0.0), (float("nan"), 50.0), (40.0, float("inf"))):
        with pytest.raises(measure.MeasureError):
            lane.agreement_pct(model_mv, transistor_mv)


def figure_lines(lines):
    return dict(re.fullmatch(r"(\w+) = (\S+)", line).groups() for line in lines)


def test_worst_case_eye_is_printed_under_its_own_names():
    lines = lane.worst_case_lines(receiver(with_cursors([0.01, 0.2, 0.06, 0.025, 0.01], 1)), 1, 2)
    figures = figure_lines(lines)
    assert set(figures) == {"model_worst_case_eye_height_mv", "model_worst_case_eye_width_ui"}
    assert float(figures["model_worst_case_eye_height_mv"]) == pytest.approx(111.875, abs=0.05)
    assert 0 < float(figures["model_worst_case_eye_width_ui"]) <= 1


def test_worst_case_eye_of_the_tt_model_lies_below_its_127_bit_eye():
    pulses = stateye.Receiver.from_dict(json.loads(CASE.read_text())["pulses"])
    taps = stateye.best_taps(pulses)
    pre, post = taps["pre"], taps["post"]
    sent = measure.prbs(7, lane.WORDS * lane.WORD_BITS)
    prbs_mv = pulses.lane_eye(sent, lane.SKIP_BITS, lane.COMPARED, pre, post)["height_mv"]
    worst_mv = float(figure_lines(lane.worst_case_lines(pulses, pre, post))["model_worst_case_eye_height_mv"])
    message = f"pre {pre} post {post}: worst-case {worst_mv:.4g} mV, 127-bit {prbs_mv:.4g} mV"
    assert 0 < worst_mv < prbs_mv, message


def clock_waveform(line, vdd=0.7):
    """Values of one phase's behavioural source, the ternary of its expression rewritten for Python."""
    expression = line.split("v = ", 1)[1].replace("{vdd}", repr(vdd))
    condition, rest = expression.split(" ? ", 1)
    low, high = rest.split(" : ", 1)
    return lambda time: eval(f"({low}) if ({condition}) else ({high})",
                             {"tanh": np.tanh, "sin": np.sin, "time": time})


@pytest.mark.parametrize("index", range(4))
def test_clock_phases_cross_where_the_trapezoid_did_with_its_edge_rate(index):
    lines = [line for line in lane.clocks().splitlines() if line.startswith("bck")]
    assert len(lines) == 4
    level = clock_waveform(lines[index])
    delay = lane.CK0_DELAY + index * lane.CK_PERIOD / 4
    times = np.arange(0, 1e-9, 0.05e-12)
    volts = np.array([level(time) for time in times])
    rising = times[1:][(volts[:-1] < 0.35) & (volts[1:] >= 0.35)]
    # the mid-supply rise of a 15 ps ramp that starts at the delay, once a period, none before it
    assert abs(rising[0] - (delay + 7.5e-12)) < 0.1e-12
    assert np.allclose(np.diff(rising), lane.CK_PERIOD, atol=0.1e-12)
    ten = times[1:][(volts[:-1] < 0.07) & (volts[1:] >= 0.07)][0]
    ninety = times[1:][(volts[:-1] < 0.63) & (volts[1:] >= 0.63)][0]
    assert 10e-12 < ninety - ten < 14e-12
    # held at zero until its first trough, where it joins the sine with no step
    assert np.all(volts[times < delay - 40e-12] == 0)
    assert np.abs(np.diff(volts)).max() < 0.01


# edges and delays of the clock path, ser_d and the codes
STEP = 0.5e-12


def ramp(times, edges, rise=10e-12, start=0, vdd=0.7):
    """A waveform from start that toggles at each edge with a linear rise, crossing mid-supply at the edge."""
    level = np.full(times.size, float(start))
    for index, edge in enumerate(edges):
        old = (start + index) % 2
        share = np.clip((times - edge) / rise + 0.5, 0, 1)
        level = np.where(times >= edge - rise / 2, old + (1 - 2 * old) * share, level)
    return level * vdd


def test_crossings_find_each_edge_in_its_own_direction():
    times = np.arange(0, 1e-9, STEP)
    volts = ramp(times, [100.3e-12, 300e-12, 512.7e-12])
    assert measure.crossings(times, volts, 0.35) == pytest.approx([100.3e-12, 512.7e-12], abs=0.01e-12)
    assert measure.crossings(times, volts, 0.35, rising=False) == pytest.approx([300e-12], abs=0.01e-12)
    for bad in (volts * np.nan, volts[:-1]):
        with pytest.raises(measure.MeasureError):
            measure.crossings(times, bad, 0.35)


def test_launching_edge_follows_each_stage_back():
    ck0 = np.arange(57.5e-12, 3e-9, lane.CK_PERIOD)
    local = ck0 + 15e-12
    divided = local[::2] + 25e-12
    ser = divided[1::2] + 28e-12
    clock = ser[3] + 30e-12
    assert lane.launching_edge([ck0, local, divided, ser], clock) == pytest.approx(ser[3] - 68e-12)
    # a chain longer than a period, each stage within its own period, still lands on the edge behind it
    local = ck0 + 60e-12
    divided = local[::2] + 70e-12
    ser = divided[1::2] + 60e-12
    assert lane.launching_edge([ck0, local, divided, ser], ser[3] + 50e-12) == pytest.approx(ck0[14])
    with pytest.raises(measure.MeasureError):
        lane.launching_edge([ck0[ck0 > clock], local, divided, ser], clock)


def test_slot_edge_is_four_periods_on():
    c0 = np.arange(57.5e-12, 4e-9, lane.CK_PERIOD) + 14e-12
    found = lane.slot_edge(57.5e-12 + 5 * lane.CK_PERIOD, c0)
    assert found == pytest.approx(57.5e-12 + 9 * lane.CK_PERIOD + 14e-12)
    assert found - (57.5e-12 + 5 * lane.CK_PERIOD) == pytest.approx(16 * lane.UI + 14e-12)
    with pytest.raises(measure.MeasureError):
        lane.slot_edge(57.5e-12 + 5 * lane.CK_PERIOD, c0[c0 < 1.5e-9])


def slot_stream(bits, delay, opens_at=100e-12):
    """mux4 inputs main0 and main3 and the stream, one bit a slot from opens_at, and the c0 edges."""
    times = np.arange(0, opens_at + (len(bits) + 4) * lane.UI, STEP)
    starts = opens_at + lane.UI * np.arange(len(bits))
    stream = ramp(times, [start + delay for index, start in enumerate(starts[1:], 1) if bits[index] != bits[index - 1]],
                  start=bits[0])
    slot0 = [index for index in range(0, len(bits), 4)]
    # each retiming latch holds its slot's bit from half a period before its slot to half a period after
    main0 = ramp(times, [starts[index] - 2 * lane.UI for index in slot0[1:] if bits[index] != bits[index - 4]], start=bits[0])
    slot3 = list(range(3, len(bits), 4))
    main3 = ramp(times, [starts[index] - 2 * lane.UI for index in slot3[1:] if bits[index] != bits[index - 4]], start=bits[3])
    return times, stream, main0, main3, starts[slot0]


@pytest.mark.parametrize("delay", [12e-12, 31e-12, 55e-12])
def test_slot_delay_pairs_each_slot_with_its_own_crossing(delay):
    bits = measure.prbs(7, 80)
    times, stream, main0, main3, opens = slot_stream(bits, delay)
    assert lane.slot_delay(times, stream, main0, main3, opens, 0.35) == pytest.approx(delay, abs=0.05e-12)


def test_slot_delay_fails_on_a_stream_that_never_moves_or_a_swapped_input():
    bits = measure.prbs(7, 80)
    times, stream, main0, main3, opens = slot_stream(bits, 20e-12)
    with pytest.raises(measure.MeasureError):
        lane.slot_delay(times, np.zeros_like(stream), main0, main3, opens, 0.35)
    with pytest.raises(measure.MeasureError):
        lane.slot_delay(times, 0.7 - stream, main0, main3, opens, 0.35)


def lane_ser_d(sent, edges, delays):
    times = np.arange(0, edges[-1] + 700e-12, STEP)
    lanes = []
    for index in range(16):
        levels = np.concatenate(([0], sent[index::16]))
        changes = np.flatnonzero(np.diff(levels))
        lanes.append(ramp(times, [edges[word] + delays(index, word) for word in changes], rise=20e-12))
    return times, lanes


def test_launch_offsets_hold_every_word_to_its_edge():
    sent = measure.prbs(7, lane.WORDS * 16)
    edges = 1755e-12 + 640e-12 * np.arange(lane.WORDS)
    times, lanes = lane_ser_d(sent, edges, lambda index, word: 279.1e-12)
    offsets = lane.launch_offsets(times, lanes, edges, sent, 0.35)
    assert offsets.size == sum(np.count_nonzero(np.diff(np.concatenate(([0], sent[index::16])))) for index in range(16))
    assert lane.check_launch(offsets, 279.1e-12) == pytest.approx(279.1e-12, abs=0.01e-12)
    with pytest.raises(measure.MeasureError):
        lane.check_launch(offsets, 2 * 279.1e-12)


def test_launch_offsets_catch_a_late_edge_a_wrong_word_and_a_missing_lane():
    sent = measure.prbs(7, lane.WORDS * 16)
    edges = 1755e-12 + 640e-12 * np.arange(lane.WORDS)
    late = np.flatnonzero(np.diff(np.concatenate(([0], sent[5::16]))))[2]
    times, lanes = lane_ser_d(sent, edges, lambda index, word: 279.1e-12 + (2.5e-12 if (index, word) == (5, late) else 0))
    with pytest.raises(measure.MeasureError):
        lane.check_launch(lane.launch_offsets(times, lanes, edges, sent, 0.35), 279.1e-12)
    times, lanes = lane_ser_d(sent, edges, lambda index, word: 279.1e-12 + 640e-12)
    with pytest.raises(measure.MeasureError):
        lane.launch_offsets(times, lanes, edges, sent, 0.35)
    times, lanes = lane_ser_d(sent, edges, lambda index, word: 279.1e-12)
    lanes[7] = np.zeros_like(lanes[7])
    with pytest.raises(measure.MeasureError):
        lane.launch_offsets(times, lanes, edges, sent, 0.35)


def test_code_sources_step_every_changed_line_once():
    text = lane.code_sources((7, 6), (8, 6), 5e-9)
    assert f"bpu3 pu3_src 0 v = {{vdd}} * (0 + {lane.launched(5e-9)})" in text
    assert f"bpu0 pu0_src 0 v = {{vdd}} * (1 - {lane.launched(5e-9)})" in text
    assert "bpd0 pd0_src 0 v = {vdd} * (0)" in text and "bpd1 pd1_src 0 v = {vdd} * (1)" in text
    assert f"rpu3 pu3_src pu3 {lane.CODE_OHM}" in text


def test_launch_window_holds_the_delayed_edge_of_its_word_only():
    text = lane.launched(2e-9)
    assert text.startswith(f"(time < {2e-9 - lane.CK_PERIOD:.4e} ? 0 : time > {2e-9 + lane.CK_PERIOD:.4e} ? 1 : ")
    assert "v(launch)" in text
    # the delayed clk_ser falls half a word either side of its rising edge, outside a quarter word
    assert lane.LAUNCH_WINDOW <= lane.WORD_BITS * lane.UI / 4


def clk_ser_source(edges, high=320e-12, rise=12e-12):
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge - rise / 2:.5e} 0", f"{edge + rise / 2:.5e} {{vdd}}",
                   f"{edge + high - rise / 2:.5e} {{vdd}}", f"{edge + high + rise / 2:.5e} 0"]
    return f"vclk clk_src 0 pwl({' '.join(points)})\nrclk clk_src clk_ser 100\ncclk clk_ser 0 5f\n"


def test_every_word_leaves_on_its_own_clk_ser_edge(tmp_path):
    sent = measure.prbs(7, lane.WORDS * 16)
    delay = 279.1e-12
    # clk_ser runs 14 ps ahead of the nominal grid and moves by a few ps with the words, as in the lane
    edges = np.array(lane.nominal_launches(0)) + 1e-12 * np.array([-14, -13.2, -15.1, -16.8, -12.9, -14.4, -17.2, -13, -15.5])
    centres = lane.nominal_launches(delay)
    lines = ["* launch of the words", ".param vdd=0.7", clk_ser_source(edges), lane.line_source(delay - lane.PIN_DELAY)]
    lines += [lane.launch_source(f"ser_d{index}", lane.word_steps(sent, centres, index)) for index in range(16)]
    lines.append(lane.code_sources((7, 7), (8, 6), centres[lane.STEP_WORD]))
    stop = centres[-1] + 400e-12
    lines += [lane.OPTIONS, f".tran 1p {stop:.4e} 0 {lane.MAX_STEP}", ".control", "set wr_singlescale", "set wr_vecnames",
              "run", "wrdata launch.txt v(clk_ser) v(launch) " + " ".join(f"v(ser_d{index})" for index in range(16))
              + " " + " ".join(f"v({net})" for net, _ in lane.code_levels((7, 7))), ".endc", ".end"]
    spice.run("\n".join(lines), tmp_path, "launch")
    data = lane.read_columns(tmp_path / "launch.txt", 3 + 16 + 8)
    times = data[:, 0]
    found = measure.crossings(times, data[:, 1], 0.35)
    assert found == pytest.approx(edges, abs=1e-12)
    offsets = lane.launch_offsets(times, [data[:, 3 + index] for index in range(16)], found, sent, 0.35)
    assert lane.check_launch(offsets, delay) == pytest.approx(delay, abs=0.5e-12)
    assert np.ptp(offsets) < 0.5e-12
    line = lane.line_edges(times, data[:, 2], found, delay - lane.PIN_DELAY, 0.35)
    assert line - found == pytest.approx(delay - lane.PIN_DELAY, abs=0.1e-12)
    # the code lines step once, on the edge of their word
    codes = [data[:, 19 + index] for index in range(8)]
    stepped = lane.code_step(times, codes, (7, 7), (8, 6), 0.35)
    assert stepped - found[lane.STEP_WORD] == pytest.approx(delay, abs=2e-12)


def test_code_step_is_the_mean_crossing_of_the_changed_lines():
    times = np.arange(0, 1e-9, STEP)
    before, after = (7, 6), (8, 6)
    lines = []
    for index, ((_, old), (_, new)) in enumerate(zip(lane.code_levels(before), lane.code_levels(after))):
        lines.append(ramp(times, [500e-12 + index * 1e-12] if old != new else [], start=old))
    assert lane.code_step(times, lines, before, after, 0.35) == pytest.approx(501.5e-12, abs=0.01e-12)
    # a line that should hold moves, a line that should move holds, and no step at all
    moved = list(lines)
    moved[5] = ramp(times, [600e-12], start=1)
    held = list(lines)
    held[0] = np.zeros_like(lines[0])
    for bad in (moved, held):
        with pytest.raises(measure.MeasureError):
            lane.code_step(times, bad, before, after, 0.35)
    with pytest.raises(measure.MeasureError):
        lane.code_step(times, [ramp(times, [], start=level) for _, level in lane.code_levels(before)], before, before, 0.35)


def test_lane_deck_loads_clk_ser_and_steps_the_codes_at_their_edge():
    sent = measure.prbs(7, lane.WORDS * 16)
    codes = {"cmp_trim": 32, "pu_code": 7, "pd_code": 7, "pu_dither": 8, "pd_dither": 6}
    text = lane.lane_deck("* header", "* cells", Path("/tmp"), codes, 1, 4, sent, 279.1e-12, 9e-9)
    centres = lane.nominal_launches(279.1e-12)
    assert f"cclk clk_ser 0 {lane.CLK_SER_LOAD}" in text
    assert lane.line_source(279.1e-12 - lane.PIN_DELAY) in text
    assert lane.code_sources((7, 7), (8, 6), centres[lane.STEP_WORD]) in text
    assert lane.launch_source("ser_d0", lane.word_steps(sent, centres, 0)) in text
    assert f"rser_d3 ser_d3_src ser_d3 {lane.DATA_OHM}" in text
    assert "v_pu3" not in text and "v_pd0" not in text and not re.search(r"(?m)^v(ser_d|pu|pd)\d", text)
    assert all(f"v({net})" in text for net in lane.PROBES)


def test_nominal_launches_are_a_word_apart_from_the_first_clock_edge():
    centres = lane.nominal_launches(279.1e-12)
    assert len(centres) == lane.WORDS
    assert centres[0] == pytest.approx(lane.first_clock_edge() + 279.1e-12)
    assert np.diff(centres) == pytest.approx(16 * lane.UI)


def test_word_steps_carry_each_lane_bit_from_its_word():
    sent = measure.prbs(7, lane.WORDS * 16)
    centres = lane.nominal_launches(279.1e-12)
    steps = lane.word_steps(sent, centres, 5)
    assert steps[0] == (0, 0)
    assert steps[1:] == [(centre, int(sent[16 * word + 5])) for word, centre in enumerate(centres)]


def test_predicted_edges_continue_from_the_second():
    edges = lane.predicted_edges(np.array([1755.1e-12, 2396.5e-12]))
    assert edges[:3] == pytest.approx([1755.1e-12, 2396.5e-12, 3036.5e-12])
    assert len(edges) >= lane.WORDS


def test_line_edges_take_one_delayed_edge_a_word():
    times = np.arange(0, 8e-9, STEP)
    clock = 1736e-12 + 640e-12 * np.arange(lane.WORDS)
    line = ramp(times, np.ravel([[edge + 278e-12, edge + 598e-12] for edge in clock]))
    assert lane.line_edges(times, line, clock, 278e-12, 0.35) == pytest.approx(clock + 278e-12, abs=0.01e-12)
    with pytest.raises(measure.MeasureError):
        lane.line_edges(times, line, clock, 278e-12 + lane.UI * 1.5, 0.35)


def far_pulses(peak_ps=1654.0, middle_ps=251.0):
    """Pulses of the four slots as the characterisation writes them, each a smooth far-end pulse."""
    grid = np.arange(3000) * 1e-12
    shape = 0.265 * np.exp(-0.5 * ((grid - 200e-12) / 25e-12) ** 2) + 0.03 * np.exp(-0.5 * ((grid - 240e-12) / 25e-12) ** 2)
    start = peak_ps - 200.0
    return {"ui_ps": 40.0, "step_ps": 1.0, "pu_code": 7, "pd_code": 6,
            "slots": [{"slot": slot, "far_start_ps": start, "far_mv": list(shape * 1e3), "main_middle_ps": middle_ps}
                      for slot in range(4)]}


def test_pulse_figures_give_the_cursors_and_the_drive_delay_of_the_slot():
    cursors, drive = lane.pulse_figures(far_pulses())
    grid = np.arange(3000) * 1e-12
    shape = 0.265 * np.exp(-0.5 * ((grid - 200e-12) / 25e-12) ** 2) + 0.03 * np.exp(-0.5 * ((grid - 240e-12) / 25e-12) ** 2)
    peak = grid[np.argmax(shape)]
    # the main cursor at the peak, found on a grid of a fortieth of a bit
    assert drive == pytest.approx(1454e-12 + peak - 251e-12, abs=lane.UI / 40)
    assert cursors[2] == pytest.approx(shape.max(), rel=1e-3)
    assert cursors.size == 13 and cursors[0] < 0.01 * cursors[2]
    assert cursors[3] == pytest.approx(np.interp(peak + lane.UI, grid, shape), abs=2e-3)


def test_pulse_figures_need_the_bit_middle_at_the_driver():
    pulses = far_pulses()
    del pulses["slots"][lane.PULSE_SLOT]["main_middle_ps"]
    with pytest.raises(measure.MeasureError):
        lane.pulse_figures(pulses)


def test_the_first_compared_bit_sits_in_the_pulse_slot():
    assert lane.SKIP_BITS % 4 == lane.PULSE_SLOT


# bits that the waveform holds

def lane_waveform(count=lane.COMPARED, lead=20):
    """A far end carrying lead bits and then the compared window, and the time of the first compared bit."""
    sent = measure.prbs(7, lane.WORDS * 16)
    window = sent[lane.SKIP_BITS:lane.SKIP_BITS + lane.COMPARED]
    times, volts = nrz(np.concatenate((sent[:lead], window[:count])), amplitude=0.05)
    return times, volts, lead * lane.UI, window


def test_checked_bits_counts_the_bits_that_were_compared():
    times, volts, first, window = lane_waveform()
    received, errors, compared = lane.checked_bits(times, volts, first, lane.UI / 2, window)
    assert (errors, compared) == (0, 127)
    assert np.array_equal(received, window)
    flipped = volts.copy()
    flipped[(times > first + 30.2 * lane.UI) & (times < first + 30.8 * lane.UI)] *= -1
    assert lane.checked_bits(times, flipped, first, lane.UI / 2, window)[1:] == (1, 127)


@pytest.mark.parametrize("count", [1, 40, 126])
def test_a_waveform_cut_short_holds_fewer_bits_and_fails_the_row(count):
    times, volts, first, window = lane_waveform()
    end = first + (count + 0.25) * lane.UI
    keep = times <= end
    _, errors, compared = lane.checked_bits(times[keep], volts[keep], first, lane.UI / 2, window)
    assert (errors, compared) == (0, count)
    assert compared < limit("prbs_bits", "min") <= lane.COMPARED


def test_a_waveform_cut_before_its_first_bit_or_garbled_raises():
    times, volts, first, window = lane_waveform()
    keep = times < first
    with pytest.raises(measure.MeasureError):
        lane.checked_bits(times[keep], volts[keep], first, lane.UI / 2, window)
    for bad_times, bad_volts in ((times[:0], volts[:0]), (times, volts * np.nan), (times[::-1], volts), (times, volts[:-1])):
        with pytest.raises(measure.MeasureError):
            lane.checked_bits(bad_times, bad_volts, first, lane.UI / 2, window)


