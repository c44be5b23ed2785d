"""Package and board channel as a scikit-rf network and as an ngspice ladder."""

from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import minimize, nnls

LIGHT = 299792458.0
MU0 = 4e-7 * np.pi
COPPER = 1.72e-8
PORT_OHM = 50.0
REFERENCE_HZ = 10e9
NYQUIST_HZ = 12.5e9

# wideband Debye (Djordjevic-Sarkar) corners
DEBYE_LOW_HZ = 1e6
DEBYE_HIGH_HZ = 1e12

# ladder fit
FIT_BAND_HZ = (100e6, 40e9)
BRANCHES = 4
START_HZ = (0.1e9, 50e9)


@dataclass(frozen=True)
class Line:
    name: str
    length: float
    odd_ohm: float
    dk: float
    loss_tangent: float
    width: float
    thickness: float
    sections: int

    def dc_resistance(self):
        return COPPER / (self.width * self.thickness)

    def external_inductance(self):
        return self.odd_ohm * np.sqrt(self.dk) / LIGHT

    def reference_capacitance(self):
        return np.sqrt(self.dk) / (LIGHT * self.odd_ohm)


# Each conductor of a pair is modelled as its own line at the odd-mode impedance, with no coupling to
# its partner. The differential mode is then exact (100 ohm), and the common mode also sees the odd-mode
# impedance, which the transmitter never excites on purpose.
PACKAGE = Line("package", length=9e-3, odd_ohm=45.0, dk=3.9, loss_tangent=0.015,
               width=25e-6, thickness=15e-6, sections=1)    # build-up layer trace, 25 um wide, 15 um copper
BOARD = Line("board", length=0.1949, odd_ohm=50.0, dk=3.8, loss_tangent=0.018,
             width=100e-6, thickness=17e-6, sections=6)     # 4 mil stripline, half-ounce copper
LINES = (PACKAGE, BOARD)


def permittivity(line, f):
    f = np.asarray(f, dtype=float)
    low, high, ref = (2 * np.pi * x for x in (DEBYE_LOW_HZ, DEBYE_HIGH_HZ, REFERENCE_HZ))
    spread = line.dk * line.loss_tangent / (np.arctan(ref / low) - np.arctan(ref / high))
    optical = line.dk - spread * np.real(np.log((high + 1j * ref) / (low + 1j * ref)))
    omega = 2 * np.pi * f
    return optical + spread * np.log((high + 1j * omega) / (low + 1j * omega))


def series_impedance(line, f):
    """Per metre. The skin term carries its own internal inductance, (1 + j) times the resistance."""
    f = np.asarray(f, dtype=float)
    # two faces of the trace plus the plane return, about Rs / width
    skin = np.sqrt(np.pi * MU0 * COPPER * f) / line.width
    return line.dc_resistance() + skin * (1 + 1j) + 2j * np.pi * f * line.external_inductance()


def shunt_admittance(line, f):
    f = np.asarray(f, dtype=float)
    vacuum = line.reference_capacitance() / line.dk
    return 2j * np.pi * f * vacuum * permittivity(line, f)


def _frequency(freqs):
    f = np.asarray(freqs, dtype=float).ravel()
    if f.size == 0 or not np.all(np.isfinite(f)) or np.any(f < 0):
        raise ValueError("frequencies must be a non-empty list of finite values >= 0")
    # the line at DC is its resistance, which 1 Hz gives to many digits
    return f, np.where(f == 0, 1.0, f)


def _two_port(line, f, evaluated):
    z = series_impedance(line, evaluated)
    y = shunt_admittance(line, evaluated)
    media = skrf.media.DefinedGammaZ0(skrf.Frequency.from_f(f, unit="Hz"), z0_port=PORT_OHM,
                                      z0=np.sqrt(z / y), gamma=np.sqrt(z * y))
    return media.line(line.length, unit="m")


def _pair(single):
    s = np.zeros((len(single.f), 4, 4), dtype=complex)
    for near, far in ((0, 2), (1, 3)):
        s[:, near, near] = single.s[:, 0, 0]
        s[:, near, far] = single.s[:, 0, 1]
        s[:, far, near] = single.s[:, 1, 0]
        s[:, far, far] = single.s[:, 1, 1]
    return skrf.Network(frequency=single.frequency, s=s, z0=PORT_OHM, name="channel")


