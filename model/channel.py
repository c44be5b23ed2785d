from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import minimize, nnls
from scipy.special import ellipk

LIGHT = 299792458.0
MU0 = 4e-7 * np.pi
COPPER = 1.72e-8
PORT_OHM = 50.0
REFERENCE_HZ = 10e9
NYQUIST_HZ = 12.5e9
MODES = ("even", "odd")

# wideband Debye (Djordjevic-Sarkar) corners
DEBYE_LOW_HZ = 1e6
DEBYE_HIGH_HZ = 1e12

# ladder fit
FIT_BAND_HZ = (100e6, 40e9)
BRANCHES = 4
START_HZ = (0.1e9, 50e9)


def _elliptic_ratio(k):
    return ellipk(1 - k * k) / ellipk(k * k)


@dataclass(frozen=True)
class Line:
    """Symmetric edge-coupled stripline pair. `planes` is the distance between the two ground planes."""
    name: str
    length: float
    width: float
    spacing: float
    planes: float
    thickness: float
    dk: float
    loss_tangent: float
    sections: int

    def mode_ohm(self):
        """(even, odd) impedance at dk, by Cohn's formulas for strips of zero thickness."""
        edge = np.tanh(np.pi * self.width / (2 * self.planes))
        far = np.tanh(np.pi * (self.width + self.spacing) / (2 * self.planes))
        scale = 30 * np.pi / np.sqrt(self.dk)
        return float(scale * _elliptic_ratio(edge * far)), float(scale * _elliptic_ratio(edge / far))

    def impedance(self, mode):
        return self.mode_ohm()[MODES.index(mode)]

    def dc_resistance(self):
        return COPPER / (self.width * self.thickness)

    def external_inductance(self, mode):
        return self.impedance(mode) * np.sqrt(self.dk) / LIGHT

    def reference_capacitance(self, mode):
        return np.sqrt(self.dk) / (LIGHT * self.impedance(mode))


@dataclass(frozen=True)
class Series:
    """Series R and L in each conductor, the two inductors coupled by `mutual`."""
    name: str
    resistance: float
    inductance: float
    mutual: float

    def impedance(self, mode, f):
        sign = 1 if mode == "even" else -1
        return self.resistance + 2j * np.pi * np.asarray(f) * (self.inductance + sign * self.mutual)


@dataclass(frozen=True)
class Shunt:
    """Capacitance of each conductor to ground, and `mutual` between the conductors."""
    name: str
    capacitance: float
    mutual: float

    def admittance(self, mode, f):
        total = self.capacitance if mode == "even" else self.capacitance + 2 * self.mutual
        return 2j * np.pi * np.asarray(f) * total


# impedances from the geometry with strips of zero thickness; the copper thickness counts in the
# resistance only, and dk and loss tangent are estimates for the material class, not from a datasheet
PACKAGE = Line("package", length=9e-3, width=25e-6, spacing=30e-6, planes=55e-6, thickness=15e-6,
               dk=3.9, loss_tangent=0.015, sections=1)     # build-up layer pair, 15 um copper
BOARD = Line("board", length=0.1962, width=100e-6, spacing=125e-6, planes=210e-6, thickness=17e-6,
             dk=3.8, loss_tangent=0.018, sections=6)       # 4 mil stripline pair, half-ounce copper
LINES = (PACKAGE, BOARD)

# estimates for a 1 mm pitch BGA ball and a 0.25 mm drilled via down to the stripline layer, with pads
# small enough to keep the transition near 45 ohm odd mode; the resistance is that of the skin at 12.5 GHz
TRANSITION = (
    Shunt("package ball pad", capacitance=60e-15, mutual=5e-15),
    Series("ball", resistance=0.02, inductance=0.30e-9, mutual=0.06e-9),
    Shunt("board ball pad and via top", capacitance=120e-15, mutual=10e-15),
    Series("via", resistance=0.03, inductance=0.40e-9, mutual=0.08e-9),
    Shunt("inner pad and via stub", capacitance=60e-15, mutual=5e-15),
)
CHAIN = (PACKAGE,) + TRANSITION + (BOARD,)


