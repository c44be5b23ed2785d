import argparse
import json
import os
import resource
import sys
from pathlib import Path

import numpy as np

from model import channel, measure, stateye

from . import deckparts, spice
from .clocking import CK0_DELAY, CK_PERIOD, DATA_WIRE, OPTIONS, RAMP, UI, clocks

# lanes change 75 ps after ck0, inside the retiming window at every corner (the serialiser moves them
# 28 to 55 ps after ck0_local, which trails ck0 by about 15 ps)
LANE_DELAY = 75e-12
LANE_EDGE = 20e-12
LANE_OHM = 500
# one isolated 1 a slot, bit 4j + k in nibble j. A spacing of 7 bits visits slots 0, 3, 2 and 1, and the
# near-end pulse has settled to 0.1 mV 2 bits after its peak.
FIRST_BIT = 8
SPACING = 7
CHECK_SPACING = 25
# from a bit's nominal launch to its peak at the pads, 312 ps at tt and 344 ps at ss
PIPELINE = 420e-12
# the start-up transient of the latches reaches the pads until about 420 ps at ss, 50 ps after the
# first launch, so the pulses are searched from one ck0 period after it
MIN_LATENCY = 200e-12
BEFORE = 2
AFTER = SPACING - BEFORE
SETTLED = 20e-12
# a few divider gates
CK0_LOCAL_LOAD = "3f"
MAX_STEP = "2p"
LOAD_OHM = 100.0


class PulseError(RuntimeError):
    pass


def slot_bits(spacing=SPACING):
    """The isolated bits in the order of their slots."""
    if spacing % 2 == 0:
        raise PulseError(f"a spacing of {spacing} bits does not visit all four slots")
    return sorted((FIRST_BIT + index * spacing for index in range(4)), key=lambda bit: bit % 4)


