import numpy as np
import pytest

from benches import datapath, pulses, settling

UI = 40e-12
VDD = 0.7


def edge_wave(bits, first, lag, edge=10e-12, step=0.5e-12, vdd=VDD, sign=1):
    """The bits at a node that trails them by lag, with linear edges of the given length centred on the bit boundaries."""
    times = np.arange(0, first + (len(bits) + 4) * UI + lag, step)
    ideal = settling.reference(bits, first, UI, times - lag)
    ideal[ideal == 0] = -1
    kernel = np.ones(int(round(edge / step)))
    smooth = np.convolve(np.concatenate((np.full(kernel.size, ideal[0]), ideal, np.full(kernel.size, ideal[-1]))),
                         kernel / kernel.size, mode="same")[kernel.size:-kernel.size]
    return times, vdd / 2 * (1 + sign * smooth)


def test_reference_follows_the_bits():
    times = np.array([5e-12, 45e-12, 85e-12, 125e-12, -1e-12])
    assert list(settling.reference([1, 0, 1], 0.0, UI, times)) == [1, -1, 1, 0, 0]


def test_delay_finds_lag_and_polarity():
    bits, _, _ = datapath.pattern()
    times, volts = edge_wave(bits, 50e-12, 123e-12, sign=-1)
    window = (50e-12 + 8 * UI, 50e-12 + len(bits) * UI)
    lag, sign = settling.delay(times, volts, bits, 50e-12, UI, np.arange(0, 300e-12, 0.5e-12), window)
    assert lag == pytest.approx(123e-12, abs=1e-12)
    assert sign == -1


def test_delay_fails_on_a_waveform_that_ends_before_the_lag():
    bits, _, _ = datapath.pattern()
    times, volts = edge_wave(bits, 50e-12, 123e-12)
    window = (50e-12 + 8 * UI, 50e-12 + len(bits) * UI)
    lags = np.arange(0, 300e-12, 0.5e-12)
    keep = times < 50e-12 + len(bits) * UI + 100e-12
    with pytest.raises(settling.SettlingError, match="end"):
        settling.delay(times[keep], volts[keep], bits, 50e-12, UI, lags, window)
    keep = times < 50e-12 + len(bits) * UI + 130e-12
    with pytest.raises(settling.SettlingError, match="end"):
        settling.delay(times[keep], volts[keep], bits, 50e-12, UI, lags, window)
    keep = times < 50e-12 + len(bits) * UI + 170e-12
    assert settling.delay(times[keep], volts[keep], bits, 50e-12, UI, lags, window)[0] == pytest.approx(123e-12, abs=1e-12)


def test_delay_fails_on_a_flat_node():
    bits, _, _ = datapath.pattern()
    times = np.arange(0, 5e-9, 1e-12)
    with pytest.raises(settling.SettlingError):
        settling.delay(times, np.full(times.size, 0.3), bits, 50e-12, UI, [0.0, 10e-12], (400e-12, 3e-9))


def pulse(times, start, height, edge):
    """A pulse from zero that ramps over edge to height, holds for a UI less the edge and ramps back."""
    rise = np.clip((times - start) / edge, 0, 1)
    fall = np.clip((times - start - UI) / edge, 0, 1)
    return height * (rise - fall)


def test_isolated_swing_of_a_known_pulse():
    times = np.arange(0, 400e-12, 0.5e-12)
    volts = pulse(times, 200e-12, 0.9 * VDD, 10e-12)
    assert settling.isolated_swing(times, volts, 200e-12, 1, UI, VDD) == pytest.approx(0.9, abs=1e-3)
    # the same pulse read for the wrong direction moves away from the rail
    assert settling.isolated_swing(times, volts, 200e-12, -1, UI, VDD) < 0.05
    low = VDD - volts
    assert settling.isolated_swing(times, low, 200e-12, -1, UI, VDD) == pytest.approx(0.9, abs=1e-3)


