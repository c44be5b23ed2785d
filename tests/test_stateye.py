import types

import numpy as np
import pytest
from scipy import integrate, optimize, stats

from model import measure, stateye

UI = 40e-12
STEP = 1e-12
Q12 = stats.norm.isf(1e-12)


def trapezoid(peak, centre, flat=10e-12, foot=30e-12, length=400e-12):
    """Samples of a pulse flat within `flat` of its centre and zero beyond `foot`, on the 1 ps grid from 0."""
    times = STEP * np.arange(int(round(length / STEP)))
    away = np.abs(times - centre)
    return peak * np.clip((foot - away) / (foot - flat), 0, 1)


def pulse_set(shapes, start=-100e-12):
    """Pulses of the four slots (volts) on the 1 ps grid from `start`, as the characterisation writes them."""
    return {"ui_ps": 40.0, "step_ps": 1.0,
            "slots": [{"slot": slot, "far_start_ps": start * 1e12, "far_mv": list(np.asarray(shape) * 1e3)}
                      for slot, shape in enumerate(shapes)]}


def receiver(*shapes):
    return stateye.Receiver.from_dict(pulse_set(shapes if len(shapes) == 4 else shapes * 4))


def with_cursors(cursors, main_index):
    """Flat-topped pulse carrying the given cursors, the main one at offset 0 from launch."""
    shape = 0
    for index, value in enumerate(cursors):
        shape = shape + trapezoid(value, 100e-12 + (index - main_index) * UI, flat=5e-12, foot=20e-12)
    return shape


# statistical eye

def test_pure_main_cursor_loses_the_noise_term_only():
    found = receiver(trapezoid(0.1, 100e-12)).statistical_eye(0, 0)
    assert found["eye_height_mv"] == pytest.approx(100 - 2 * Q12 * 1.0, abs=0.02)
    assert found["noise_mv"] == 1.0 and found["rj_ps"] == 0.6 and found["ber_log10"] == -12
    assert found["phase_ps"] == pytest.approx(0, abs=10.5)


def test_noise_term_scales_with_the_noise():
    found = receiver(trapezoid(0.1, 100e-12)).statistical_eye(0, 0, noise_mv=2.0)
    assert found["eye_height_mv"] == pytest.approx(100 - 4 * Q12, abs=0.04)


def test_one_post_cursor_against_its_closed_form():
    main, post, sigma = 0.1, 0.03, 1e-3
    found = receiver(with_cursors([main, post], 0)).statistical_eye(0, 0, rj_ps=0)

    # levels +-main/2 with +-post/2 of ISI at equal odds
    def below(x):
        return 0.5 * (stats.norm.cdf((x - (main + post) / 2) / sigma) + stats.norm.cdf((x - (main - post) / 2) / sigma)) - 1e-12
    edge = optimize.brentq(below, 0, main)
    assert found["eye_height_mv"] == pytest.approx(2 * edge * 1e3, abs=0.02)
    assert found["eye_height_mv"] < (main - post) * 1e3 - 2 * 6.9


def shaped(cursors, pre, post):
    """Cursors after the taps, one bit wider on each side than the list."""
    padded = np.concatenate(([0.0, 0.0], cursors, [0.0, 0.0]))
    return ((16 - pre - post) * padded[1:-1] - pre * padded[2:] - post * padded[:-2]) / 16


def exact_height(cursors, main_index, sigma):
    """Eye at 1e-12 of a sent 1 over every pattern of the other cursors, with Gaussian noise."""
    main = cursors[main_index] / 2
    others = np.delete(cursors, main_index) / 2
    others = others[others != 0]
    signs = np.array(np.meshgrid(*[[-1, 1]] * others.size)).reshape(others.size, -1).T
    levels = main + signs @ others

    def below(x):
        return np.mean(stats.norm.cdf((x - levels) / sigma)) - 1e-12
    return 2 * optimize.brentq(below, levels.min() - 10 * sigma, levels.max())


def test_taps_give_the_peak_distortion_eye():
    cursors = [0.01, 0.2, 0.06, 0.025, 0.01]
    pulses = receiver(with_cursors(cursors, 1))
    for pre, post in ((0, 0), (1, 2), (2, 4), (0, 3)):
        found = pulses.statistical_eye(pre, post, rj_ps=0)["eye_height_mv"]
        assert found == pytest.approx(exact_height(shaped(cursors, pre, post), 2, 1e-3) * 1e3, abs=0.02), (pre, post)
        peak_distortion = measure.ffe_eye(cursors, 1, pre, post) * 1e3
        assert peak_distortion - 2 * Q12 < found < peak_distortion - 2 * 6


