import argparse
import os
import sys
import warnings
from pathlib import Path

import numpy as np

from . import calibrate, deckparts, spice
from .clocking import UI

EDGE = 12e-12
SOURCE_OHM = 200
RAMP = 20e-12
START = 40e-12
LEAD_BITS = 5
RUN_BITS = 6
WINDOW = 20e-12
SLICES = 16
# a level counts as settled when it moves by less than this share of a sixteenth across its window
SETTLED_SHARE = 0.05
CODE_TOP = 15
OPTIONS = ".options klu"
# the levels need no fine step, but a 20 ps limit stopped the walk at tt with a time step too small,
# and 10 ps stopped the FFE walk at ff on the settled data path, so a failed run is repeated at 5 ps
MAX_STEPS = ("10p", "5p")


class BenchError(RuntimeError):
    pass


def walk(settings, run_bits=RUN_BITS):
    """Main bits for a lead-in low run, then one high run and one low run a setting, and the first slot of each setting."""
    bits, firsts = [0] * LEAD_BITS, []
    for _ in settings:
        firsts.append(len(bits))
        bits += [1] * run_bits + [0] * run_bits
    return np.array(bits, dtype=np.int8), firsts


def streams(main):
    """main, pre and post bits a slot: pre carries x[n+1] and post x[n-1], both held at the ends."""
    main = np.asarray(main, dtype=np.int8)
    pre = np.concatenate((main[1:], main[-1:]))
    post = np.concatenate(([0], main[:-1]))
    return main, pre, post


def ramped(levels_at, rise=EDGE):
    """PWL body that starts at zero, ramps to the first level and then follows [(time, 0 or 1)]."""
    return deckparts.pwl([(0.0, 0), (1e-12, levels_at[0][1])] + list(levels_at[1:]), rise)


def stream_source(name, bits):
    slots = [(START + index * UI, int(bit)) for index, bit in enumerate(bits)]
    return (f"v{name} {name}_src 0 {ramped(slots)}\n"
            f"r{name} {name}_src {name} {SOURCE_OHM}\n")


def control_sources(levels_in_time, resistance=1000):
    """Static controls behind a resistor; levels_in_time is {net: [(time, level)]}, every net ramped from zero."""
    lines = []
    for net, steps in levels_in_time.items():
        lines.append(f"v_{net} {net}_src 0 {ramped(steps, RAMP)}")
        lines.append(f"r_{net} {net}_src {net} {resistance}")
    return "\n".join(lines) + "\n"


def select_schedule(settings, firsts):
    """sel levels in time: each setting from the first slot of its runs on.

    The select lines walk the settings inside one run, which saves a start-up a setting. A setting's
    levels are read only near the end of its runs, well after the decode has settled."""
    schedule = {}
    for (pre, post), first in zip(settings, firsts):
        time = 0.0 if first == LEAD_BITS else START + first * UI
        for net, level in deckparts.slice_select(pre, post, SLICES):
            schedule.setdefault(net, []).append((time, level))
    return schedule


def deck(header, netlist, codes, settings, name="walk", step=MAX_STEPS[0]):
    main, firsts = walk(settings)
    stop = START + len(main) * UI
    controls = select_schedule(settings, firsts)
    for net, level in deckparts.bits("pu", codes[0], 4) + deckparts.bits("pd", codes[1], 4):
        controls[net] = [(0.0, level)]
    lines = [f"* driver settled levels, pu {codes[0]} pd {codes[1]}", header, netlist, deckparts.blocks("driver"),
             f"vdd_drv vdd_drv 0 pwl(0 0 {RAMP:.3e} {{vdd}})",
             f"vdd_pre vdd_pre 0 pwl(0 0 {RAMP:.3e} {{vdd}})"]
    for stream, bits in zip(("main", "pre", "post"), streams(main)):
        lines.append(stream_source(stream, bits))
        lines.append(stream_source(f"{stream}b", 1 - bits))
    lines.append(control_sources(controls))
    lines += [deckparts.driver_instance(),
              "rload txp txn 100", "cloadp txp 0 150f", "cloadn txn 0 150f",
              OPTIONS,
              # the full driver needs gmin stepping and minutes for an operating point, so it starts from zero
              f".tran 1p {stop:.4e} 0 {step} uic",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata {name}.txt v(txp) v(txn)", ".endc", ".end"]
    return "\n".join(lines), main, firsts


def windows(firsts, run_bits=RUN_BITS):
    """(high, low) measuring windows of each setting, in input time.

    Each window ends where the pre stream leaves the run, one slot before main does, so nothing
    that follows the run can reach the pads before the window closes."""
    found = []
    for first in firsts:
        high_end = START + (first + run_bits - 1) * UI
        low_end = high_end + run_bits * UI
        found.append(((high_end - WINDOW, high_end), (low_end - WINDOW, low_end)))
    return found


def read_waveform(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no waveform {path}")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path} is garbled: {error}") from None
    if data.shape[1] < 3 or data.shape[0] < 10:
        raise BenchError(f"{path} holds no usable waveform")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path} holds a value that is not finite")
    keep = np.concatenate(([True], np.diff(data[:, 0]) > 0))
    data = data[keep]
    return data[:, 0], data[:, 1] - data[:, 2]


