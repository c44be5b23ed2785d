"""Settling of the data path for isolated bits: swing, crossing spread and slot pulse overlap."""

import numpy as np

GRID = 0.5e-12
# a node whose best match to the bits falls below this correlation follows no data
MATCH = 0.3


class SettlingError(RuntimeError):
    pass


def checked(times, volts):
    times, volts = np.asarray(times, dtype=float), np.asarray(volts, dtype=float)
    if times.ndim != 1 or times.shape != volts.shape or times.size < 10:
        raise SettlingError("the waveform is empty or its columns differ in length")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(volts))):
        raise SettlingError("the waveform holds a value that is not finite")
    if np.any(np.diff(times) <= 0):
        raise SettlingError("the waveform's time does not rise")
    return times, volts


def reference(bits, first, ui, times):
    """+1 and -1 for the sent bits on the given times, bit k from first + k * ui; 0 outside the bits."""
    index = np.floor((np.asarray(times) - first) / ui).astype(int)
    inside = (index >= 0) & (index < len(bits))
    found = np.zeros(index.size)
    found[inside] = 2.0 * np.asarray(bits)[index[inside]] - 1.0
    return found


def delay(times, volts, bits, first, ui, lags, window):
    """(delay, polarity) of a node against the sent bits: the lag of the best match, sign included.

    The match runs over window (start, stop) in bit time, so the start-up ahead of it carries no weight."""
    times, volts = checked(times, volts)
    grid = np.arange(window[0], window[1], GRID)
    ideal = reference(bits, first, ui, grid)
    best = None
    fitted = []
    cut = False
    for lag in lags:
        shifted = grid + lag
        if shifted[0] < times[0] or shifted[-1] > times[-1]:
            cut = cut or shifted[-1] > times[-1]
            continue
        fitted.append(lag)
        node = np.interp(shifted, times, volts)
        node -= node.mean()
        size = np.linalg.norm(node) * np.linalg.norm(ideal)
        score = float(np.dot(node, ideal) / size) if size > 0 else 0.0
        if best is None or abs(score) > abs(best[1]):
            best = (lag, score)
    if best is None:
        raise SettlingError("no lag keeps the match window inside the waveform")
    # a waveform that ends early hides the true lag, and the best of the rest is a wrong one
    if cut and best[0] > max(fitted) - ui:
        raise SettlingError(f"the best lag, {best[0] * 1e12:.1f} ps, is within a UI of the waveform's end")
    if abs(best[1]) < MATCH:
        raise SettlingError(f"the node does not follow the sent bits (match {best[1]:.2f})")
    return best[0], 1 if best[1] > 0 else -1


def isolated_swing(times, volts, start, direction, ui, vdd):
    """Share of the rail that a node swings for an isolated bit that reaches it at start.

    The swing counts from the level ahead of the bit up to half a UI after the node crosses the middle
    of the rail; a node that never crosses it gives its largest excursion."""
    times, volts = checked(times, volts)
    if vdd <= 0 or direction not in (1, -1):
        raise SettlingError("the rail must be positive and the direction +1 or -1")
    if start - 1.5 * ui < times[0] or start + 1.5 * ui > times[-1]:
        raise SettlingError(f"the bit at {start * 1e12:.1f} ps is not inside the waveform")
    ahead = np.linspace(start - 1.5 * ui, start - 0.5 * ui, 41)
    base = float(np.median(np.interp(ahead, times, volts)))
    grid = np.arange(start - 0.5 * ui, start + 1.5 * ui, GRID)
    moved = direction * (np.interp(grid, times, volts) - base)
    past = np.flatnonzero(moved >= vdd / 2)
    if past.size == 0:
        return float(moved.max()) / vdd
    keep = (grid >= grid[past[0]]) & (grid <= grid[past[0]] + ui / 2)
    return float(moved[keep].max()) / vdd


def crossings(times, volts, level):
    """(time, +1 rising or -1 falling) of each crossing of level, interpolated."""
    times, volts = checked(times, volts)
    above = volts > level
    where = np.flatnonzero(above[1:] != above[:-1])
    found = []
    for index in where:
        fraction = (level - volts[index]) / (volts[index + 1] - volts[index])
        found.append((times[index] + fraction * (times[index + 1] - times[index]), 1 if above[index + 1] else -1))
    return found


def crossing_offsets(found, expected, ui):
    """Offsets of the crossings from the expected [(time, direction)], and the count of those missing.

    Each expected edge takes the crossing of its direction within half a UI; a node that bounces
    gives its last one there."""
    offsets, missing = [], 0
    for when, direction in expected:
        near = [time - when for time, sign in found if sign == direction and abs(time - when) < ui / 2]
        if near:
            offsets.append(near[-1])
        else:
            missing += 1
    return offsets, missing


def leg_order(pull_up, pull_down, ui):
    """Margins by which each pull-down gate crossing leads its pull-up gate's on a fall and trails it on a rise.

    Both gates follow d inverted; a positive margin means that one leg turns off before the other turns on."""
    margins = []
    for when, direction in pull_up:
        near = [time for time, sign in pull_down if sign == direction and abs(time - when) < ui / 2]
        if not near:
            raise SettlingError(f"the pull-down gate has no edge near the pull-up gate's at {when * 1e12:.1f} ps")
        margins.append(when - near[0] if direction < 0 else near[0] - when)
    if not margins:
        raise SettlingError("the pull-up gate never switches")
    return margins


def spread(offsets):
    if len(offsets) < 2:
        raise SettlingError("fewer than two crossings to spread")
    return float(max(offsets) - min(offsets))


def pulses(times, volts, level, start=None):
    """[(rise, fall)] of the complete pulses above level, from start on."""
    found, rise = [], None
    for time, direction in crossings(times, volts, level):
        if start is not None and time < start:
            continue
        if direction > 0:
            rise = time
        elif rise is not None:
            found.append((rise, time))
            rise = None
    return found


def neighbours(first, second, period):
    """(overlap, gap) of each pulse of first with the next pulse of second, which rises within half a period.

    The overlap is the time both are high, the gap the time neither is; one of the two is zero."""
    if not first or not second:
        raise SettlingError("a slot pulse train is empty")
    found = []
    for rise, fall in first:
        later = [pulse for pulse in second if rise < pulse[0] <= rise + period / 2]
        if not later:
            continue
        step = later[0][0] - fall
        found.append((max(-step, 0.0), max(step, 0.0)))
    if not found:
        raise SettlingError("no pulse of the next slot follows a pulse")
    return found


def worst(values):
    """(name, value) of the smallest of {name: value}."""
    if not values:
        raise SettlingError("no values to choose from")
    name = min(values, key=values.get)
    return name, values[name]