def test_post_taps_subtract_a_positive_tail():
    cursors = [0.2, 0.08, 0.05, 0.03]
    pulses = receiver(with_cursors(cursors, 0))
    for pre, post, peak_distortion in ((0, 0, 40), (0, 4, 105), (2, 0, 10)):
        found = pulses.statistical_eye(pre, post, rj_ps=0)["eye_height_mv"]
        assert found == pytest.approx(exact_height(shaped(cursors, pre, post), 1, 1e-3) * 1e3, abs=0.02)
        assert peak_distortion - 2 * Q12 < found < peak_distortion - 2 * 6


def test_doubling_pulses_and_noise_doubles_the_eye():
    shape = with_cursors([0.01, 0.2, 0.06, 0.02], 1)
    single = receiver(shape).statistical_eye(1, 3, noise_mv=1.0, rj_ps=0.6)
    double = receiver(2 * shape).statistical_eye(1, 3, noise_mv=2.0, rj_ps=0.6)
    assert double["eye_height_mv"] == pytest.approx(2 * single["eye_height_mv"], rel=1e-3)
    assert double["eye_width_ui"] == pytest.approx(single["eye_width_ui"], abs=0.01)


def test_width_of_a_triangle_without_jitter():
    peak = 0.1
    found = receiver(trapezoid(peak, 100e-12, flat=0, foot=20e-12)).statistical_eye(0, 0, rj_ps=0)
    open_ps = 2 * 20 * (1 - 2 * Q12 * 1e-3 / peak)
    assert found["eye_width_ui"] == pytest.approx(open_ps / 40, abs=0.02)
    assert found["eye_height_mv"] == pytest.approx(peak * 1e3 - 2 * Q12, abs=0.05)


def test_jitter_is_a_convolution_in_time():
    peak, sigma, jitter = 0.1, 1e-3, 2e-12
    found = receiver(trapezoid(peak, 100e-12, flat=0, foot=20e-12)).statistical_eye(0, 0, rj_ps=2.0)

    # a sent 1 at the peak, with the sampling instant moved by the jitter
    def below(x):
        def weight(shift):
            return stats.norm.pdf(shift / jitter) / jitter * stats.norm.cdf((x - peak / 2 * (1 - abs(shift) / 20e-12)) / sigma)
        return integrate.quad(weight, -20e-12, 20e-12, points=[0], epsabs=1e-16, limit=200)[0] - 1e-12
    edge = optimize.brentq(below, 0, peak / 2)
    assert found["eye_height_mv"] == pytest.approx(2 * edge * 1e3, abs=0.1)
    assert found["eye_height_mv"] < peak * 1e3 - 2 * Q12 - 5


@pytest.mark.parametrize("small, other", [(1, 3), (3, 1)])
def test_worst_slot_in_both_orders(small, other):
    shapes = [trapezoid(0.1, 100e-12) for _ in range(4)]
    shapes[small] = trapezoid(0.08, 100e-12)
    shapes[other] = trapezoid(0.09, 100e-12)
    found = receiver(*shapes).statistical_eye(0, 0)
    assert found["worst_slot"] == small
    assert found["eye_height_mv"] == pytest.approx(80 - 2 * Q12, abs=0.02)


def test_each_cursor_takes_the_pulse_of_its_own_slot():
    shapes = [with_cursors([0.1], 0) for _ in range(4)]
    shapes[0] = with_cursors([0.1, 0.02], 0)
    found = receiver(*shapes).statistical_eye(0, 0, rj_ps=0)
    clean = 100 - 2 * Q12
    assert found["slot_heights_mv"][0] == pytest.approx(clean, abs=0.02)
    assert found["slot_heights_mv"][2] == pytest.approx(clean, abs=0.02)
    assert found["slot_heights_mv"][1] < clean - 15
    assert found["worst_slot"] == 1