def test_isolated_swing_counts_half_a_ui_after_the_middle():
    times = np.arange(0, 500e-12, 0.5e-12)
    # a slow ramp crosses the middle at 150 ps and reaches the rail 75 ps after it, past half a UI
    volts = VDD * np.clip((times - 200e-12 + 50e-12) / 100e-12, 0, 1) * (times < 320e-12)
    share = settling.isolated_swing(times, volts, 200e-12, 1, UI, VDD)
    assert share == pytest.approx(0.5 + 20 / 100, abs=0.01)


def test_isolated_swing_of_a_pulse_short_of_the_middle():
    times = np.arange(0, 400e-12, 0.5e-12)
    volts = pulse(times, 200e-12, 0.35 * VDD, 10e-12)
    assert settling.isolated_swing(times, volts, 200e-12, 1, UI, VDD) == pytest.approx(0.35, abs=1e-3)


@pytest.mark.parametrize("times, volts", [
    (np.arange(20) * 1e-12, np.full(19, 0.1)),
    (np.arange(20) * 1e-12, np.where(np.arange(20) == 5, np.nan, 0.1)),
    (np.arange(20)[::-1] * 1e-12, np.zeros(20)),
    (np.arange(3) * 1e-12, np.zeros(3)),
])
def test_garbled_waveforms_fail(times, volts):
    with pytest.raises(settling.SettlingError):
        settling.crossings(times, volts, 0.35)


def test_isolated_swing_outside_the_waveform_fails():
    times = np.arange(0, 100e-12, 0.5e-12)
    with pytest.raises(settling.SettlingError):
        settling.isolated_swing(times, np.zeros(times.size), 90e-12, 1, UI, VDD)


def test_crossings_of_a_known_ramp():
    times = np.arange(0, 100e-12, 1e-12)
    volts = np.interp(times, [0, 20e-12, 40e-12, 60e-12, 80e-12], [0, 0.7, 0.7, 0, 0])
    found = settling.crossings(times, volts, 0.35)
    assert [direction for _, direction in found] == [1, -1]
    assert found[0][0] == pytest.approx(10e-12, abs=1e-15)
    assert found[1][0] == pytest.approx(50e-12, abs=1e-15)


def test_crossing_offsets_and_spread():
    found = [(101e-12, 1), (138e-12, -1), (203e-12, 1), (300e-12, 1)]
    expected = [(100e-12, 1), (140e-12, -1), (200e-12, 1), (240e-12, -1)]
    offsets, missing = settling.crossing_offsets(found, expected, UI)
    assert offsets == pytest.approx([1e-12, -2e-12, 3e-12])
    assert missing == 1
    assert settling.spread(offsets) == pytest.approx(5e-12)
    # an edge of the wrong direction is no match
    assert settling.crossing_offsets([(100e-12, -1)], [(100e-12, 1)], UI) == ([], 1)
    with pytest.raises(settling.SettlingError):
        settling.spread([1e-12])


def square(times, period, start, width):
    return np.where(((times - start) % period) < width, VDD, 0.0)


def test_slot_pulses_overlap_and_gap():
    times = np.arange(0, 800e-12, 0.25e-12)
    first = settling.pulses(times, square(times, 160e-12, 10e-12, 43e-12), VDD / 2, 5e-12)
    second = settling.pulses(times, square(times, 160e-12, 50e-12, 37e-12), VDD / 2, 5e-12)
    assert [fall - rise for rise, fall in first] == pytest.approx([43e-12] * len(first), abs=0.3e-12)
    pairs = settling.neighbours(first, second, 160e-12)
    assert all(overlap == pytest.approx(3e-12, abs=0.3e-12) and gap == 0 for overlap, gap in pairs)
    # a narrower first pulse leaves a 3 ps gap each cycle
    first = settling.pulses(times, square(times, 160e-12, 10e-12, 37e-12), VDD / 2, 5e-12)
    pairs = settling.neighbours(first, second, 160e-12)
    assert all(gap == pytest.approx(3e-12, abs=0.3e-12) and overlap == 0 for overlap, gap in pairs)
    with pytest.raises(settling.SettlingError):
        settling.neighbours([], second, 160e-12)


