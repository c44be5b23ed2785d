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


# conditions at the plant's decisions
def evaluated(record):
    """The plant's (time in ps, supply, temperature) of each decision as floats, checked for order and numbers."""
    try:
        found = [(float(time), float(vdd), float(temp)) for time, vdd, temp in record]
    except (TypeError, ValueError):
        raise FigureError("the plant's record is not a list of (time, supply, temperature)") from None
    if not found:
        raise FigureError("the plant's record holds no decision")
    if not np.all(np.isfinite(found)):
        raise FigureError("the plant's record holds a value that is not a finite number")
    if any(later[0] < earlier[0] for earlier, later in zip(found, found[1:])):
        raise FigureError("the plant's record goes back in time")
    return found


def ramp_extent(record, start, stop):
    """(duration in us, span in C) from the first to the last decision from start to stop."""
    inside = [entry for entry in evaluated(record) if start <= entry[0] <= stop]
    if len(inside) < 2:
        raise FigureError(f"{len(inside)} decision(s) from {start} to {stop} ps, fewer than two")
    (first_time, _, first), (last_time, _, last) = inside[0], inside[-1]
    return (last_time - first_time) / 1e6, last - first


def supply_step_pct(record, steps):
    """Smallest supply step that the plant saw, in percent of the higher supply either side of it, so that a
    step down and its return read alike.

    A step at time t compares the last decision before t with the first from t on, neither of them beyond
    the neighbouring steps."""
    found = evaluated(record)
    try:
        times = [float(time) for time in steps]
    except (TypeError, ValueError):
        raise FigureError("the supply steps are not a list of times") from None
    if not times:
        raise FigureError("no supply step to measure")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise FigureError("the supply steps are not in time order")
    bounds = [-np.inf, *times, np.inf]
    sizes = []
    for index, time in enumerate(times):
        before = [vdd for when, vdd, _ in found if bounds[index] <= when < time]
        after = [vdd for when, vdd, _ in found if time <= when < bounds[index + 2]]
        if not before or not after:
            raise FigureError(f"no decision {'before' if not before else 'after'} the supply step at {time:.0f} ps")
        old, new = before[-1], after[0]
        if min(old, new) <= 0:
            raise FigureError(f"the plant saw a supply of {min(old, new)} V at the step at {time:.0f} ps")
        sizes.append(abs(new - old) / max(old, new) * 100.0)
    # to a millionth of a percent, so that 0.95 of the supply reads as a 5% step
    return round(min(sizes), 6)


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