def test_statistical_eye_returns_its_bathtub():
    pulses = receiver(trapezoid(0.1, 100e-12))
    for noise in (1.0, 4.0):
        found = pulses.statistical_eye(0, 0, noise_mv=noise)
        phases, rates = found["bathtub_phase_ui"], found["bathtub_rate"]
        assert phases.shape == rates.shape and phases[0] == pytest.approx(-0.5) and np.all(np.diff(phases) > 0)
        assert np.count_nonzero(rates < 1e-12) * (phases[1] - phases[0]) == pytest.approx(found["eye_width_ui"])
        assert rates[0] > 0.1 and rates[-1] > 0.1


def test_statistical_eye_rejects_bad_settings():
    pulses = receiver(trapezoid(0.1, 100e-12))
    for arguments in ({"noise_mv": 0}, {"rj_ps": -1}, {"ber": 0}):
        with pytest.raises(stateye.StateyeError):
            pulses.statistical_eye(0, 0, **arguments)
    for pre, post in ((3, 0), (0, 5), (-1, 0)):
        with pytest.raises(stateye.StateyeError):
            pulses.statistical_eye(pre, post)


# pulse sets

def test_pulse_set_round_trips():
    data = pulse_set([trapezoid(0.1, 100e-12)] * 4)
    pulses = stateye.Receiver.from_dict(data)
    again = stateye.Receiver.from_dict(pulses.to_dict())
    assert np.allclose(again.pulses[2], pulses.pulses[2])
    assert pulses.pulse(0, np.array([0.0]))[0] == pytest.approx(0.1)


@pytest.mark.parametrize("change", [
    lambda data: data.clear(),
    lambda data: data["slots"].pop(),
    lambda data: data["slots"][1].__setitem__("far_mv", []),
    lambda data: data["slots"][1].__setitem__("far_mv", "garbage"),
    lambda data: data["slots"][2]["far_mv"].__setitem__(5, float("nan")),
    lambda data: data["slots"][3].__setitem__("far_start_ps", None),
    lambda data: data["slots"][0].__setitem__("slot", 2),
    lambda data: data.__setitem__("ui_ps", 80.0),
    lambda data: data.__setitem__("step_ps", "1 ps"),
    lambda data: data["slots"][1].__setitem__("far_mv", list(-np.asarray(data["slots"][1]["far_mv"]))),
])
def test_garbled_pulse_sets_fail(change):
    data = pulse_set([trapezoid(0.1, 100e-12)] * 4)
    change(data)
    with pytest.raises(stateye.StateyeError):
        stateye.Receiver.from_dict(data)


def test_not_a_dict_fails():
    with pytest.raises(stateye.StateyeError):
        stateye.Receiver.from_dict([1, 2, 3])


# bench receiver

def brute_force_errors(pulses, pre, post, phase, swapped=False):
    bits = measure.prbs(7, 127)
    symbols = 2.0 * bits - 1
    main = 16 - pre - post
    reach = 12
    samples = np.zeros(stateye.SCAN_BITS)
    for m in range(stateye.SCAN_BITS):
        for n in range(m - reach, m + reach + 1):
            value = (main * symbols[n % 127] - pre * symbols[(n + 1) % 127] - post * symbols[(n - 1) % 127]) / 16
            samples[m] += value / 2 * pulses.pulse(n % 4, np.array([phase + (m - n) * UI]))[0]
    if swapped:
        samples = -samples
    sent = bits[np.arange(stateye.SCAN_BITS) % 127]
    return [int(np.count_nonzero((samples > stateye.threshold_mv(step) * 1e-3) != sent)) for step in range(32)]


def test_scan_errors_match_a_brute_force_count():
    # cursor values off the 5 mV grid, so that no sample sits on a threshold
    shapes = [with_cursors([0.0113, 0.1217, 0.0531, 0.0197], 1) for _ in range(4)]
    shapes[1] = with_cursors([0.0149, 0.1093, 0.0611, 0.0087], 1)
    pulses = receiver(*shapes)
    for pre, post, swapped in ((0, 0, False), (1, 3, False), (1, 3, True)):
        phase = pulses.scan_samples(pre, post)[0]
        expected = brute_force_errors(pulses, pre, post, phase, swapped)
        assert [pulses.scan_errors(pre, post, step, swapped) for step in range(32)] == expected
        assert max(expected) > 0


