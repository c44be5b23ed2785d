from math import gcd

import numpy as np

from . import channel, measure

UI = 40e-12
STEP = 1e-12
SLOTS = 4
SLICES = 16
PRE_RANGE = range(0, 3)
POST_RANGE = range(0, 5)

# bench load of the pulse run, receiver and pads
BENCH_OHM = 100.0
RX_OHM = 100.0
RX_FARAD = 150e-15
PAD_FARAD = 150e-15

TAIL = 1e-3
NEAR_EDGE = 0.01
LONGEST = 1 << 18

NOISE_MV = 1.0
RJ_PS = 0.6
BER = 1e-12
PHASE_STEP = 0.25e-12
# grid of the voltage densities, in noise sigmas
BIN_SIGMAS = 0.125
SPAN_SIGMAS = 12.0
JITTER_SIGMAS = 8.0

# -80 to +75 mV. At ff the widest zero-error run (25 steps, pre 1 and post 4) leaves 4 steps below it and 3 above.
THRESHOLD_STEPS = 32
THRESHOLD_STEP_MV = 5.0
ZERO_STEP = 16
SCAN_BITS = 2048
PRBS_PERIOD = 127
SCAN_PHASES = 40


class StateyeError(ValueError):
    pass


# far-end pulse

def near_transfer(freqs, source_ohm, pad_farad=PAD_FARAD, load_ohm=BENCH_OHM):
    """Near-end differential voltage over the driver's differential open-circuit voltage E, lumped bench load.

    Each pad is E/2 behind the leg resistance R with its pad capacitance C, and the load R_L lies
    across the pads: v = E / (1 + 2R/R_L + j w R C)."""
    omega = 2 * np.pi * np.asarray(freqs, dtype=float)
    return 1 / (1 + 2 * source_ohm / load_ohm + 1j * omega * source_ohm * pad_farad)


def far_transfer(freqs, source_ohm, network=channel.network, pad_farad=PAD_FARAD, rx_ohm=RX_OHM, rx_farad=RX_FARAD):
    """Far-end differential voltage over E, through the channel's 4-port into the bench receiver.

    With incident waves a and reflected waves b = S a at the ports (inp, inn, outp, outn) of reference
    z0, the port voltages are V = a + b and the currents into the channel I = (a - b) / z0. The
    terminations give I = J - Y_T V, where Y_T holds 1/R + jwC at each pad, 1/R_rx across the receiver
    and jwC_rx at each receiver pad, and J = (E/2R, -E/2R, 0, 0). So

        ((1 - S)/z0 + Y_T (1 + S)) a = J,   V = (1 + S) a,   v_far = V_outp - V_outn.
    """
    freqs = np.asarray(freqs, dtype=float)
    net = network(freqs)
    s = np.asarray(net.s, dtype=complex)
    if s.shape != (freqs.size, 4, 4) or not np.all(np.isfinite(s)):
        raise StateyeError("the channel network must give finite 4-port S parameters at every frequency")
    z0 = np.asarray(getattr(net, "z0", channel.PORT_OHM), dtype=complex)
    if z0.ndim == 0:
        z0 = np.full((freqs.size, 4), z0)
    if not np.allclose(z0, z0[0, 0]):
        raise StateyeError("the channel ports must share one real reference impedance")
    z0 = float(np.real(z0[0, 0]))

    omega = 2 * np.pi * freqs
    terminations = np.zeros((freqs.size, 4, 4), dtype=complex)
    for port in (0, 1):
        terminations[:, port, port] = 1 / source_ohm + 1j * omega * pad_farad
    for port in (2, 3):
        terminations[:, port, port] = 1 / rx_ohm + 1j * omega * rx_farad
    terminations[:, 2, 3] = terminations[:, 3, 2] = -1 / rx_ohm

    unit = np.eye(4)
    system = (unit - s) / z0 + terminations @ (unit + s)
    current = np.zeros((freqs.size, 4, 1), dtype=complex)
    current[:, 0, 0], current[:, 1, 0] = 1 / (2 * source_ohm), -1 / (2 * source_ohm)
    volts = (unit + s) @ np.linalg.solve(system, current)
    return volts[:, 2, 0] - volts[:, 3, 0]