def level(times, volts, start, stop, points=21):
    """(mean, spread) of the waveform over [start, stop], on an even grid so the solver's steps carry no weight."""
    times, volts = np.asarray(times, dtype=float), np.asarray(volts, dtype=float)
    if times.ndim != 1 or times.size != volts.size or times.size < 2:
        raise BenchError("the waveform is empty or its columns differ in length")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(volts))) or np.any(np.diff(times) <= 0):
        raise BenchError("the waveform is not finite or its time does not rise")
    if stop <= start or start < times[0] or stop > times[-1]:
        raise BenchError(f"the window {start * 1e12:.0f} to {stop * 1e12:.0f} ps is not inside the waveform")
    values = np.interp(np.linspace(start, stop, points), times, volts)
    return float(values.mean()), float(values.max() - values.min())


def swings(times, volts, settings, firsts):
    """{setting: (high, low)}, each level checked for settling against a sixteenth of the first setting's swing."""
    found, spreads = {}, []
    for setting, (high_window, low_window) in zip(settings, windows(firsts)):
        high, high_spread = level(times, volts, *high_window)
        low, low_spread = level(times, volts, *low_window)
        found[setting] = (high, low)
        spreads.append((setting, max(high_spread, low_spread)))
    first = found[settings[0]]
    sixteenth = (first[0] - first[1]) / SLICES
    if sixteenth <= 0:
        raise BenchError(f"the driver does not swing: high {first[0]:.4g} V, low {first[1]:.4g} V")
    for setting, spread in spreads:
        if spread > SETTLED_SHARE * sixteenth:
            raise BenchError(f"the level at pre {setting[0]}, post {setting[1]} moves by {spread * 1e3:.3g} mV "
                             f"in its window, more than {SETTLED_SHARE:.0%} of a sixteenth")
    return found


def excursions(times, volts, settings, firsts, levels, run_bits=RUN_BITS):
    """{setting: (lead, lag)}: how far the pads rise above the settled high before main falls, and fall below the settled low after it.

    The pre slices flip one slot ahead of main and the post slices one slot behind it, so with the
    taps on their own streams the lead grows with pre and the lag with post."""
    found = {}
    for setting, ((_, start), (stop, _)) in zip(settings, windows(firsts, run_bits)):
        inside = (times > start) & (times < stop)
        if inside.sum() < 3:
            raise BenchError(f"too few points around the falling edge of pre {setting[0]}, post {setting[1]}")
        high, low = levels[setting]
        found[setting] = (float(volts[inside].max() - high), float(low - volts[inside].min()))
    return found


def codes_from(text):
    try:
        codes = tuple(int(word) for word in text.split(","))
    except ValueError:
        raise BenchError(f"--codes takes PU,PD as two integers, not {text!r}") from None
    if len(codes) != 2 or not all(0 <= code <= CODE_TOP for code in codes):
        raise BenchError(f"--codes takes PU,PD from 0 to {CODE_TOP}, not {text!r}")
    return codes


def searched_codes(header, netlist, folder):
    """(pu, pd) from the calibration searches on the zcal block's transistors at the header's corner."""
    before = spice.cpu_seconds()
    found = calibrate.calibrate(header, netlist, Path(folder) / "calibrate")
    used = spice.cpu_seconds() - before
    print(f"cmp_trim = {found['cmp_trim']}")
    print(f"calibrate_runs = {found['runs']}")
    print(f"calibrate_cpu_s = {used:.1f}")
    return found["pu_code"], found["pd_code"]


def simulate(header, netlist, folder, codes, settings, name):
    """({setting: (high, low)}, {setting: (lead, lag)}) of one run that walks the settings."""
    attempts = [(deck(header, netlist, codes, settings, name, step)[0], name) for step in MAX_STEPS]
    _, _, firsts = deck(header, netlist, codes, settings, name)
    # remove the last run's waveform, so a run that writes none can never be read from an old file
    waveform = Path(folder) / f"{name}.txt"
    waveform.unlink(missing_ok=True)
    spice.run_retried(attempts, folder)
    times, volts = read_waveform(waveform)
    levels = swings(times, volts, settings, firsts)
    return levels, excursions(times, volts, settings, firsts, levels)


def main(bench, description, measure, argv=None):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE")
    parser.add_argument("--out")
    parser.add_argument("--codes", help="PU,PD to run without the calibration search")
    args = parser.parse_args(argv)
    try:
        changes = spice.parse_changes(args.set)
    except spice.SpiceError as error:
        parser.error(str(error))
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / bench / args.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        header = spice.signoff_header() or spice.header(spice.corner(args.corner, **changes))
        netlist = spice.cell_netlist()
        if args.codes:
            codes = codes_from(args.codes)
            print("codes given, not searched")
        else:
            codes = searched_codes(header, netlist, folder)
        print(f"pu_code = {codes[0]}")
        print(f"pd_code = {codes[1]}")
        before = spice.child_cpu_seconds()
        measure(header, netlist, folder, codes)
        used = spice.child_cpu_seconds() - before
    except RuntimeError as error:
        print(f"{bench} failed: {error}", file=sys.stderr)
        return 1
    print(f"ngspice_cpu_s = {used:.1f}")
    return 0