def coupling_ohm(even, odd):
    """Impedance of the T line between the conductors that, beside one at `even` to ground on each, gives `odd`."""
    if not even > odd > 0:
        raise ValueError(f"a coupled pair needs even > odd > 0 ohm, got {even:g} and {odd:g}")
    return 2 * even * odd / (even - odd)


def permittivity(line, f):
    f = np.asarray(f, dtype=float)
    low, high, ref = (2 * np.pi * x for x in (DEBYE_LOW_HZ, DEBYE_HIGH_HZ, REFERENCE_HZ))
    spread = line.dk * line.loss_tangent / (np.arctan(ref / low) - np.arctan(ref / high))
    optical = line.dk - spread * np.real(np.log((high + 1j * ref) / (low + 1j * ref)))
    omega = 2 * np.pi * f
    return optical + spread * np.log((high + 1j * omega) / (low + 1j * omega))


def series_impedance(line, f, mode="odd"):
    """Per metre of one conductor in the given mode. The skin term carries its own internal inductance."""
    f = np.asarray(f, dtype=float)
    # two faces of the trace plus the plane return, about Rs / width; the mutual resistance is neglected
    skin = np.sqrt(np.pi * MU0 * COPPER * f) / line.width
    return line.dc_resistance() + skin * (1 + 1j) + 2j * np.pi * f * line.external_inductance(mode)


def shunt_admittance(line, f, mode="odd"):
    """Per metre of one conductor. The loss follows the capacitance, as in a homogeneous dielectric."""
    f = np.asarray(f, dtype=float)
    vacuum = line.reference_capacitance(mode) / line.dk
    return 2j * np.pi * f * vacuum * permittivity(line, f)


def _frequency(freqs):
    f = np.asarray(freqs, dtype=float).ravel()
    if f.size == 0 or not np.all(np.isfinite(f)) or np.any(f < 0):
        raise ValueError("frequencies must be a non-empty list of finite values >= 0")
    # the line at DC is its resistance, which 1 Hz gives to many digits
    return f, np.where(f == 0, 1.0, f)


def _abcd_series(z):
    one, zero = np.ones_like(z), np.zeros_like(z)
    return np.stack([np.stack([one, z], -1), np.stack([zero, one], -1)], -2)


def _abcd_shunt(y):
    one, zero = np.ones_like(y), np.zeros_like(y)
    return np.stack([np.stack([one, zero], -1), np.stack([y, one], -1)], -2)


def _two_port(item, mode, f, evaluated):
    frequency = skrf.Frequency.from_f(f, unit="Hz")
    if isinstance(item, Line):
        z = series_impedance(item, evaluated, mode)
        y = shunt_admittance(item, evaluated, mode)
        media = skrf.media.DefinedGammaZ0(frequency, z0_port=PORT_OHM, z0=np.sqrt(z / y), gamma=np.sqrt(z * y))
        return media.line(item.length, unit="m")
    if isinstance(item, Series):
        abcd = _abcd_series(item.impedance(mode, evaluated).astype(complex))
    else:
        abcd = _abcd_shunt(item.admittance(mode, evaluated).astype(complex))
    return skrf.Network(frequency=frequency, a=abcd, z0=PORT_OHM)


def _pair(even, odd):
    """4-port of a symmetric pair from its even- and odd-mode 2-ports, both at the same port impedance."""
    same = (even.s + odd.s) / 2
    other = (even.s - odd.s) / 2
    s = np.zeros((len(even.f), 4, 4), dtype=complex)
    for row, (p_row, n_row) in enumerate(((0, 1), (2, 3))):
        for column, (p_column, n_column) in enumerate(((0, 1), (2, 3))):
            s[:, p_row, p_column] = s[:, n_row, n_column] = same[:, row, column]
            s[:, p_row, n_column] = s[:, n_row, p_column] = other[:, row, column]
    return skrf.Network(frequency=even.frequency, s=s, z0=PORT_OHM, name="channel")