def test_worst_picks_the_smallest_in_either_order():
    assert settling.worst({"x": 0.95, "y": 0.62}) == ("y", 0.62)
    assert settling.worst({"y": 0.62, "x": 0.95}) == ("y", 0.62)
    with pytest.raises(settling.SettlingError):
        settling.worst({})


def test_pattern_has_isolated_ones_and_zeros_in_every_slot():
    bits, ones, zeros = datapath.pattern()
    assert sorted(bit % 4 for bit in ones) == [0, 1, 2, 3]
    assert sorted(bit % 4 for bit in zeros) == [0, 1, 2, 3]
    for bit in ones:
        assert bits[bit - 1:bit + 2] == [0, 1, 0]
    for bit in zeros:
        assert bits[bit - 1:bit + 2] == [1, 0, 1]
    assert "1" * datapath.RUN_BITS in "".join(map(str, bits))
    assert "0" * datapath.RUN_BITS in "".join(map(str, bits[datapath.LEAD_BITS:]))


def test_bench_fails_on_a_missing_or_garbled_waveform(tmp_path):
    with pytest.raises(pulses.PulseError):
        pulses.read_columns(tmp_path / "datapath.txt", 3)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(x)\n1 2\nthree 4\n")
    with pytest.raises(ValueError):
        pulses.read_columns(garbled, 2)


def test_leg_order_margins_and_a_swapped_gate():
    pull_up = [(100e-12, -1), (140e-12, 1)]
    pull_down = [(98e-12, -1), (141.5e-12, 1)]
    assert settling.leg_order(pull_up, pull_down, UI) == pytest.approx([2e-12, 1.5e-12])
    # swapped gates turn a leg on before the other is off
    assert min(settling.leg_order(pull_down, pull_up, UI)) < 0
    with pytest.raises(settling.SettlingError):
        settling.leg_order(pull_up, [(98e-12, 1)], UI)
    with pytest.raises(settling.SettlingError):
        settling.leg_order([], pull_down, UI)


def source_wave(line, times, vdd=VDD):
    """The waveform of a b-source line of the form v = [time < T ? 0 :] expression."""
    body = line.split(" v = ", 1)[1].replace("{vdd}", repr(vdd))
    hold = None
    if body.startswith("time <"):
        condition, body = body.split(" : ", 1)
        hold = float(condition.split()[2])
    volts = eval(body, {"tanh": np.tanh, "sin": np.sin, "min": np.minimum, "max": np.maximum, "time": times})
    return np.where(times < hold, 0.0, volts) if hold is not None else volts


