import numpy as np

from model.measure import prbs

SLICES = 16
TARGET_OHM = 50.0
SIDES = ("pu", "pd")


class FigureError(ValueError):
    pass


# tap mapping
def decode_taps(slice_sel):
    """(pre, post) slices of a slice_sel word, pre from slice 0 up and post from slice 15 down."""
    if isinstance(slice_sel, bool) or not 0 <= int(slice_sel) < 1 << 2 * SLICES:
        raise FigureError(f"slice_sel {slice_sel!r} is not a 32-bit word")
    fields = [(int(slice_sel) >> 2 * slice) & 3 for slice in range(SLICES)]
    pre = 0
    while pre < SLICES and fields[pre] == 1:
        pre += 1
    post = 0
    while post < SLICES - pre and fields[SLICES - 1 - post] == 2:
        post += 1
    expected = [1] * pre + [0] * (SLICES - pre - post) + [2] * post
    if fields != expected:
        raise FigureError(f"slice_sel {int(slice_sel):#010x} is not contiguous pre slices from slice 0 "
                          "and post slices from slice 15 (fields from slice 0: "
                          + "".join(str(field) for field in fields) + ")")
    return pre, post


def encode_taps(pre, post):
    if pre < 0 or post < 0 or pre + post > SLICES:
        raise FigureError(f"no slice_sel for pre {pre} and post {post}")
    word = 0
    for slice in range(pre):
        word |= 1 << 2 * slice
    for slice in range(SLICES - post, SLICES):
        word |= 2 << 2 * slice
    return word


# tap search rule
def zero_run(errors):
    """Longest run of consecutive threshold steps with no error."""
    longest = run = 0
    for count in errors:
        if count < 0:
            raise FigureError(f"a negative error count {count}")
        run = run + 1 if count == 0 else 0
        longest = max(longest, run)
    return longest


def best_setting(scan, pres=range(3), posts=range(5), steps=32):
    """(pre, post, span) with the widest zero-error span of at least 2, first in scan order on a tie, or None."""
    best = None
    for post in posts:
        for pre in pres:
            span = zero_run([scan(pre, post, step) for step in range(steps)])
            if span >= 2 and (best is None or span > best[2]):
                best = (pre, post, span)
    return best


# settled codes
def dither_pair(moves_up):
    """(low, low + 1) where the loop turns from stepping up to stepping down, or None for a rail."""
    moves_up = [bool(answer) for answer in moves_up]
    if len(moves_up) < 2:
        raise FigureError("a code range needs at least two codes")
    for low in range(len(moves_up) - 1):
        if moves_up[low] and not moves_up[low + 1]:
            return low, low + 1
    return None


def steps_from_pair(code, pair):
    if pair is None:
        raise FigureError("the plant holds this code at a rail")
    return min(abs(code - pair[0]), abs(code - pair[1]))


def steps_from_pairs(code, pairs):
    """Steps to the nearest of several pairs, for a code whose target follows another dithering code."""
    found = [steps_from_pair(code, pair) for pair in pairs if pair is not None]
    if not found:
        raise FigureError("the plant holds this code at a rail")
    return min(found)


def leg_error_pct(ohm):
    if not np.isfinite(ohm) or ohm <= 0:
        raise FigureError(f"a leg impedance of {ohm} ohm")
    return abs(ohm - TARGET_OHM) / TARGET_OHM * 100.0


class Trajectory:
    """Codes against time, each entry holding from its time until the next."""

    def __init__(self):
        self.times = []
        self.codes = []
        self.partners = []

    def add(self, time, pu, pd):
        if self.times and time < self.times[-1]:
            raise FigureError(f"code change at {time} ps comes before the last one at {self.times[-1]} ps")
        if self.codes:
            last = self.codes[-1]
            partner = tuple(old if new != old else held for new, old, held in zip((pu, pd), last, self.partners[-1]))
        else:
            partner = (pu, pd)
        self.times.append(time)
        self.codes.append((pu, pd))
        self.partners.append(partner)

    def at(self, time):
        """((pu, pd), (pu partner, pd partner)) in force at time; the partner is the code before its last change."""
        index = int(np.searchsorted(self.times, time, side="right")) - 1
        if index < 0:
            raise FigureError(f"no code is known at {time} ps")
        return self.codes[index], self.partners[index]

    def changes(self, start, stop):
        return [time for time in self.times if start <= time <= stop]


def leg_errors(trajectory, time, leg_ohm, temp_c, vdd):
    """Worse error (%) of each leg over the code in force and its dither partner."""
    (pu, pd), (pu_partner, pd_partner) = trajectory.at(time)
    return {
        "pu": max(leg_error_pct(leg_ohm("pu", code, pd, temp_c, vdd)) for code in {pu, pu_partner}),
        "pd": max(leg_error_pct(leg_ohm("pd", pu, code, temp_c, vdd)) for code in {pd, pd_partner}),
    }