def network(freqs, chain=None):
    """4-port channel, ports inp, inn, outp, outn, 50 ohm each."""
    f, evaluated = _frequency(freqs)
    chain = chain or CHAIN
    modes = []
    for mode in MODES:
        total = _two_port(chain[0], mode, f, evaluated)
        for item in chain[1:]:
            total = total ** _two_port(item, mode, f, evaluated)
        modes.append(total)
    return _pair(*modes)


def _checked_s(s):
    s = np.asarray(s)
    if s.ndim != 3 or s.shape[1:] != (4, 4):
        raise ValueError(f"need S matrices of shape (n, 4, 4), got {s.shape}")
    return s


def sdd21(s):
    """Differential transmission of 4-port S matrices with ports ordered inp, inn, outp, outn."""
    s = _checked_s(s)
    return 0.5 * (s[:, 2, 0] - s[:, 2, 1] - s[:, 3, 0] + s[:, 3, 1])


def scc21(s):
    """Common-mode transmission, same port order."""
    s = _checked_s(s)
    return 0.5 * (s[:, 2, 0] + s[:, 2, 1] + s[:, 3, 0] + s[:, 3, 1])


def loss_db(freqs, transmission, f):
    """Insertion loss in dB (positive) at f, interpolated in dB between the points that bracket it."""
    freqs = np.asarray(freqs, dtype=float)
    transmission = np.asarray(transmission)
    if freqs.size == 0 or freqs.shape != transmission.shape:
        raise ValueError("frequencies and transmission must be non-empty and of equal length")
    if not (np.all(np.isfinite(freqs)) and np.all(np.isfinite(transmission))):
        raise ValueError("frequencies or transmission are not finite")
    if np.any(np.diff(freqs) <= 0):
        raise ValueError("frequencies must rise")
    if not freqs[0] <= f <= freqs[-1]:
        raise ValueError(f"{f:g} Hz lies outside the data, {freqs[0]:g} to {freqs[-1]:g} Hz")
    magnitude = np.abs(transmission)
    if np.any(magnitude == 0):
        raise ValueError("transmission has zeros")
    return float(-np.interp(f, freqs, 20 * np.log10(magnitude)))


def sdd21_db(net, f):
    """Differential insertion loss of a 4-port network at f, in dB, positive for a loss."""
    return loss_db(net.frequency.f, sdd21(net.s), f)


def scc21_db(net, f):
    """Common-mode transmission of a 4-port network at f, in dB as usually quoted (negative for a loss)."""
    return -loss_db(net.frequency.f, scc21(net.s), f)


# ladder fit

def _branch_columns(omega, poles):
    return [1j * omega / (1j * omega + pole) for pole in poles]


def _solve(columns, target, weight):
    matrix = np.array(columns).T * weight[:, None]
    scaled = target * weight
    return nnls(np.vstack([matrix.real, matrix.imag]), np.concatenate([scaled.real, scaled.imag]))


def _fit(omega, target, weight, count, start_hz):
    """Non-negative branch values for poles searched on a log scale, and last a plain delay."""
    def columns(logs):
        return _branch_columns(omega, 2 * np.pi * 10.0 ** np.asarray(logs)) + [1j * omega]

    best = None
    for shift in np.linspace(-0.5, 0.5, 5):
        start = np.linspace(*np.log10(start_hz), count) + shift
        found = minimize(lambda logs: _solve(columns(logs), target, weight)[1], start, method="Nelder-Mead",
                         options={"xatol": 1e-3, "fatol": 1e-9, "maxiter": 4000})
        if best is None or found.fun < best.fun:
            best = found
    logs = np.sort(best.x)
    return 2 * np.pi * 10.0 ** logs, _solve(columns(logs), target, weight)[0]