def test_lane_sources_carry_the_slot_bits_with_pwl_timing():
    bits, _, _ = datapath.pattern()
    ones = [index for index, bit in enumerate(bits) if bit]
    lines = datapath.lane_sources(ones).splitlines()
    times = np.arange(0, datapath.bit_time(len(bits) + 8), 0.25e-12)
    for lane in range(4):
        volts = source_wave(lines[3 * lane], times)
        nibbles = range(len(bits) // 4)
        # settled at the middle of each nibble's hold, and crossing mid-supply half a ramp after the launch
        middles = [datapath.bit_time(4 * nibble) + pulses.LANE_DELAY + 80e-12 for nibble in nibbles]
        held = np.interp(middles, times, volts)
        assert held == pytest.approx([VDD * bits[4 * nibble + lane] for nibble in nibbles], abs=1e-3)
        launches = [datapath.bit_time(4 * nibble) + pulses.LANE_DELAY + pulses.LANE_EDGE / 2 for nibble in nibbles
                    if bits[4 * nibble + lane] != (bits[4 * nibble + lane - 4] if nibble else 0)]
        found = [time for time, _ in settling.crossings(times, volts, VDD / 2)]
        assert found == pytest.approx(launches, abs=0.05e-12)
        # the 20 ps ramp, and the waveform of the PWL source that the pulse bench keeps
        low, high = (settling.crossings(times, volts, share * VDD)[0][0] for share in (0.1, 0.9))
        assert high - low == pytest.approx(0.8 * pulses.LANE_EDGE, abs=0.1e-12)
        corners = pulses.lane_sources(ones).splitlines()[3 * lane].split("pwl(")[1].rstrip(")")
        corners = [VDD if word == "{vdd}" else float(word) for word in corners.split()]
        assert np.max(np.abs(volts - np.interp(times, corners[0::2], corners[1::2]))) < 1e-6
        assert lines[3 * lane + 1].split()[1:3] == [f"lane{lane}_src", f"lane{lane}"]


def ramps(times, edges, edge, vdd=VDD, start=0.0):
    """A gate from start * vdd that ramps linearly over edge at each of the given (begin, direction) steps."""
    volts = np.full(times.size, start * vdd)
    for begin, direction in edges:
        volts += direction * vdd * np.clip((times - begin) / edge, 0, 1)
    return volts


def slot_trains(times, n_edge, p_edge):
    """Main mux slot pulses 40 ps wide at half supply every 160 ps, n gates and p gates with their own edges."""
    waves = {}
    for slot in range(4):
        middles = [100e-12 + slot * UI + period * 160e-12 for period in range(12)]
        for prefix, edge in (("s", n_edge), ("sb", p_edge)):
            high = ramps(times, [(when - edge / 2, 1) for when in middles]
                         + [(when + UI - edge / 2, -1) for when in middles], edge)
            waves[f"{prefix}{slot}"] = high if prefix == "s" else VDD - high
    return waves


def test_slot_pulses_at_half_supply_and_where_the_gates_conduct():
    times = np.arange(0, 2.2e-9, 0.25e-12)
    # sharp n-gate pulses and slow p-gate pulses, so that reading the p gates on the wrong side shows
    waves = slot_trains(times, 4e-12, 20e-12)
    widths, overlaps, gaps = datapath.slot_pulses(times, waves, VDD)
    assert min(widths) == pytest.approx(UI, abs=0.05e-12) and max(widths) == pytest.approx(UI, abs=0.05e-12)
    assert max(overlaps) == pytest.approx(0, abs=0.05e-12) and max(gaps) == pytest.approx(0, abs=0.05e-12)
    widths, overlaps, gaps = datapath.slot_pulses(times, waves, VDD, 0.3)
    # 0.2 of each edge on either side: 1.6 ps wider on the n gates, 8 ps on the p gates
    assert min(widths) == pytest.approx(UI + 1.6e-12, abs=0.05e-12)
    assert max(widths) == pytest.approx(UI + 8e-12, abs=0.05e-12)
    assert max(overlaps) == pytest.approx(8e-12, abs=0.05e-12)
    assert max(gaps) == pytest.approx(0, abs=0.05e-12)
    # the same slow edges on the n gates alone give the same overlap
    widths, overlaps, gaps = datapath.slot_pulses(times, slot_trains(times, 20e-12, 4e-12), VDD, 0.3)
    assert max(overlaps) == pytest.approx(8e-12, abs=0.05e-12)
    # read above 0.7 from off, the same pulses leave gaps
    widths, overlaps, gaps = datapath.slot_pulses(times, waves, VDD, 0.7)
    assert max(gaps) == pytest.approx(8e-12, abs=0.05e-12)


def test_slot_pulses_fail_on_a_missing_or_flat_train():
    times = np.arange(0, 2.2e-9, 0.25e-12)
    waves = slot_trains(times, 4e-12, 20e-12)
    with pytest.raises(KeyError):
        datapath.slot_pulses(times, {name: wave for name, wave in waves.items() if name != "sb2"}, VDD, 0.3)
    waves["s1"] = np.zeros(times.size)
    with pytest.raises(settling.SettlingError):
        datapath.slot_pulses(times, waves, VDD, 0.3)


def leg_gates(times, late=None, first=600e-12):
    """Gate columns of every leg of the three measured slices for d falling at first and rising 100 ps later.

    The pull-up gate rises over 10 ps from first and the pull-down gate 2 ps later, so the n switch
    turns on 2 ps before the p switch is off where they conduct, and 2 ps after it at half supply. On
    the way down the pull-down gate starts 100 ps after first and the pull-up gate 4 ps after that, a
    lead of 0 where they conduct and 4 ps at half supply. late = (slice, side, bit, ps) starts that
    leg's pull-down gate that much earlier."""
    columns = {}
    for index in datapath.slices(datapath.TAPS):
        for side in ("p", "n"):
            for bit in range(5):
                shift = late[3] * 1e-12 if late and late[:3] == (index, side, bit) else 0.0
                columns[f"xdrv.xs{index}.gp{side}{bit}"] = ramps(times, [(first, 1), (first + 104e-12, -1)], 10e-12)
                columns[f"xdrv.xs{index}.gn{side}{bit}"] = ramps(times, [(first + 2e-12 - shift, 1),
                                                                         (first + 100e-12 - shift, -1)], 10e-12)
    return columns


def test_leg_leads_where_the_switches_conduct_and_at_half_supply():
    times = np.arange(0, 1e-9, 0.25e-12)
    leads = datapath.leg_leads(times, leg_gates(times), (15, 15), datapath.TAPS, VDD, 0.3)
    assert set(leads) == {"base", "leg3", "leg2", "leg1", "leg0"}
    assert all(lead == pytest.approx(-2e-12, abs=0.05e-12) for lead in leads.values())
    leads = datapath.leg_leads(times, leg_gates(times), (15, 15), datapath.TAPS, VDD)
    assert all(lead == pytest.approx(2e-12, abs=0.05e-12) for lead in leads.values())
    # one side of one slice 3 ps early sets its leg's worst, and a disabled branch is left out
    leads = datapath.leg_leads(times, leg_gates(times, (15, "n", 2, 3)), (14, 15), datapath.TAPS, VDD, 0.3)
    assert leads["leg2"] == pytest.approx(-5e-12, abs=0.05e-12)
    assert leads["leg3"] == pytest.approx(-2e-12, abs=0.05e-12)
    assert settling.worst(leads)[0] == "leg2"
    assert "leg0" not in leads
    leads = datapath.leg_leads(times, leg_gates(times, (0, "p", 4, 1)), (15, 15), datapath.TAPS, VDD, 0.3)
    assert settling.worst(leads) == ("base", pytest.approx(-3e-12, abs=0.05e-12))
    assert "leg2" in datapath.leg_leads(times, leg_gates(times), (4, 4), datapath.TAPS, VDD)
    assert "leg2" not in datapath.leg_leads(times, leg_gates(times), (4, 11), datapath.TAPS, VDD)


def test_leg_leads_pair_an_edge_split_by_the_window_start():
    times = np.arange(0, 1e-9, 0.25e-12)
    start = datapath.bit_time(datapath.MATCH_FIRST)
    # the pull-down gate crosses 0.3 of the supply 5 ps ahead of the window, the pull-up gate 0.7 after it
    columns = leg_gates(times, first=start - 6e-12, late=(1, "p", 4, 4))
    leads = datapath.leg_leads(times, columns, (15, 15), datapath.TAPS, VDD, 0.3)
    assert leads["base"] == pytest.approx(-6e-12, abs=0.05e-12)
    assert leads["leg3"] == pytest.approx(-2e-12, abs=0.05e-12)


def test_leg_leads_fail_on_a_gate_that_never_switches():
    times = np.arange(0, 1e-9, 0.25e-12)
    columns = leg_gates(times)
    columns["xdrv.xs0.gpn4"] = np.full(times.size, VDD)
    with pytest.raises(settling.SettlingError):
        datapath.leg_leads(times, columns, (15, 15), datapath.TAPS, VDD)
    columns = leg_gates(times)
    del columns["xdrv.xs1.gnp3"]
    with pytest.raises(KeyError):
        datapath.leg_leads(times, columns, (15, 15), datapath.TAPS, VDD)