def test_scan_phase_is_the_centre_of_a_symmetric_pulse():
    pulses = receiver(trapezoid(0.1, 100e-12, flat=0, foot=40e-12))
    assert pulses.scan_samples(0, 0)[0] == pytest.approx(0, abs=1.01e-12)


def test_scan_counts_2048_bits_and_sees_a_swapped_pair():
    pulses = receiver(trapezoid(0.1, 100e-12))
    assert pulses.scan_errors(0, 0, stateye.ZERO_STEP) == 0
    sent = measure.prbs(7, 127)[np.arange(2048) % 127]
    assert pulses.scan_errors(0, 0, 0) == np.count_nonzero(sent == 0)
    assert pulses.scan_errors(0, 0, 31) == np.count_nonzero(sent == 1)
    assert all(pulses.scan_errors(0, 0, step, swapped=True) > 0 for step in range(32))
    assert stateye.best_taps(pulses, swapped=True) is None


def test_thresholds_are_5_mv_steps_about_zero():
    assert stateye.threshold_mv(stateye.ZERO_STEP) == 0
    assert stateye.threshold_mv(0) == -80
    assert stateye.threshold_mv(31) == 75
    for step in (-1, 32, 2.5):
        with pytest.raises(stateye.StateyeError):
            stateye.threshold_mv(step)


def fake_scans(runs):
    """A receiver whose setting (pre, post) has zero errors on the steps in runs[(pre, post)]."""
    return types.SimpleNamespace(scan_errors=lambda pre, post, step, swapped=False: 0 if step in runs.get((pre, post), ()) else 5)


def test_best_taps_takes_the_widest_and_the_first_on_a_tie():
    runs = {(0, 0): range(3, 8), (2, 1): range(10, 16), (1, 3): range(0, 6), (0, 4): range(20, 26)}
    assert stateye.best_taps(fake_scans(runs)) == {"pre": 2, "post": 1, "span": 6}
    runs[(1, 4)] = list(range(0, 4)) + list(range(10, 17))
    assert stateye.best_taps(fake_scans(runs)) == {"pre": 1, "post": 4, "span": 7}
    assert stateye.best_taps(fake_scans({(0, 1): range(8), (2, 4): range(5)})) == {"pre": 0, "post": 1, "span": 8}


def test_best_taps_needs_two_zero_steps():
    assert stateye.best_taps(fake_scans({(1, 1): [4], (2, 2): [7, 9, 11]})) is None
    assert stateye.best_taps(fake_scans({(1, 1): [4], (2, 2): [8, 9]})) == {"pre": 2, "post": 2, "span": 2}


# lane eye

def test_lane_eye_of_a_known_post_cursor():
    pulses = receiver(with_cursors([0.1, 0.03], 0))
    found = pulses.lane_eye(measure.prbs(7, 144), 8, 127, 0, 0)
    assert found["height_mv"] == pytest.approx(70, abs=0.01)
    assert 0.5 < found["width_ui"] <= 1


def test_lane_eye_follows_the_taps():
    pulses = receiver(with_cursors([0.2, 0.05], 0))
    plain = pulses.lane_eye(measure.prbs(7, 144), 8, 127, 0, 0)["height_mv"]
    tapped = pulses.lane_eye(measure.prbs(7, 144), 8, 127, 0, 4)["height_mv"]
    assert plain == pytest.approx(150, abs=0.01)
    assert tapped == pytest.approx(measure.ffe_eye([0, 0.2, 0.05, 0], 1, 0, 4) * 1e3, abs=0.01)
    assert tapped == pytest.approx(125, abs=0.01)


def test_lane_eye_rejects_bad_streams():
    pulses = receiver(trapezoid(0.1, 100e-12))
    with pytest.raises(stateye.StateyeError):
        pulses.lane_eye([], 0, 0, 0, 0)
    with pytest.raises(stateye.StateyeError):
        pulses.lane_eye([0, 1, 2, 1], 0, 4, 0, 0)
    with pytest.raises(stateye.StateyeError):
        pulses.lane_eye(measure.prbs(7, 144), 8, 140, 0, 0)


# worst-case eye