@dataclass(frozen=True)
class Section:
    line: Line
    length: float
    even_ohm: float
    odd_ohm: float
    tline_delay: float
    resistance: float
    series: tuple     # (R, L) in parallel, each pair in series with the conductor
    ground: tuple     # (R, C) in series, each pair from a conductor to ground
    between: tuple    # (R, C) in series, each pair between the conductors

    @property
    def coupling_ohm(self):
        return coupling_ohm(self.even_ohm, self.odd_ohm)

    def series_impedance(self, omega):
        return self.resistance + sum(r * 1j * omega * l / (r + 1j * omega * l) for r, l in self.series)

    def shunt_admittance(self, mode, omega):
        def branches(pairs):
            return sum(1j * omega * c / (1 + 1j * omega * r * c) for r, c in pairs)
        return branches(self.ground) + (0 if mode == "even" else 2 * branches(self.between))


@lru_cache(maxsize=None)
def sections(line):
    """One pair cut into equal sections, each a coupled T-line carrier with a lump in its middle.

    The lump carries what the odd-mode propagation constant has beyond that of the external inductance
    and the optical capacitance. Its loss is split evenly between series R-L branches in each conductor
    and shunt R-C branches with the same corners, so that the lump is matched to the odd mode. The shunt
    branches are shared between ground and the partner conductor as the capacitance is."""
    f = np.logspace(*np.log10(FIT_BAND_HZ), 200)
    omega = 2 * np.pi * f
    propagation = np.sqrt(series_impedance(line, f, "odd") * shunt_admittance(line, f, "odd"))
    dc = line.dc_resistance()
    optical = float(np.real(permittivity(line, 1e3 * DEBYE_HIGH_HZ)))
    inductance = {mode: line.external_inductance(mode) for mode in MODES}
    capacitance = {mode: optical * line.reference_capacitance(mode) / line.dk for mode in MODES}
    even, odd = (float(np.sqrt(inductance[mode] / capacitance[mode])) for mode in MODES)
    speed = np.sqrt(inductance["odd"] * capacitance["odd"])
    step = line.length / line.sections

    excess = propagation - 1j * omega * speed - dc / (2 * odd)
    poles, values = _fit(omega, excess, 1 / propagation.real, BRANCHES, START_HZ)
    kept = [(a * step, pole) for a, pole in zip(values[:-1], poles) if a > 0]
    ground_share = capacitance["even"] / capacitance["odd"]
    between_share = (1 - ground_share) / 2
    section = Section(line, step, even, odd, float(step * (speed + values[-1])), float(dc * step),
                      tuple((odd * a, odd * a / pole) for a, pole in kept),
                      tuple((odd / (a * ground_share), a * ground_share / (odd * pole)) for a, pole in kept),
                      tuple((odd / (a * between_share), a * between_share / (odd * pole)) for a, pole in kept))
    return (section,) * line.sections


def ladder():
    chain = []
    for item in CHAIN:
        chain.extend(sections(item) if isinstance(item, Line) else [item])
    return chain


def ladder_network(freqs, chain=None):
    """The written ladder evaluated mode by mode with ABCD matrices, as the 4-port that ngspice should give."""
    f, evaluated = _frequency(freqs)
    omega = 2 * np.pi * evaluated
    frequency = skrf.Frequency.from_f(f, unit="Hz")

    def tline(ohm, delay):
        angle = omega * delay
        return np.stack([np.stack([np.cos(angle), 1j * ohm * np.sin(angle)], -1),
                         np.stack([1j * np.sin(angle) / ohm, np.cos(angle)], -1)], -2)

    modes = []
    for mode in MODES:
        total = np.broadcast_to(np.eye(2, dtype=complex), (len(f), 2, 2)).copy()
        for item in chain or ladder():
            if isinstance(item, Section):
                ohm = item.even_ohm if mode == "even" else 1 / (1 / item.even_ohm + 2 / item.coupling_ohm)
                half = tline(ohm, item.tline_delay / 2)
                lump = (_abcd_series(item.series_impedance(omega).astype(complex))
                        @ _abcd_shunt(item.shunt_admittance(mode, omega).astype(complex)))
                total = total @ half @ lump @ half
            elif isinstance(item, Series):
                total = total @ _abcd_series(item.impedance(mode, evaluated).astype(complex))
            else:
                total = total @ _abcd_shunt(item.admittance(mode, evaluated).astype(complex))
        modes.append(skrf.Network(frequency=frequency, a=total, z0=PORT_OHM))
    return _pair(*modes)