def nominal_time(bit):
    """Nominal launch of a bit: the ck0 edge of its nibble plus its slot."""
    return CK0_DELAY + (bit // 4) * CK_PERIOD + (bit % 4) * UI


def lane_sources(bits, send=True):
    lines = []
    ones = set(bits) if send else set()
    nibbles = max(bits) // 4 + 2
    for index in range(4):
        steps = [(0, 0)] + [(CK0_DELAY + nibble * CK_PERIOD + LANE_DELAY, int(4 * nibble + index in ones))
                            for nibble in range(nibbles)]
        lines.append(f"vlane{index} lane{index}_src 0 {deckparts.pwl(steps, LANE_EDGE)}")
        lines.append(f"rlane{index} lane{index}_src lane{index} {LANE_OHM}")
        lines.append(f"clane{index} lane{index} 0 {DATA_WIRE}")
    return "\n".join(lines) + "\n"


def deck(header, netlist, pu_code, pd_code, bits, stop, far=None, send=True):
    """ffemux and driver with all slices on main; far names a channel file to place between the pads and the receiver.

    Without send, the lanes stay at zero for the same time."""
    supplies = "".join(f"vdd_{name} vdd_{name} 0 pwl(0 0 {RAMP:.3e} {{vdd}})\n" for name in ("mux", "clk", "drv", "pre"))
    static = deckparts.slice_select(0, 0) + deckparts.bits("pu", pu_code, 4) + deckparts.bits("pd", pd_code, 4)
    lines = ["* ffemux and driver pulse responses, one isolated bit a mux slot", header, netlist,
             deckparts.blocks("ffemux", "driver"), supplies, clocks(), lane_sources(bits, send),
             deckparts.static_sources(static),
             deckparts.ffemux_instance(), deckparts.driver_instance(),
             f"cck0_local ck0_local 0 {CK0_LOCAL_LOAD}"]
    lines += deckparts.stream_wires()
    probes = "v(txp) v(txn)"
    if far:
        lines += [f'.include "{far}"', "xch txp txn rxp rxn channel", f"rrx rxp rxn {stateye.RX_OHM:g}",
                  f"crxp rxp 0 {stateye.RX_FARAD:.4g}", f"crxn rxn 0 {stateye.RX_FARAD:.4g}"]
        probes += " v(rxp) v(rxn)"
    else:
        lines.append(f"rload txp txn {LOAD_OHM:g}")
    probes += " v(main)"
    lines += [OPTIONS, f".tran 1p {stop:.4e} 0 {MAX_STEP}",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata pulses.txt {probes}", ".endc", ".end"]
    return "\n".join(lines)


def settled_levels(times, txp, txn, before, vdd):
    """Pad levels and leg resistances from the settled low state ahead of the first pulse.

    The p pad is pulled down and the n pad up, so one state gives both legs."""
    keep = (times > before - SETTLED) & (times <= before)
    if np.count_nonzero(keep) < 2:
        raise PulseError("no settled samples ahead of the first pulse")
    low, high = float(np.mean(txp[keep])), float(np.mean(txn[keep]))
    current = (high - low) / LOAD_OHM
    if current <= 0:
        raise PulseError(f"the pads are not driven low before the first pulse (txp {low:.3f} V, txn {high:.3f} V)")
    return {"pu": (vdd - high) / current, "pd": low / current}


def cut_pulses(times, volts, bits, before_bits=BEFORE, after_bits=AFTER):
    """Per slot (start relative to the bit's nominal launch, volts above the settled level) on a 1 ps grid,
    and the end of the settled interval ahead of the first pulse.

    The pulses are the runs above the middle of the waveform after the first bit can have reached
    the pads, in the order in which their bits were sent."""
    after_first = times > nominal_time(min(bits)) + MIN_LATENCY
    middle = (volts[after_first].max() + np.median(volts[after_first])) / 2
    high = after_first & (volts > middle)
    rises = np.flatnonzero(high[1:] & ~high[:-1]) + 1
    falls = np.flatnonzero(high[:-1] & ~high[1:]) + 1
    if rises.size != len(bits) or falls.size != len(bits):
        raise PulseError(f"the near end shows {rises.size} pulses where {len(bits)} bits were sent")

    peaks = [rise + int(np.argmax(volts[rise:fall])) for rise, fall in zip(rises, falls)]
    quiet = times[peaks[0]] - before_bits * UI
    settled = (times > quiet - SETTLED) & (times <= quiet)
    if np.count_nonzero(settled) < 2 or np.ptp(volts[settled]) > 1e-3 * np.ptp(volts[after_first]):
        raise PulseError("the near end has not settled ahead of the first pulse")
    base = float(np.mean(volts[settled]))

    found = {}
    for peak, bit in zip(peaks, sorted(bits)):
        grid = np.arange(times[peak] - before_bits * UI, times[peak] + after_bits * UI, stateye.STEP)
        if grid[-1] > times[-1]:
            raise PulseError(f"the run ends before the pulse of bit {bit} has settled")
        launch = nominal_time(bit)
        found[bit % 4] = (grid[0] - launch, np.interp(grid, times, volts) - base, times[peak] - launch)

    delays = [found[slot][2] for slot in range(4)]
    if max(delays) - min(delays) > UI / 4:
        raise PulseError("the slot peaks are not on a common bit grid: " + ", ".join(f"{d * 1e12:.1f} ps" for d in delays))
    return [found[slot][:2] for slot in range(4)], quiet


def bit_middle(times, stream, peak, level):
    """Middle of the bit on a stream, between its last rising crossing ahead of the bit's near-end peak
    and the falling one after it."""
    rises = measure.crossings(times, stream, level)
    rises = rises[rises < peak]
    if rises.size == 0:
        raise PulseError(f"the stream does not rise ahead of the pulse at {peak * 1e12:.1f} ps")
    falls = measure.crossings(times, stream, level, rising=False)
    falls = falls[falls > rises[-1]]
    if falls.size == 0 or not UI / 2 < falls[0] - rises[-1] < 3 * UI / 2:
        raise PulseError(f"the stream holds no single bit ahead of the pulse at {peak * 1e12:.1f} ps")
    return (rises[-1] + falls[0]) / 2


def characterise(header, netlist, folder, pu_code, pd_code):
    """The "pulses" part of the model file: near- and far-end pulse of each mux slot at these codes."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bits = slot_bits()
    stop = nominal_time(max(bits)) + PIPELINE + AFTER * UI
    spice.run(deck(header, netlist, pu_code, pd_code, bits, stop), folder, "pulses")
    data = read_columns(folder / "pulses.txt", 4)
    times, txp, txn = data[:, 0], data[:, 1], data[:, 2]

    vdd = vdd_of(header)
    cuts, quiet = cut_pulses(times, txp - txn, bits)
    legs = settled_levels(times, txp, txn, quiet, vdd)
    source = (legs["pu"] + legs["pd"]) / 2
    slots = []
    for slot, (start, near) in enumerate(cuts):
        if np.max(near) <= 0:
            raise PulseError(f"slot {slot} shows no pulse at the near end")
        # the near-end window must hold the whole pulse, or the far end inherits a step
        edge = max(abs(near[0]), abs(near[-1])) / np.max(near)
        if edge > stateye.NEAR_EDGE:
            raise PulseError(f"the near-end pulse of slot {slot} is {edge:.2%} of its peak at the window edge")
        far_start, far = stateye.far_pulse(start, near, source)
        # the lane counts its latency from the middle of the bit at the driver input
        launch = nominal_time(bits[slot])
        middle = bit_middle(times, data[:, 3], launch + start + stateye.STEP * np.argmax(near), vdd / 2) - launch
        slots.append({"slot": slot, "near_start_ps": start * 1e12, "near_mv": _rounded(near),
                      "far_start_ps": far_start * 1e12, "far_mv": _rounded(far), "main_middle_ps": middle * 1e12})
    return {"ui_ps": UI * 1e12, "step_ps": stateye.STEP * 1e12, "pu_code": pu_code, "pd_code": pd_code,
            "leg_ohm": {"pu": legs["pu"], "pd": legs["pd"]}, "source_ohm": source, "vdd": vdd, "slots": slots}


def check(header, netlist, folder, pulses):
    """The same transistors through the ngspice ladder, against the model's far end for the same bits.

    The far end takes several nanoseconds to settle after the supply ramp, so a second run with every
    lane at zero gives the baseline, and the far-end pulses are the difference of the two runs. The
    pulses overlap at this spacing, so both sides hold the tails of the earlier slots."""
    folder = Path(folder)
    ladder = channel.write_ladder(folder / "channel.sp").resolve()
    bits = slot_bits(CHECK_SPACING)
    receiver = stateye.Receiver.from_dict(pulses)
    peaks = [receiver.starts[slot] + stateye.STEP * int(np.argmax(receiver.pulses[slot])) for slot in range(4)]
    stop = nominal_time(max(bits)) + max(peaks) + 12 * UI
    waves = []
    for name, send in (("pulses", True), ("zeros", False)):
        spice.run(deck(header, netlist, pulses["pu_code"], pulses["pd_code"], bits, stop, ladder, send), folder / name, "check")
        waves.append(read_columns(folder / name / "pulses.txt", 5))
    times = np.arange(0, stop, stateye.STEP)
    far = [np.interp(times, data[:, 0], data[:, 3] - data[:, 4]) for data in waves]
    far = far[0] - far[1]
    model = sum(receiver.pulse(slot, times - nominal_time(bit)) for slot, bit in enumerate(bits))

    rows = []
    for slot, bit in enumerate(bits):
        at = nominal_time(bit) + peaks[slot] + UI * np.arange(-1, 10)
        near_peak = np.abs(times - at[1]) <= UI / 2
        rows.append({"slot": slot, "model_peak_mv": 1e3 * float(np.max(model[near_peak])),
                     "ladder_peak_mv": 1e3 * float(np.max(far[near_peak])),
                     "model_cursors_mv": [1e3 * float(value) for value in np.interp(at, times, model)],
                     "ladder_cursors_mv": [1e3 * float(value) for value in np.interp(at, times, far)]})
    return rows


def read_columns(path, count):
    if not Path(path).is_file():
        raise PulseError(f"ngspice wrote no {path}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] < count or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise PulseError(f"{path} holds no usable waveform")
    keep = np.concatenate(([True], np.diff(data[:, 0]) > 0))
    return data[keep]


def vdd_of(header):
    for line in header.splitlines():
        parts = line.replace("=", " ").split()
        if len(parts) == 3 and parts[0].lower() == ".param" and parts[1].lower() == "vdd":
            return float(parts[2])
    value = os.environ.get("SIGNOFF_VDD")
    if value:
        return float(value)
    raise PulseError("the corner header sets no vdd")


def cpu_seconds():
    return sum(resource.getrusage(who).ru_utime + resource.getrusage(who).ru_stime
               for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))


def _rounded(volts):
    return [round(float(value) * 1e3, 5) for value in volts]


def main(argv=None):
    parser = argparse.ArgumentParser(description="pulse responses of the four mux slots on the transistor driver")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE")
    parser.add_argument("--codes", required=True, metavar="PU,PD")
    parser.add_argument("--out")
    parser.add_argument("--check", action="store_true", help="also run the pulses through the ngspice ladder and compare")
    args = parser.parse_args(argv)
    try:
        changes = spice.parse_changes(args.set)
        codes = [int(word) for word in args.codes.split(",")]
    except (spice.SpiceError, ValueError) as error:
        parser.error(str(error))
    if len(codes) != 2 or not all(0 <= code <= 15 for code in codes):
        parser.error("--codes takes PU,PD, each 0 to 15")
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "pulses" / args.corner).resolve()

    try:
        header = spice.signoff_header() or spice.header(spice.corner(args.corner, **changes))
        netlist = spice.cell_netlist()
        pulses = characterise(header, netlist, folder, *codes)
        (folder / "pulses.json").write_text(json.dumps(pulses))
        print(f"leg_pu_ohm = {pulses['leg_ohm']['pu']:.4g}")
        print(f"leg_pd_ohm = {pulses['leg_ohm']['pd']:.4g}")
        for slot in pulses["slots"]:
            print(f"near_peak_slot{slot['slot']}_mv = {max(slot['near_mv']):.4g}")
            print(f"far_peak_slot{slot['slot']}_mv = {max(slot['far_mv']):.4g}")
        if args.check:
            rows = check(header, netlist, folder / "check", pulses)
            (folder / "check.json").write_text(json.dumps(rows, indent=1))
            for row in rows:
                worst = max(abs(a - b) for a, b in zip(row["model_cursors_mv"], row["ladder_cursors_mv"]))
                print(f"check_slot{row['slot']}: peak model {row['model_peak_mv']:.2f} mV, ladder {row['ladder_peak_mv']:.2f} mV, "
                      f"largest cursor difference {worst:.2f} mV")
        print(f"cpu_s = {cpu_seconds():.1f}")
    except (spice.SpiceError, PulseError, stateye.StateyeError, ValueError) as error:
        print(f"pulses failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