@pytest.mark.parametrize("pre, post, height", [(0, 0, 95.0), (1, 2, 111.875), (0, 4, 127.5)])
def test_worst_case_eye_of_known_cursors(pre, post, height):
    # without taps the eye is 200 mV less 10, 60, 25 and 10 mV
    cursors = [0.01, 0.2, 0.06, 0.025, 0.01]
    found = receiver(with_cursors(cursors, 1)).worst_case_eye(pre, post)
    assert found["height_mv"] == pytest.approx(height, abs=0.01)
    assert found["height_mv"] == pytest.approx(measure.ffe_eye(cursors, 1, pre, post) * 1e3, abs=0.01)
    assert found["slot_heights_mv"] == pytest.approx([height] * 4, abs=0.01)
    assert found["phase_ps"] == pytest.approx(0, abs=5)


def test_worst_case_width_of_a_triangle():
    found = receiver(trapezoid(0.1, 100e-12, flat=0, foot=15e-12)).worst_case_eye(0, 0)
    assert found["height_mv"] == pytest.approx(100, abs=0.01)
    assert found["width_ui"] == pytest.approx(30 / 40, abs=stateye.PHASE_STEP / UI + 1e-9)


def test_worst_case_eye_closes_to_a_negative_height():
    # straight lines between the cursors, so that the best phase is the main cursor's own
    shape = sum(trapezoid(value, 100e-12 + index * UI, flat=0, foot=UI) for index, value in enumerate([0.1, 0.06, 0.05]))
    found = receiver(shape).worst_case_eye(0, 0)
    assert found["height_mv"] == pytest.approx(-10, abs=0.01)
    assert found["width_ui"] == 0


@pytest.mark.parametrize("small, other", [(0, 2), (2, 0), (1, 3), (3, 1)])
def test_worst_case_takes_the_worst_slot_in_both_orders(small, other):
    shapes = [trapezoid(0.1, 100e-12) for _ in range(4)]
    shapes[small] = trapezoid(0.08, 100e-12)
    shapes[other] = trapezoid(0.09, 100e-12)
    found = receiver(*shapes).worst_case_eye(0, 0)
    assert found["worst_slot"] == small
    assert found["height_mv"] == pytest.approx(80, abs=0.01)
    assert found["slot_heights_mv"][other] == pytest.approx(90, abs=0.01)


def test_worst_case_cursors_take_the_pulse_of_their_own_slot():
    # the post cursor of slot 0 falls on slot 1, the pre cursor of slot 3 on slot 2
    shapes = [with_cursors([0.1], 0) for _ in range(4)]
    shapes[0] = with_cursors([0.1, 0.02], 0)
    shapes[3] = with_cursors([0.03, 0.1], 1)
    found = receiver(*shapes).worst_case_eye(0, 0)
    assert found["slot_heights_mv"] == pytest.approx([100, 80, 70, 100], abs=0.01)
    assert found["worst_slot"] == 2
    assert found["height_mv"] == pytest.approx(70, abs=0.01)


def test_worst_pattern_through_the_waveform_reads_the_worst_case_level():
    shapes = [with_cursors([0.012, 0.2, 0.06, 0.025], 1) for _ in range(4)]
    shapes[1] = with_cursors([0.02, 0.18, 0.07, 0.01], 1)
    shapes[2] = with_cursors([0.008, 0.21, 0.05, 0.03], 1)
    pulses = receiver(*shapes)
    for pre, post in ((0, 0), (1, 3), (2, 4)):
        found = pulses.worst_case_eye(pre, post)
        slot, phase = found["worst_slot"], found["phase_ps"] * 1e-12
        offsets, weights = pulses.cursors([phase], pre, post, slot)

        # a 1 in the worst slot, every other bit against it
        bit = 4 * int(np.ceil(offsets.max() / 4)) + slot
        symbols = -np.ones(bit - offsets.min() + 1)
        symbols[bit - offsets[1:]] = np.where(weights[0, 1:] < 0, 1.0, -1.0)
        symbols[bit] = 1.0
        level = pulses.waveform(symbols, pre, post, np.array([bit * UI + phase]))[0]
        assert 2 * level * 1e3 == pytest.approx(found["height_mv"], abs=1e-6), (pre, post)

        prbs_eye = pulses.lane_eye(measure.prbs(7, 144), 8, 127, pre, post)["height_mv"]
        assert found["height_mv"] <= prbs_eye + 1e-9, (pre, post)


