import numpy as np
import pytest

from model import measure


UNIT = 40e-12


def nrz(bits, amplitude=0.1, steps=40, delay=0.0):
    """An ideal NRZ waveform with linear edges over a quarter of a unit interval."""
    times = np.arange((len(bits) + 2) * steps) * UNIT / steps
    levels = np.repeat(np.where(np.asarray(bits) > 0, amplitude, -amplitude), steps)
    levels = np.concatenate((levels, [levels[-1]] * 2 * steps))
    edge = steps // 4
    kernel = np.ones(edge) / edge
    volts = np.convolve(np.concatenate(([levels[0]] * edge, levels)), kernel, mode="valid")[:times.size]
    return times + delay, volts


def test_prbs7_period_and_recurrence():
    bits = measure.prbs(7, 254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    assert measure.prbs_order(bits) == 7


def test_prbs31_is_not_prbs7():
    bits = measure.prbs(31, 200)
    assert measure.prbs_order(bits) == 31
    assert measure.prbs_order(measure.prbs(7, 200)) == 7


def test_prbs_order_of_garbage_is_zero():
    assert measure.prbs_order(np.tile([1, 0], 100)) == 0


def test_prbs_order_needs_both_values_and_every_bit():
    assert measure.prbs_order(np.zeros(127, dtype=np.int8)) == 0
    assert measure.prbs_order(np.ones(127, dtype=np.int8)) == 0
    bits = measure.prbs(7, 127)
    bits[60] ^= 1
    assert measure.prbs_order(bits) == 0


def test_prbs_rejects_unknown_order_and_seed():
    with pytest.raises(measure.MeasureError):
        measure.prbs(9, 10)
    with pytest.raises(measure.MeasureError):
        measure.prbs(7, 10, seed=0)


def test_held_bits_count_the_instants_inside_the_waveform():
    times, volts = nrz(measure.prbs(7, 140))
    first = 10 * UNIT
    assert measure.held_bits(times, volts, first, UNIT, 127, UNIT / 2) == 127
    for count in (0, 1, 57, 126):
        keep = times <= first + (count + 0.25) * UNIT
        assert measure.held_bits(times[keep], volts[keep], first, UNIT, 127, UNIT / 2) == count
    # a waveform that starts after the first bit holds none of them
    late = times >= first + UNIT
    assert measure.held_bits(times[late], volts[late], first, UNIT, 127, UNIT / 2) == 0


def test_held_bits_reject_an_empty_or_garbled_waveform():
    times, volts = nrz(measure.prbs(7, 140))
    for bad_times, bad_volts in ((times[:0], volts[:0]), (times, np.full(volts.size, np.inf)), (times[::-1], volts),
                                 (times, volts[:-1]), (times[:1], volts[:1])):
        with pytest.raises(measure.MeasureError):
            measure.held_bits(bad_times, bad_volts, 0.0, UNIT, 127, UNIT / 2)
    for first, phase in ((float("nan"), UNIT / 2), (0.0, UNIT), (0.0, -1e-12)):
        with pytest.raises(measure.MeasureError):
            measure.held_bits(times, volts, first, UNIT, 127, phase)


def test_align_finds_lag_and_counts_errors():
    sent = measure.prbs(7, 127)
    received = np.concatenate((np.zeros(5, dtype=np.int8), sent))
    received[20] ^= 1
    received[40] ^= 1
    lag, errors = measure.align(received, sent, range(0, 12))
    assert (lag, errors) == (5, 2)


def test_align_rejects_empty_lags():
    with pytest.raises(measure.MeasureError):
        measure.align([1, 0], [1, 0], [])


def test_compare_counts_and_rejects_unequal_lengths():
    assert measure.compare([1, 0, 1, 1], [1, 1, 1, 0]) == 2
    with pytest.raises(measure.MeasureError):
        measure.compare([1, 0], [1, 0, 1])


def test_eye_of_clean_nrz_is_its_full_swing():
    bits = measure.prbs(7, 127)
    times, volts = nrz(bits, amplitude=0.05)
    found = measure.eye(times, volts, 0.0, UNIT, bits)
    assert found["height"] == pytest.approx(0.1, rel=0.01)
    assert 0.7 <= found["width"] <= 0.85


def test_eye_halves_with_half_amplitude():
    bits = measure.prbs(7, 127)
    full = measure.eye(*nrz(bits, 0.05), 0.0, UNIT, bits)["height"]
    half = measure.eye(*nrz(bits, 0.025), 0.0, UNIT, bits)["height"]
    assert half == pytest.approx(full / 2, rel=0.01)


def test_eye_of_inverted_signal_is_closed():
    bits = measure.prbs(7, 127)
    times, volts = nrz(bits, 0.05)
    found = measure.eye(times, -volts, 0.0, UNIT, bits)
    assert found["height"] < 0
    assert found["width"] == 0


def test_eye_rejects_garbled_input():
    bits = measure.prbs(7, 127)
    times, volts = nrz(bits)
    volts[10] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.eye(times, volts, 0.0, UNIT, bits)
    with pytest.raises(measure.MeasureError):
        measure.eye(times[:50], volts[:50], 0.0, UNIT, bits)
    with pytest.raises(measure.MeasureError):
        measure.eye(times, volts, 0.0, UNIT, np.ones(127, dtype=np.int8))


def test_threshold_scan_counts_each_side():
    samples = np.array([0.05, 0.02, -0.03, -0.06])
    bits = np.array([1, 1, 0, 0])
    assert measure.threshold_scan(samples, bits, [0.0, 0.03, -0.04, 0.1]) == [0, 1, 1, 2]


def test_threshold_scan_rejects_missing_bits():
    with pytest.raises(measure.MeasureError):
        measure.threshold_scan([0.1, 0.2], [1], [0.0])


def test_energy_of_constant_current():
    times = np.linspace(0, 1e-9, 101)
    current = np.full_like(times, 2e-3)
    assert measure.energy(times, current, 0.7, 0.0, 1e-9) == pytest.approx(1.4e-12, rel=1e-9)
    assert measure.energy(times, current, 0.7, 0.25e-9, 0.75e-9) == pytest.approx(0.7e-12, rel=1e-9)


def test_energy_of_ramp_and_sign():
    times = np.linspace(0, 1e-9, 11)
    current = np.linspace(0, 1e-3, 11)
    assert measure.energy(times, current, 1.0, 0.0, 1e-9) == pytest.approx(0.5e-12, rel=1e-9)
    assert measure.energy(times, -current, 1.0, 0.0, 1e-9) == pytest.approx(-0.5e-12, rel=1e-9)


def test_energy_rejects_window_outside():
    times = np.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.energy(times, np.ones(11), 0.7, 0.5e-9, 2e-9)
    with pytest.raises(measure.MeasureError):
        measure.energy(times, np.ones(10), 0.7, 0.0, 1e-9)


def single_pulse(cursors, steps=40):
    """A response that passes exactly through the given cursors at unit spacing, first cursor at 2 UI."""
    times = np.arange((len(cursors) + 6) * steps) * UNIT / steps
    knots = 2 * UNIT + UNIT * np.arange(len(cursors))
    volts = np.interp(times, np.concatenate(([0, UNIT], knots, [knots[-1] + UNIT])), np.concatenate(([0, 0], cursors, [0])))
    return times, volts


def test_pulse_cursors_recovers_known_cursors():
    known = np.array([0.01, 0.2, 0.08, 0.03, 0.01, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0])
    times, volts = single_pulse(known)
    phase, cursors = measure.pulse_cursors(times, volts, UNIT, UNIT, before=1, after=9)
    assert cursors[1] == pytest.approx(0.2, rel=1e-6)
    assert cursors[0] == pytest.approx(0.01, rel=1e-6)
    assert cursors[2] == pytest.approx(0.08, rel=1e-6)


def test_ffe_eye_by_hand():
    cursors = np.array([0.01, 0.2, 0.08, 0.03])
    assert measure.ffe_eye(cursors, 1, 0, 0) == pytest.approx(0.2 - 0.12)
    # two post slices: main 14/16, post cursor reduced
    shaped = [(14 * 0.01) / 16, (14 * 0.2 - 2 * 0.01) / 16, (14 * 0.08 - 2 * 0.2) / 16, (14 * 0.03 - 2 * 0.08) / 16, -2 * 0.03 / 16]
    assert measure.ffe_eye(np.append(cursors, 0.0), 1, 0, 2) == pytest.approx(shaped[1] - abs(shaped[0]) - sum(map(abs, shaped[2:])))
    assert measure.ffe_eye(cursors, 1, 0, 2) == pytest.approx(shaped[1] - abs(shaped[0]) - sum(map(abs, shaped[2:])))


def test_ffe_eye_counts_the_taps_beyond_the_list():
    # a pre tap on the first cursor and a post tap on the last land outside the list
    cursors = np.array([0.02, 0.2, 0.05])
    padded = np.concatenate(([0.0], cursors, [0.0]))
    for pre, post in ((1, 0), (0, 3), (2, 4)):
        assert measure.ffe_eye(cursors, 1, pre, post) == pytest.approx(measure.ffe_eye(padded, 2, pre, post))
    # cursors -2 to +1 with one pre slice: -0.02, 15*0.02 - 0.2, 15*0.2 - 0.05 and 15*0.05, in sixteenths
    assert measure.ffe_eye(cursors, 1, 1, 0) == pytest.approx((2.95 - 0.02 - 0.1 - 0.75) / 16)


def test_choose_taps_prefers_post_for_a_long_tail_and_pre_for_a_lead():
    tail = np.array([0.0, 0.2, 0.12, 0.06, 0.03, 0.0])
    assert measure.choose_taps(tail, 1)[:2] in [(0, 3), (0, 4)]
    lead = tail[::-1].copy()
    pre, post, _ = measure.choose_taps(np.append(lead, 0.0), 4)
    assert pre > 0 and post == 0


def test_choose_taps_rejects_garbled_cursors():
    with pytest.raises(measure.MeasureError):
        measure.choose_taps(np.array([0.1, np.nan, 0.0]), 1)
