"""Measurements of the lane: PRBS, bit alignment and comparison, eye, threshold scan and energy."""

import numpy as np


class MeasureError(ValueError):
    pass


def prbs(order, count, seed=None):
    """PRBS7 (x^7 + x^6 + 1) or PRBS31 (x^31 + x^28 + 1) bits, from an all-ones register by default."""
    taps = {7: (7, 6), 31: (31, 28)}
    if order not in taps:
        raise MeasureError(f"no PRBS of order {order}; there are 7 and 31")
    if count < 0:
        raise MeasureError("a negative count of bits")
    state = (1 << order) - 1 if seed is None else seed
    if not 0 < state < 1 << order:
        raise MeasureError(f"a PRBS{order} seed is between 1 and {(1 << order) - 1}")
    first, second = taps[order]
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        new = ((state >> (first - 1)) ^ (state >> (second - 1))) & 1
        state = ((state << 1) | new) & ((1 << order) - 1)
        bits[index] = new
    return bits


def prbs_order(bits):
    """The order of the shortest PRBS (7 or 31) that the bits follow, or 0."""
    bits = np.asarray(bits, dtype=np.int8)
    # a constant stream satisfies the all-zeros recurrence
    if bits.size == 0 or bits.min() == bits.max():
        return 0
    for order, (first, second) in ((7, (7, 6)), (31, (31, 28))):
        if len(bits) > 2 * order and np.array_equal(bits[first:], bits[first - first:-first] ^ bits[first - second:len(bits) - second]):
            return order
    return 0


def _checked(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name} is empty or not a list of numbers")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a value that is not finite")
    return array


def crossings(times, volts, level, rising=True):
    """Times at which a waveform crosses level upward (or downward), interpolated between samples."""
    times, volts = np.asarray(times, dtype=float), np.asarray(volts, dtype=float)
    if times.size < 2 or times.shape != volts.shape or not np.all(np.isfinite(volts)) or np.any(np.diff(times) <= 0):
        raise MeasureError("no usable waveform to find crossings on")
    above = volts >= level
    index = np.flatnonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])
    fraction = (level - volts[index]) / (volts[index + 1] - volts[index])
    return times[index] + fraction * (times[index + 1] - times[index])


def sample(times, volts, first, unit, count, phase):
    """The waveform at first + phase + k*unit for k = 0..count-1, linearly interpolated."""
    times, volts = _checked(times, "times"), _checked(volts, "volts")
    if times.size != volts.size or np.any(np.diff(times) <= 0):
        raise MeasureError("times must rise and match the voltages one for one")
    at = first + phase + unit * np.arange(count)
    if count <= 0 or at[0] < times[0] or at[-1] > times[-1]:
        raise MeasureError("the sampling instants leave the waveform")
    return np.interp(at, times, volts)


def held_bits(times, volts, first, unit, count, phase):
    """How many of count bits from first the waveform holds: the sampling instants first + phase + k*unit
    from k = 0 that lie inside its times, up to the first one that does not."""
    times, volts = _checked(times, "times"), _checked(volts, "volts")
    if times.size < 2 or times.size != volts.size or np.any(np.diff(times) <= 0):
        raise MeasureError("times must rise and match the voltages one for one")
    if not np.isfinite(first) or not np.isfinite(phase) or not unit > 0 or not 0 <= phase < unit or count < 0:
        raise MeasureError(f"no bits can be counted from {first} s at phase {phase} s a unit of {unit} s")
    at = first + phase + unit * np.arange(int(count))
    outside = np.flatnonzero((at < times[0]) | (at > times[-1]))
    return int(outside[0]) if outside.size else int(count)


def align(received, sent, lags):
    """(lag, errors) that best match received[k] with sent[k - lag]; received bits from index max(lags) on are used."""
    received, sent = np.asarray(received, dtype=np.int8), np.asarray(sent, dtype=np.int8)
    lags = list(lags)
    if not lags or min(lags) < 0:
        raise MeasureError("lags must be a non-empty range of non-negative bit counts")
    best = None
    for lag in lags:
        count = min(len(received) - lag, len(sent))
        if count <= 0:
            continue
        errors = int(np.count_nonzero(received[lag:lag + count] != sent[:count]))
        if best is None or errors < best[1]:
            best = (lag, errors)
    if best is None:
        raise MeasureError("no lag leaves any bit to compare")
    return best