def _value(number):
    return f"{number:.6g}"


class _Writer:
    def __init__(self):
        self.lines = [".subckt channel inp inn outp outn"]
        self.nodes = {"p": "inp", "n": "inn"}
        self.count = 0

    def carrier(self, section, delay, ends):
        """Two T lines to ground at the even-mode impedance and one between the conductors."""
        index = self.count
        for side in "pn":
            self.lines.append(f"T{side}{index} {self.nodes[side]} 0 {ends[side]} 0 "
                              f"z0={_value(section.even_ohm)} td={_value(delay)} rel=10")
        self.lines.append(f"Tx{index} {self.nodes['p']} {self.nodes['n']} {ends['p']} {ends['n']} "
                          f"z0={_value(section.coupling_ohm)} td={_value(delay)} rel=10")
        self.nodes, self.count = dict(ends), index + 1

    def lump(self, index, section):
        for side in "pn":
            start = self.nodes[side]
            self.lines.append(f"R{side}{index}dc {start} {side}{index}b0 {_value(section.resistance)}")
            for branch, (resistance, inductance) in enumerate(section.series):
                ends = f"{side}{index}b{branch} {side}{index}b{branch + 1}"
                self.lines.append(f"R{side}{index}s{branch} {ends} {_value(resistance)}")
                self.lines.append(f"L{side}{index}s{branch} {ends} {_value(inductance)}")
            node = f"{side}{index}b{len(section.series)}"
            for branch, (resistance, capacitance) in enumerate(section.ground):
                self.lines.append(f"R{side}{index}g{branch} {node} {side}{index}g{branch} {_value(resistance)}")
                self.lines.append(f"C{side}{index}g{branch} {side}{index}g{branch} 0 {_value(capacitance)}")
            self.nodes[side] = node
        for branch, (resistance, capacitance) in enumerate(section.between):
            self.lines.append(f"Rx{index}m{branch} {self.nodes['p']} x{index}m{branch} {_value(resistance)}")
            self.lines.append(f"Cx{index}m{branch} x{index}m{branch} {self.nodes['n']} {_value(capacitance)}")

    def series(self, index, item):
        for side in "pn":
            start, end = self.nodes[side], f"{side}{index}l"
            self.lines.append(f"R{side}{index} {start} {side}{index}r {_value(item.resistance)}")
            self.lines.append(f"L{side}{index} {side}{index}r {end} {_value(item.inductance)}")
            self.nodes[side] = end
        self.lines.append(f"K{index} Lp{index} Ln{index} {_value(item.mutual / item.inductance)}")

    def shunt(self, index, item):
        for side in "pn":
            self.lines.append(f"C{side}{index} {self.nodes[side]} 0 {_value(item.capacitance)}")
        self.lines.append(f"Cx{index} {self.nodes['p']} {self.nodes['n']} {_value(item.mutual)}")


def ladder_text():
    chain = ladder()
    if not isinstance(chain[0], Section) or not isinstance(chain[-1], Section):
        raise ValueError("the ladder must begin and end with a line section")
    writer = _Writer()
    pending = None
    for index, item in enumerate(chain):
        if isinstance(item, Section):
            if pending is not None and pending.line is item.line:
                writer.carrier(item, item.tline_delay, {"p": f"p{index}a", "n": f"n{index}a"})
            else:
                writer.lines.append(f"* {item.line.name} pair")
                writer.carrier(item, item.tline_delay / 2, {"p": f"p{index}a", "n": f"n{index}a"})
            writer.lump(index, item)
            pending = item
            continue

        if pending is not None:
            writer.carrier(pending, pending.tline_delay / 2, {"p": f"p{index}j", "n": f"n{index}j"})
            pending = None
        writer.lines.append(f"* {item.name}")
        (writer.series if isinstance(item, Series) else writer.shunt)(index, item)

    writer.carrier(pending, pending.tline_delay / 2, {"p": "outp", "n": "outn"})
    writer.lines.append(".ends channel")
    return "\n".join(writer.lines) + "\n"