def network(freqs):
    """4-port channel, ports inp, inn, outp, outn, 50 ohm each."""
    f, evaluated = _frequency(freqs)
    single = _two_port(PACKAGE, f, evaluated)
    for line in LINES[1:]:
        single = single ** _two_port(line, f, evaluated)
    return _pair(single)


def sdd21(s):
    """Differential transmission of 4-port S matrices with ports ordered inp, inn, outp, outn."""
    s = np.asarray(s)
    if s.ndim != 3 or s.shape[1:] != (4, 4):
        raise ValueError(f"need S matrices of shape (n, 4, 4), got {s.shape}")
    return 0.5 * (s[:, 2, 0] - s[:, 2, 1] - s[:, 3, 0] + s[:, 3, 1])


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
    tline_ohm: float
    tline_delay: float
    resistance: float
    series: tuple    # (R, L) in parallel, each pair in series with resistance
    shunt: tuple     # (R, C) in series, each pair to ground


@lru_cache(maxsize=None)
def sections(line):
    """One conductor cut into equal sections, each a T line with a lump in its middle.

    The lump carries what the propagation constant has beyond that of the external inductance and
    the optical capacitance. Its loss is split evenly between series R-L branches and shunt R-C
    branches with the same corners, so that the lump is matched to the T line."""
    f = np.logspace(*np.log10(FIT_BAND_HZ), 200)
    omega = 2 * np.pi * f
    propagation = np.sqrt(series_impedance(line, f) * shunt_admittance(line, f))
    dc = line.dc_resistance()
    inductance = line.external_inductance()
    optical = float(np.real(permittivity(line, 1e3 * DEBYE_HIGH_HZ)))
    capacitance = optical * line.reference_capacitance() / line.dk
    ohm = np.sqrt(inductance / capacitance)
    step = line.length / line.sections

    excess = propagation - 1j * omega * np.sqrt(inductance * capacitance) - dc / (2 * ohm)
    poles, values = _fit(omega, excess, 1 / propagation.real, BRANCHES, START_HZ)
    delay = np.sqrt(inductance * capacitance) + values[-1]
    section = Section(line, step, float(ohm), float(step * delay), float(dc * step),
                      tuple((ohm * a * step, ohm * a * step / pole) for a, pole in zip(values[:-1], poles) if a > 0),
                      tuple((ohm / (a * step), a * step / (ohm * pole)) for a, pole in zip(values[:-1], poles) if a > 0))
    return (section,) * line.sections


def ladder():
    return [section for line in LINES for section in sections(line)]


def ladder_network(freqs, chain=None):
    """The written ladder evaluated by ABCD matrices, as the 4-port that ngspice should reproduce."""
    f, evaluated = _frequency(freqs)
    omega = 2 * np.pi * evaluated
    total = np.broadcast_to(np.eye(2, dtype=complex), (len(f), 2, 2)).copy()

    def tline(ohm, delay):
        angle = omega * delay
        return np.stack([np.stack([np.cos(angle), 1j * ohm * np.sin(angle)], -1),
                         np.stack([1j * np.sin(angle) / ohm, np.cos(angle)], -1)], -2)

    def lump(section):
        z = section.resistance + sum(r * 1j * omega * l / (r + 1j * omega * l) for r, l in section.series)
        y = sum(1j * omega * c / (1 + 1j * omega * r * c) for r, c in section.shunt)
        one, zero = np.ones_like(omega, dtype=complex), np.zeros_like(omega, dtype=complex)
        series = np.stack([np.stack([one, z], -1), np.stack([zero, one], -1)], -2)
        shunt = np.stack([np.stack([one, zero], -1), np.stack([y, one], -1)], -2)
        return series @ shunt

    for section in chain or ladder():
        half = tline(section.tline_ohm, section.tline_delay / 2)
        total = total @ half @ lump(section) @ half
    single = skrf.Network(frequency=skrf.Frequency.from_f(f, unit="Hz"), a=total, z0=PORT_OHM)
    return _pair(single)


def _value(number):
    return f"{number:.6g}"