def compare(received, sent):
    """Bit errors between two equal-length bit lists."""
    received, sent = np.asarray(received, dtype=np.int8), np.asarray(sent, dtype=np.int8)
    if received.shape != sent.shape or received.size == 0:
        raise MeasureError("the received and sent bits differ in length or are empty")
    return int(np.count_nonzero(received != sent))


def eye(times, volts, first, unit, bits, steps=40):
    """Eye of a waveform against its known bits, sampled once a unit interval.

    Returns a dict with height (best inner opening, volts), phase (seconds after first),
    width (fraction of a unit interval over which the opening stays positive, contiguous
    about the best phase) and openings (one a phase step)."""
    bits = np.asarray(bits, dtype=np.int8)
    if bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise MeasureError("the bits must be a non-empty list of 0 and 1")
    if bits.all() or not bits.any():
        raise MeasureError("an eye needs both ones and zeros")
    phases = unit * np.arange(steps) / steps
    openings = []
    for phase in phases:
        values = sample(times, volts, first, unit, bits.size, phase)
        openings.append(values[bits == 1].min() - values[bits == 0].max())
    openings = np.array(openings)
    best = int(np.argmax(openings))
    width = 0
    if openings[best] > 0:
        width = 1
        for direction in (1, -1):
            step = best + direction
            while 0 <= step < steps and openings[step] > 0 and width < steps:
                width += 1
                step += direction
    return {"height": float(openings[best]), "phase": float(phases[best]), "width": width / steps, "openings": openings}


def threshold_scan(samples, bits, thresholds):
    """Errors of the slicer at each threshold: a sample above its threshold reads as 1."""
    samples = _checked(samples, "samples")
    bits = np.asarray(bits, dtype=np.int8)
    if bits.shape != samples.shape:
        raise MeasureError("one bit is needed for every sample")
    return [int(np.count_nonzero((samples > threshold).astype(np.int8) != bits)) for threshold in _checked(thresholds, "thresholds")]


def energy(times, current, volts, start, stop):
    """Energy in joules drawn from a supply of the given voltage between start and stop (trapezoids).

    current is the current out of the supply's positive terminal into the circuit."""
    times, current = _checked(times, "times"), _checked(current, "current")
    if times.size != current.size or np.any(np.diff(times) <= 0):
        raise MeasureError("times must rise and match the currents one for one")
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError("the energy window leaves the waveform")
    grid = np.concatenate(([start], times[(times > start) & (times < stop)], [stop]))
    return float(volts * np.trapezoid(np.interp(grid, times, current), grid))


def pulse_cursors(times, volts, start, unit, before=2, after=8, steps=40):
    """Cursor samples of a single-bit pulse response (volts above the settled level before the pulse).

    Returns (phase, cursors) where cursors[before] is the main cursor at the phase of the peak."""
    times, volts = _checked(times, "times"), _checked(volts, "volts")
    base = volts[times <= start]
    if base.size == 0:
        raise MeasureError("the pulse response has no settled level before its start")
    response = volts - base[-1]
    peak_time = times[np.argmax(response)]
    best = None
    for step in range(steps):
        phase = peak_time - unit / 2 + unit * step / steps
        at = phase + unit * np.arange(-before, after + 1)
        if at[0] < times[0] or at[-1] > times[-1]:
            raise MeasureError("the pulse response is too short for its cursors")
        cursors = np.interp(at, times, response)
        if best is None or cursors[before] > best[1][before]:
            best = (phase, cursors)
    return best


def ffe_eye(cursors, main_index, pre, post, slices=16):
    """Peak-distortion inner eye height of the pulse with pre and post slices inverted, in the pulse's units."""
    cursors = _checked(cursors, "cursors")
    if not 0 <= pre and 0 <= post and pre + post < slices:
        raise MeasureError("tap settings leave no main slice")
    # the taps reach one bit beyond each end of the list
    padded = np.concatenate(([0.0, 0.0], cursors, [0.0, 0.0]))
    shaped = ((slices - pre - post) * padded[1:-1] - pre * padded[2:] - post * padded[:-2]) / slices
    return float(shaped[main_index + 1] - np.sum(np.abs(np.delete(shaped, main_index + 1))))


def choose_taps(cursors, main_index, pre_range=range(0, 3), post_range=range(0, 5)):
    """(pre, post, eye) with the largest peak-distortion eye; fewer taps win a tie."""
    found = [(ffe_eye(cursors, main_index, pre, post), -(pre + post), pre, post) for pre in pre_range for post in post_range]
    eye_height, _, pre, post = max(found)
    return pre, post, eye_height