def write_ladder(path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("* package, BGA transition and board channel, coupled T-line carriers with RLGC loss sections\n"
                    + ladder_text())
    return path


def ladder_elements():
    """Element lines of the written ladder other than T lines."""
    count = 0
    for item in ladder():
        if isinstance(item, Section):
            count += 2 * (1 + 2 * len(item.series) + 2 * len(item.ground)) + 2 * len(item.between)
        else:
            count += 5 if isinstance(item, Series) else 3
    return count


def ladder_tlines():
    chain = ladder()
    segments = sum(1 for before, after in zip([None] + chain, chain + [None])
                   if isinstance(after, Section) or isinstance(before, Section))
    return 3 * segments


# pulse response and comparison

def pulse_spectrum(f, width, edge, start, amplitude=1.0):
    """Trapezoid of 50% width `width` and 0-100% edges `edge`, first edge at `start`."""
    f = np.asarray(f, dtype=float)
    return (amplitude * width * np.sinc(f * width) * np.sinc(f * edge)
            * np.exp(-2j * np.pi * f * (start + (edge + width) / 2)))


def _transfer_pulse(net, transmission, width, edge, start, amplitude):
    f = net.frequency.f
    steps = np.diff(f)
    if len(f) < 3 or f[0] != 0 or not np.allclose(steps, steps[0], rtol=1e-6):
        raise ValueError("the network must be sampled from 0 Hz in equal steps")
    if not np.all(np.isfinite(transmission)):
        raise ValueError("network has non-finite S parameters")
    # a matched source delivers half its open-circuit voltage
    spectrum = transmission * pulse_spectrum(f, width, edge, start, amplitude / 2)
    count = 2 * (len(f) - 1)
    volts = np.fft.irfft(spectrum, count) * count * steps[0]
    return np.arange(count) / (count * steps[0]), volts


def network_pulse(net, width=40e-12, edge=10e-12, start=100e-12, amplitude=1.0):
    """Differential far-end voltage for a source of `amplitude` volts behind 2 x 50 ohm, by numpy IFFT.

    The network must be sampled from 0 Hz in equal steps. Returns (time, volts)."""
    return _transfer_pulse(net, sdd21(_checked_s(net.s)), width, edge, start, amplitude)


def crosstalk_pulse(net, far=True, width=40e-12, edge=10e-12, start=100e-12, amplitude=1.0):
    """Voltage on inn's line (outn, or inn itself with far=False) for a source behind 50 ohm on inp alone."""
    s = _checked_s(net.s)
    return _transfer_pulse(net, s[:, 3 if far else 1, 0], width, edge, start, amplitude)


def _checked(time, values):
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if time.ndim != 1 or time.size < 2 or time.shape != values.shape:
        raise ValueError("a waveform needs matching time and value arrays of two or more samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError("waveform has non-finite samples")
    if np.any(np.diff(time) <= 0):
        raise ValueError("waveform time must rise")
    return time, values


def alignment(reference_time, reference, time, values, search=20e-12, step=0.1e-12):
    """Shift to add to `time` that maximises the cross-correlation with the reference."""
    reference_time, reference = _checked(reference_time, reference)
    time, values = _checked(time, values)
    shifts = np.arange(-search, search + step / 2, step)
    scores = [np.dot(reference, np.interp(reference_time, time + shift, values, left=0.0, right=0.0))
              for shift in shifts]
    return float(shifts[int(np.argmax(scores))])


def pulse_error_pct(reference_time, reference, time, values):
    """Largest absolute difference over the reference's time span, in percent of the reference's peak."""
    reference_time, reference = _checked(reference_time, reference)
    time, values = _checked(time, values)
    if reference_time[0] < time[0] or reference_time[-1] > time[-1]:
        raise ValueError("the waveform does not span the reference")
    peak = np.max(np.abs(reference))
    if peak == 0:
        raise ValueError("the reference pulse is zero")
    return float(100 * np.max(np.abs(np.interp(reference_time, time, values) - reference)) / peak)