def far_pulse(start, near, source_ohm, network=channel.network, step=STEP, tail=TAIL,
              pad_farad=PAD_FARAD, load_ohm=BENCH_OHM, rx_ohm=RX_OHM, rx_farad=RX_FARAD):
    """Far-end pulse from a near-end pulse taken into the lumped bench load.

    The driver is its open-circuit voltage E = v_near / near_transfer behind its leg resistance, so
    v_far = v_near * far_transfer / near_transfer, taken by FFT over a window that doubles until the
    pulse has stayed under `tail` of its peak for the last quarter of it. The pulse is kept from
    its first to its last sample at or above `tail` of its peak. Returns (start, volts)."""
    near = np.asarray(near, dtype=float)
    if near.ndim != 1 or near.size < 4 or not np.all(np.isfinite(near)) or np.max(np.abs(near)) == 0:
        raise StateyeError("the near-end pulse is empty, flat or not finite")
    if not source_ohm > 0:
        raise StateyeError(f"the source resistance must be positive, not {source_ohm}")
    count = 1 << int(np.ceil(np.log2(max(4 * near.size, 8192))))
    while True:
        freqs = np.fft.rfftfreq(count, step)
        ratio = (far_transfer(freqs, source_ohm, network, pad_farad, rx_ohm, rx_farad)
                 / near_transfer(freqs, source_ohm, pad_farad, load_ohm))
        volts = np.fft.irfft(np.fft.rfft(near, count) * ratio, count)
        peak = np.max(np.abs(volts))
        if np.max(np.abs(volts[3 * count // 4:])) < tail * peak:
            break
        count *= 2
        if count > LONGEST:
            raise StateyeError(f"the far-end pulse has not decayed to {tail:.1%} of its peak within {LONGEST * step * 1e9:.0f} ns")
    kept = np.flatnonzero(np.abs(volts) >= tail * peak)
    return start + kept[0] * step, volts[kept[0]:kept[-1] + 1]


# the pulses and the receiver

def _number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise StateyeError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(number):
        raise StateyeError(f"{name} is not finite")
    return number


def threshold_mv(step):
    if not 0 <= step < THRESHOLD_STEPS or int(step) != step:
        raise StateyeError(f"threshold steps run from 0 to {THRESHOLD_STEPS - 1}, not {step}")
    return (step - ZERO_STEP) * THRESHOLD_STEP_MV


def _taps(pre, post):
    if pre not in PRE_RANGE or post not in POST_RANGE:
        raise StateyeError(f"taps are pre 0 to {PRE_RANGE[-1]} and post 0 to {POST_RANGE[-1]}, not {pre} and {post}")
    return SLICES - pre - post, pre, post


def emitted(symbols, pre, post, periodic=False):
    """e[n] of the symbols d[n]: with periodic, the stream repeats, otherwise zeros (d = -1) lie on both sides."""
    main, pre, post = _taps(pre, post)
    symbols = np.asarray(symbols, dtype=float)
    if periodic:
        following, previous = np.roll(symbols, -1), np.roll(symbols, 1)
    else:
        following = np.append(symbols[1:], -1.0)
        previous = np.insert(symbols[:-1], 0, -1.0)
    return (main * symbols - pre * following - post * previous) / SLICES


class Receiver:
    """Far-end pulses p_s of the four mux slots, and the eyes and threshold scans built from them.

    The transmitter is taken as linear in its symbols d[n] = 2 x[n] - 1 about the mid level, so

        v(t) = sum_n e[n]/2 * p_{n mod 4}(t - n UI),
        e[n] = ((16 - pre - post) d[n] - pre d[n+1] - post d[n-1]) / 16,

    with t counted from the nominal launch of bit 0. Pre slices carry x[n+1] inverted and post
    slices x[n-1] inverted, each slice is a sixteenth of the pulse measured with all slices on main,
    and every symbol takes the pulse of the slot in which it is emitted."""

    def __init__(self, data):
        self.data = data
        if not isinstance(data, dict):
            raise StateyeError("the pulses must be a dict")
        self.ui = _number(data.get("ui_ps"), "ui_ps") * 1e-12
        self.step = _number(data.get("step_ps"), "step_ps") * 1e-12
        if abs(self.ui - UI) > 1e-15 or not 0 < self.step <= self.ui / 4:
            raise StateyeError(f"the pulses need a {UI * 1e12:.0f} ps unit interval and a step of a quarter of it or less")
        slots = data.get("slots")
        if not isinstance(slots, list) or len(slots) != SLOTS:
            raise StateyeError(f"the pulses need a list of {SLOTS} slots")
        self.starts, self.pulses = [], []
        for index, slot in enumerate(slots):
            if not isinstance(slot, dict) or slot.get("slot") != index:
                raise StateyeError(f"slot entry {index} is missing or out of order")
            volts = slot.get("far_mv")
            if not isinstance(volts, list) or len(volts) < 2:
                raise StateyeError(f"slot {index} holds no far-end pulse")
            volts = np.array([_number(value, f"far_mv of slot {index}") for value in volts]) * 1e-3
            if volts.max() <= 0 or volts.max() < np.abs(volts).max() / 2:
                raise StateyeError(f"the far-end pulse of slot {index} has no positive peak")
            self.starts.append(_number(slot.get("far_start_ps"), f"far_start_ps of slot {index}") * 1e-12)
            self.pulses.append(volts)
        self.starts = np.array(self.starts)
        self.ends = self.starts + self.step * np.array([pulse.size - 1 for pulse in self.pulses])
        self._scans = {}

    @classmethod
    def from_dict(cls, data):
        return cls(data)

    def to_dict(self):
        return self.data

    threshold_mv = staticmethod(threshold_mv)

    def pulse(self, slot, times):
        """Pulse of a slot at times after the nominal launch of its bit, zero outside its span."""
        grid = self.starts[slot] + self.step * np.arange(self.pulses[slot].size)
        return np.interp(times, grid, self.pulses[slot], left=0.0, right=0.0)

    def centre(self, pre, post):
        """Sampling offset at which the main cursor, summed over the slots, peaks."""
        main, pre, post = _taps(pre, post)
        taus = np.arange(self.starts.min(), self.ends.max(), self.step / 4)
        total = np.zeros(taus.size)
        for slot in range(SLOTS):
            total += (main * self.pulse(slot, taus) - pre * self.pulse((slot - 1) % SLOTS, taus + self.ui)
                      - post * self.pulse((slot + 1) % SLOTS, taus - self.ui))
        # the middle of a flat top, so that a trapezoid is sampled at its centre
        return float(np.mean(taus[total >= total.max() - 1e-9 * abs(total.max())]))

    def cursors(self, taus, pre, post, slot):
        """(j, c) with c[t, i] the weight of d[m - j[i]] in the sample of bit m (of this slot) at offset taus[t].

        j[0] is 0, the main cursor, and the others follow from the earliest to the latest cursor."""
        main, pre, post = _taps(pre, post)
        taus = np.atleast_1d(np.asarray(taus, dtype=float))
        low = int(np.floor((self.starts.min() - taus.max()) / self.ui)) - 1
        high = int(np.ceil((self.ends.max() - taus.min()) / self.ui)) + 1
        offsets = [0] + [j for j in range(low, high + 1) if j != 0]
        weights = np.empty((taus.size, len(offsets)))
        for column, j in enumerate(offsets):
            # d[m-j] is the main symbol of bit m-j, the pre symbol of bit m-j-1 and the post symbol of bit m-j+1
            value = main * self.pulse((slot - j) % SLOTS, taus + j * self.ui)
            if pre:
                value -= pre * self.pulse((slot - j - 1) % SLOTS, taus + (j + 1) * self.ui)
            if post:
                value -= post * self.pulse((slot - j + 1) % SLOTS, taus + (j - 1) * self.ui)
            weights[:, column] = value / (2 * SLICES)
        return np.array(offsets), weights

    def waveform(self, symbols, pre, post, times):
        """v(t) of a stream of symbols d[0..N-1], bit n launched at n*UI, with zeros (d = -1) before and after it."""
        symbols = np.asarray(symbols, dtype=float)
        times = np.asarray(times, dtype=float)
        margin = int(np.ceil((self.ends.max() - self.starts.min()) / self.ui)) + 2
        index = np.arange(-margin, symbols.size + margin)
        values = emitted(np.concatenate((-np.ones(margin), symbols, -np.ones(margin))), pre, post)
        volts = np.zeros(times.shape)
        for n, value in zip(index, values):
            offset = times - n * self.ui
            if offset.max() >= self.starts.min() and offset.min() <= self.ends.max():
                volts += value / 2 * self.pulse(n % SLOTS, offset)
        return volts

    # bench receiver

    def scan_samples(self, pre, post):
        """(phase, samples, bits) of the receiver over SCAN_BITS of periodic PRBS7 at its best phase."""
        key = (pre, post)
        if key not in self._scans:
            bits = measure.prbs(7, PRBS_PERIOD)
            period = PRBS_PERIOD * SLOTS // gcd(PRBS_PERIOD, SLOTS)
            symbols = 2.0 * np.tile(bits, period // PRBS_PERIOD) - 1
            emitted_symbols = emitted(symbols, pre, post, periodic=True)
            centre = self.centre(pre, post)
            taus = centre + self.ui * (np.arange(SCAN_PHASES) / SCAN_PHASES - 0.5)
            samples = self._periodic_samples(emitted_symbols, taus)
            ones = symbols > 0
            openings = samples[:, ones].min(axis=1) - samples[:, ~ones].max(axis=1)
            best = int(np.argmax(openings))
            index = np.arange(SCAN_BITS) % period
            self._scans[key] = (float(taus[best]), samples[best, index], (symbols[index] > 0).astype(np.int8))
        return self._scans[key]

    def _periodic_samples(self, values, taus):
        """Samples v_m(tau) of a periodic stream of emitted symbols, as circular convolutions per slot."""
        period = values.size
        samples = np.zeros((taus.size, period))
        low = int(np.floor((self.starts.min() - taus.max()) / self.ui)) - 1
        high = int(np.ceil((self.ends.max() - taus.min()) / self.ui)) + 1
        for slot in range(SLOTS):
            folded = np.zeros((taus.size, period))
            for j in range(low, high + 1):
                folded[:, j % period] += self.pulse(slot, taus + j * self.ui)
            own = np.where(np.arange(period) % SLOTS == slot, values / 2, 0.0)
            samples += np.real(np.fft.ifft(np.fft.fft(folded, axis=1) * np.fft.fft(own)[None, :], axis=1))
        return samples

    def scan_errors(self, pre, post, step, swapped=False):
        """Bit errors of the bench receiver at one threshold step, no noise, at its best phase."""
        _, samples, bits = self.scan_samples(pre, post)
        if swapped:
            samples = -samples
        return int(np.count_nonzero((samples > threshold_mv(step) * 1e-3) != bits))

    # eyes

    def lane_eye(self, sent_bits, first_compared, compared, pre, post, grid=0.5e-12):
        """Eye of a finite stream (zeros before and after it), measured as the lane measures the transistors."""
        sent = np.asarray(sent_bits)
        if sent.ndim != 1 or sent.size == 0 or not np.all((sent == 0) | (sent == 1)):
            raise StateyeError("the sent bits must be a non-empty list of 0 and 1")
        if first_compared < 0 or compared < 2 or first_compared + compared > sent.size:
            raise StateyeError("the compared bits must lie inside the sent bits")
        window = sent[first_compared:first_compared + compared].astype(np.int8)
        centre = self.centre(pre, post)
        begin = first_compared * self.ui + centre - 2 * self.ui
        times = np.arange(begin, begin + (compared + 4) * self.ui, grid)
        volts = self.waveform(2.0 * sent - 1, pre, post, times)

        # the lane's alignment: the middle of the offsets that give the fewest errors, in twentieths of a bit
        offsets = centre - self.ui + self.ui * np.arange(41) / 20
        errors = []
        for offset in offsets:
            received = measure.sample(times, volts, first_compared * self.ui, self.ui, compared, offset) > 0
            errors.append(measure.compare(received.astype(np.int8), window))
        fewest = [offset for offset, count in zip(offsets, errors) if count == min(errors)]
        offset = fewest[len(fewest) // 2]
        found = measure.eye(times, volts, first_compared * self.ui + offset - self.ui / 2, self.ui, window)
        return {"height_mv": found["height"] * 1e3, "width_ui": found["width"]}

    def statistical_eye(self, pre, post, noise_mv=NOISE_MV, rj_ps=RJ_PS, ber=BER):
        """Eye at an estimated error rate, the worst of the four slots at a common sampling phase.

        At each phase the other cursors, every one of the whole tail, are independent +-c with equal
        odds, and the noise is Gaussian. The random jitter moves the sampling instant, so it enters as
        a convolution in time: the voltage densities are mixed over neighbouring phases with Gaussian
        weights. The eye's edges at a phase are where a sent 1 reads below, or a sent 0 above, with the
        given probability, and the bathtub gives the larger of the two probabilities at the best threshold
        (bathtub_rate, the worst slot at each phase of bathtub_phase_ui)."""
        if not noise_mv > 0 or rj_ps < 0 or not 0 < ber < 0.5:
            raise StateyeError("the statistical eye needs noise above zero, jitter of zero or more and a rate below one half")
        _taps(pre, post)
        sigma = noise_mv * 1e-3
        jitter = rj_ps * 1e-12
        centre = self.centre(pre, post)
        reach = int(np.ceil(JITTER_SIGMAS * jitter / PHASE_STEP))
        inner = -self.ui / 2 + PHASE_STEP * np.arange(int(round(self.ui / PHASE_STEP)))
        taus = centre + PHASE_STEP * np.arange(-reach, inner.size + reach) + inner[0]

        per_slot = [self.cursors(taus, pre, post, slot)[1] for slot in range(SLOTS)]
        span = max(np.abs(weights).sum(axis=1).max() for weights in per_slot) + SPAN_SIGMAS * sigma
        width = BIN_SIGMAS * sigma
        bins = 1 << int(np.ceil(np.log2(2 * span / width)))
        volts = -bins * width / 2 + width * np.arange(bins)

        heights, rates = [], []
        for weights in per_slot:
            ones, zeros = _level_densities(weights, volts, sigma)
            if reach:
                kernel = np.exp(-0.5 * (PHASE_STEP * np.arange(-reach, reach + 1) / jitter) ** 2)
                kernel /= kernel.sum()
                ones, zeros = (sum(w * density[k:k + inner.size] for k, w in enumerate(kernel)) for density in (ones, zeros))
            below = np.cumsum(ones, axis=1)
            above = np.cumsum(zeros[:, ::-1], axis=1)[:, ::-1]
            top = _crossing(volts + width / 2, below, ber, rising=True)
            bottom = _crossing(volts - width / 2, above, ber, rising=False)
            heights.append(top - bottom)
            rates.append(np.min(np.maximum(below[:, :-1], above[:, 1:]), axis=1))

        heights, rates = np.array(heights), np.array(rates)
        worst = heights.min(axis=0)
        best = int(np.argmax(worst))
        result = {"eye_height_mv": float(worst[best] * 1e3), "eye_width_ui": float(_open_steps(worst, best) * PHASE_STEP / self.ui),
                  "noise_mv": float(noise_mv), "rj_ps": float(rj_ps), "ber_log10": float(np.log10(ber)),
                  "phase_ps": float((inner[best] + centre) * 1e12), "worst_slot": int(np.argmin(heights[:, best])),
                  "slot_heights_mv": [float(value * 1e3) for value in heights[:, best]],
                  "bathtub_phase_ui": inner / self.ui, "bathtub_rate": rates.max(axis=0)}
        return result

    def worst_case_eye(self, pre, post):
        """Peak-distortion eye of the whole tail, the worst of the four slots at the best common phase.

        At worst a sent 1 of a slot reads its main cursor less the magnitudes of every other cursor,
        and a sent 0 the negative of that, so the slot opens by 2 (c_0 - sum |c_j|)."""
        _taps(pre, post)
        for slot, volts in enumerate(self.pulses):
            if volts.size < 2 or not np.all(np.isfinite(volts)):
                raise StateyeError(f"the far-end pulse of slot {slot} is empty or not finite")
        centre = self.centre(pre, post)
        inner = -self.ui / 2 + PHASE_STEP * np.arange(int(round(self.ui / PHASE_STEP)))

        openings = []
        for slot in range(SLOTS):
            weights = self.cursors(centre + inner, pre, post, slot)[1]
            openings.append(2 * (weights[:, 0] - np.abs(weights[:, 1:]).sum(axis=1)))
        openings = np.array(openings)
        worst = openings.min(axis=0)
        best = int(np.argmax(worst))
        return {"height_mv": float(worst[best] * 1e3), "width_ui": float(_open_steps(worst, best) * PHASE_STEP / self.ui),
                "phase_ps": float((centre + inner[best]) * 1e12), "worst_slot": int(np.argmin(openings[:, best])),
                "slot_heights_mv": [float(value * 1e3) for value in openings[:, best]]}


def _open_steps(openings, best):
    """Phase steps of the open run about the best one, or 0 for a closed eye."""
    if openings[best] <= 0:
        return 0
    low, high = best, best
    while low > 0 and openings[low - 1] > 0:
        low -= 1
    while high < openings.size - 1 and openings[high + 1] > 0:
        high += 1
    return high - low + 1


def _level_densities(weights, volts, sigma):
    """Probability of each voltage bin for a sent 1 and a sent 0, rows for the sampling offsets.

    The ISI of the other cursors, each +-c with equal odds, and Gaussian noise have the
    characteristic function prod cos(w c_j) * exp(-(w sigma)^2 / 2), which is inverted on the grid.
    Frequencies where the noise term is below 1e-22 are left out."""
    bins = volts.size
    width = volts[1] - volts[0]
    omega = 2 * np.pi * np.fft.rfftfreq(bins, width)
    used = omega * sigma <= 10
    omega = omega[used]
    spectrum = np.exp(-0.5 * (omega * sigma) ** 2)[None, :] * np.ones((weights.shape[0], 1))
    for column in range(1, weights.shape[1]):
        spectrum = spectrum * np.cos(np.outer(weights[:, column], omega))
    densities = []
    for level in (weights[:, 0], -weights[:, 0]):
        shifted = np.zeros((weights.shape[0], bins // 2 + 1), dtype=complex)
        shifted[:, :omega.size] = spectrum * np.exp(1j * np.outer(volts[0] - level, omega))
        densities.append(np.clip(np.fft.irfft(shifted, bins, axis=1), 0.0, None))
    return densities


def _crossing(edges, tails, rate, rising):
    """Voltage per row at which a tail probability crosses the rate, interpolated in log scale."""
    found = np.empty(tails.shape[0])
    logs = np.log10(np.maximum(tails, 1e-300))
    target = np.log10(rate)
    for row in range(tails.shape[0]):
        values = logs[row] if rising else logs[row, ::-1]
        places = edges if rising else edges[::-1]
        index = int(np.searchsorted(values, target, side="right"))
        if index == 0 or index == values.size:
            raise StateyeError("the voltage grid does not hold the eye's edge")
        fraction = (target - values[index - 1]) / (values[index] - values[index - 1])
        found[row] = places[index - 1] + fraction * (places[index] - places[index - 1])
    return found


def best_taps(receiver, swapped=False):
    """The logic's choice: post outer, pre inner, the longest run of zero-error steps (2 or more), first on a tie."""
    best = None
    for post in POST_RANGE:
        for pre in PRE_RANGE:
            run = span = 0
            for step in range(THRESHOLD_STEPS):
                run = run + 1 if receiver.scan_errors(pre, post, step, swapped) == 0 else 0
                span = max(span, run)
            if span >= 2 and (best is None or span > best["span"]):
                best = {"pre": pre, "post": post, "span": span}
    return best