def ladder_text():
    lines = [".subckt channel inp inn outp outn"]
    chain = ladder()
    for side in ("p", "n"):
        node, count, pending = f"in{side}", 0, None

        def tline(ohm, delay, end):
            nonlocal node, count
            lines.append(f"T{side}{count} {node} 0 {end} 0 z0={_value(ohm)} td={_value(delay)} rel=10")
            node, count = end, count + 1

        for index, section in enumerate(chain):
            half = section.tline_delay / 2
            if pending is not None and pending.line is section.line:
                tline(section.tline_ohm, 2 * half, f"{side}{index}a")
            else:
                if pending is not None:
                    tline(pending.tline_ohm, pending.tline_delay / 2, f"{side}{index}j")
                lines.append(f"* {section.line.name}, {side} side")
                tline(section.tline_ohm, half, f"{side}{index}a")

            lines.append(f"R{side}{index}dc {node} {side}{index}b0 {_value(section.resistance)}")
            for branch, (resistance, inductance) in enumerate(section.series):
                ends = f"{side}{index}b{branch} {side}{index}b{branch + 1}"
                lines.append(f"R{side}{index}s{branch} {ends} {_value(resistance)}")
                lines.append(f"L{side}{index}s{branch} {ends} {_value(inductance)}")
            node = f"{side}{index}b{len(section.series)}"
            for branch, (resistance, capacitance) in enumerate(section.shunt):
                lines.append(f"R{side}{index}g{branch} {node} {side}{index}g{branch} {_value(resistance)}")
                lines.append(f"C{side}{index}g{branch} {side}{index}g{branch} 0 {_value(capacitance)}")
            pending = section

        tline(pending.tline_ohm, pending.tline_delay / 2, f"out{side}")
    lines.append(".ends channel")
    return "\n".join(lines) + "\n"


def write_ladder(path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("* package and board channel, T lines with RLGC loss sections\n" + ladder_text())
    return path


def ladder_elements():
    return sum(1 + 2 * len(section.series) + 2 * len(section.shunt) for section in ladder()) * 2


# pulse response and comparison

def pulse_spectrum(f, width, edge, start, amplitude=1.0):
    """Trapezoid of 50% width `width` and 0-100% edges `edge`, first edge at `start`."""
    f = np.asarray(f, dtype=float)
    return (amplitude * width * np.sinc(f * width) * np.sinc(f * edge)
            * np.exp(-2j * np.pi * f * (start + (edge + width) / 2)))


def network_pulse(net, width=40e-12, edge=10e-12, start=100e-12, amplitude=1.0):
    """Differential far-end voltage for a source of `amplitude` volts behind 2 x 50 ohm, by numpy IFFT.

    The network must be sampled from 0 Hz in equal steps. Returns (time, volts)."""
    f = net.frequency.f
    steps = np.diff(f)
    if len(f) < 3 or f[0] != 0 or not np.allclose(steps, steps[0], rtol=1e-6):
        raise ValueError("the network must be sampled from 0 Hz in equal steps")
    transmission = sdd21(net.s)
    if not np.all(np.isfinite(transmission)):
        raise ValueError("network has non-finite S parameters")
    # a matched source delivers half its open-circuit voltage
    spectrum = transmission * pulse_spectrum(f, width, edge, start, amplitude / 2)
    count = 2 * (len(f) - 1)
    volts = np.fft.irfft(spectrum, count) * count * steps[0]
    return np.arange(count) / (count * steps[0]), volts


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


def plot_loss(path):
    """Run the channel bench in build/channel and draw its loss plot at path."""
    from . import channel_bench

    channel_bench.run(Path(__file__).resolve().parent.parent / "build" / "channel", plot=Path(path))
    return Path(path)


def draw_loss(path, freqs, network_loss, ladder_freqs, ladder_loss, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot(np.asarray(freqs) / 1e9, -np.asarray(network_loss), label="scikit-rf network")
    axes.plot(np.asarray(ladder_freqs) / 1e9, -np.asarray(ladder_loss), "--", label="ngspice ladder (AC)")
    axes.axvline(NYQUIST_HZ / 1e9, color="grey", linewidth=0.8)
    axes.annotate("12.5 GHz", (NYQUIST_HZ / 1e9, -3), xytext=(4, 0), textcoords="offset points", fontsize=8)
    axes.set_xlim(0, 30)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("SDD21 (dB)")
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return Path(path)