def _instants(trajectory, start, stop, extra):
    if stop < start:
        raise FigureError("a window that ends before it starts")
    return sorted({start, stop, *trajectory.changes(start, stop), *(time for time in extra if start <= time <= stop)})


def worst_leg_error(trajectory, start, stop, leg_ohm, temp_at, vdd_at, extra=()):
    """(error %, time, side) of the worst leg over a window, sampled at every code change and extra instant."""
    worst = None
    for time in _instants(trajectory, start, stop, extra):
        for side, error in leg_errors(trajectory, time, leg_ohm, temp_at(time), vdd_at(time)).items():
            if worst is None or error > worst[0]:
                worst = (error, time, side)
    return worst


def max_step(samples):
    """Largest change of either code between consecutive samples of (pu, pd)."""
    if len(samples) < 2:
        raise FigureError("fewer than two update samples")
    return max(max(abs(new[0] - old[0]), abs(new[1] - old[1])) for old, new in zip(samples, samples[1:]))


def recovery_time(trajectory, step_time, stop, leg_ohm, temp_at, vdd_at, limit_pct=15.0, extra=()):
    """Time (ps) from a step until both legs are inside the limit for good, or None if they never settle.

    Codes and conditions are taken as constant between the instants, so the instants must hold every
    change of the conditions after the step."""
    instants = _instants(trajectory, step_time, stop, extra)
    inside = [max(leg_errors(trajectory, time, leg_ohm, temp_at(time), vdd_at(time)).values()) <= limit_pct
              for time in instants]
    if inside[-1] is False:
        return None
    for index in range(len(instants) - 1, -1, -1):
        if not inside[index]:
            return instants[index + 1] - step_time
    return 0


# applied conditions
def applied_points(points, name):
    """The (time in ps, value) set points of a condition as floats, checked for order and for numbers."""
    try:
        found = [(float(time), float(level)) for time, level in points]
    except (TypeError, ValueError):
        raise FigureError(f"the applied {name} is not a list of (time, value) pairs") from None
    if len(found) < 2:
        raise FigureError(f"the applied {name} holds {len(found)} set point(s), fewer than two")
    if not all(np.isfinite(time) and np.isfinite(level) for time, level in found):
        raise FigureError(f"the applied {name} holds a value that is not a finite number")
    if any(later < earlier for (earlier, _), (later, _) in zip(found, found[1:])):
        raise FigureError(f"the applied {name} goes back in time")
    return found


def ramp_extent(points):
    """(duration in us, span in C) from the first to the last applied temperature set point."""
    found = applied_points(points, "temperature")
    (first_time, first), (last_time, last) = found[0], found[-1]
    return (last_time - first_time) / 1e6, last - first


def supply_step_pct(points):
    """Smallest supply step applied, as a percentage of the first applied supply."""
    found = applied_points(points, "supply")
    reference = found[0][1]
    if reference <= 0 or any(level <= 0 for _, level in found):
        raise FigureError("the applied supply holds a level of 0 V or less")
    steps = [abs(new - old) for (_, old), (_, new) in zip(found, found[1:]) if new != old]
    if not steps:
        raise FigureError("the applied supply never changes")
    # to a millionth of a percent, so that 0.95 of the supply reads as a 5% step
    return round(min(steps) / reference * 100.0, 6)


# bit streams
def word_bits(words, width):
    """Bits of each word, bit 0 first."""
    return np.array([(word >> bit) & 1 for word in words for bit in range(width)], dtype=np.int8)


def align_prbs(bits, order, count, window=32):
    """(offset in bits, shift into the sequence) where count bits agree exactly with prbs(order) shifted by 0 to window - 1."""
    bits = np.asarray(bits, dtype=np.int8)
    if count < 2 * order:
        raise FigureError(f"{count} bits cannot tell PRBS{order} apart")
    reference = prbs(order, count + window)
    for offset in range(len(bits) - count + 1):
        for shift in range(window):
            if np.array_equal(bits[offset:offset + count], reference[shift:shift + count]):
                return offset, shift
    raise FigureError(f"no {count} bits of the stream match PRBS{order} from its seed within {window} bits")


def halves_in_order(cycles, words):
    """Index of the cycle that carries words[0][15:0], with words[k] found in cycles 2k and 2k + 1 after it."""
    expected = [half for word in words for half in (word & 0xFFFF, word >> 16 & 0xFFFF)]
    for start in range(len(cycles) - len(expected) + 1):
        if list(cycles[start:start + len(expected)]) == expected:
            return start
    raise FigureError("the 16-bit cycles do not carry the words low half first in order")