@pytest.mark.parametrize("change", [
    lambda data: data["slots"][1].__setitem__("far_mv", []),
    lambda data: data["slots"][2]["far_mv"].__setitem__(5, float("nan")),
    lambda data: data["slots"].pop(),
])
def test_worst_case_eye_of_a_garbled_pulse_set_fails(change):
    data = pulse_set([trapezoid(0.1, 100e-12)] * 4)
    change(data)
    with pytest.raises(stateye.StateyeError, match="slot"):
        stateye.Receiver.from_dict(data).worst_case_eye(1, 4)


@pytest.mark.parametrize("garble", [lambda pulses: pulses.__setitem__(3, np.array([])),
                                    lambda pulses: pulses[0].__setitem__(120, np.nan)])
def test_worst_case_eye_rejects_a_pulse_garbled_after_loading(garble):
    pulses = receiver(trapezoid(0.1, 100e-12))
    garble(pulses.pulses)
    with pytest.raises(stateye.StateyeError, match="empty or not finite"):
        pulses.worst_case_eye(0, 0)


def test_worst_case_eye_rejects_taps_out_of_range():
    pulses = receiver(trapezoid(0.1, 100e-12))
    for pre, post in ((3, 0), (0, 5), (-1, 0)):
        with pytest.raises(stateye.StateyeError):
            pulses.worst_case_eye(pre, post)


# far-end pulse

def line(delay, gain=1.0):
    """Two matched, uncoupled 50 ohm lines of the given delay and gain."""
    def network(freqs):
        s = np.zeros((len(freqs), 4, 4), dtype=complex)
        through = gain * np.exp(-2j * np.pi * np.asarray(freqs) * delay)
        for near, far in ((0, 2), (1, 3)):
            s[:, near, far] = s[:, far, near] = through
        return types.SimpleNamespace(s=s, z0=50.0)
    return network


def near_pulse():
    times = STEP * np.arange(200)
    return np.exp(-0.5 * ((times - 60e-12) / 8e-12) ** 2)


@pytest.mark.parametrize("gain", [1.0, 0.5])
def test_matched_line_delays_and_scales_the_near_pulse(gain):
    near = near_pulse()
    start, far = stateye.far_pulse(10e-12, near, 50.0, network=line(500e-12, gain), rx_farad=0)
    times = start + STEP * np.arange(far.size)
    expected = gain * np.interp(times - 500e-12 - 10e-12, STEP * np.arange(near.size), near, left=0, right=0)
    assert np.max(np.abs(far - expected)) < 1e-3 * gain
    assert times[np.argmax(far)] == pytest.approx(570e-12, abs=1.5e-12)


def test_far_pulse_is_kept_to_a_thousandth_of_its_peak():
    start, far = stateye.far_pulse(0.0, near_pulse(), 50.0, network=line(200e-12), rx_farad=0)
    assert abs(far[0]) >= 1e-3 * far.max() and abs(far[-1]) >= 1e-3 * far.max()
    assert far.size < 60


def test_receiver_capacitance_slows_the_far_end():
    _, bare = stateye.far_pulse(0.0, near_pulse(), 50.0, network=line(200e-12), rx_farad=0)
    _, loaded = stateye.far_pulse(0.0, near_pulse(), 50.0, network=line(200e-12))
    assert loaded.max() < 0.97 * bare.max()


def test_far_transfer_of_the_channel_is_a_loss_at_nyquist():
    ratio = stateye.far_transfer([1e6, 12.5e9], 50.0) / stateye.near_transfer([1e6, 12.5e9], 50.0)
    assert 0.85 < abs(ratio[0]) <= 1.0
    assert abs(ratio[1]) < 0.3


@pytest.mark.parametrize("near, source", [([], 50.0), ([0, 0, 0, 0, 0], 50.0), ([0, 1, float("nan"), 0, 0], 50.0),
                                          ([0, 1, 2, 1, 0], 0.0)])
def test_far_pulse_rejects_bad_input(near, source):
    with pytest.raises(stateye.StateyeError):
        stateye.far_pulse(0.0, near, source, network=line(100e-12))


def test_far_pulse_that_never_decays_fails():
    # a mismatched source and an open far end ring for microseconds on a lossless line
    with pytest.raises(stateye.StateyeError):
        stateye.far_pulse(0.0, near_pulse(), 1e4, network=line(1e-9), rx_ohm=1e6, rx_farad=0)
