import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import deckparts, settling, spice
from .clocking import CK0_DELAY, CK_PERIOD, DATA_WIRE, OPTIONS, RAMP, UI, clocks
from .pulses import LANE_DELAY, LANE_EDGE, LANE_OHM, read_columns, vdd_of

# every leg enabled, so that every switch gate is measured, and the usual taps
CODES = (15, 15)
TAPS = (1, 4)
# share of the supply at which a gate starts to conduct: an n gate above it, a p gate below the rest
CONDUCTION = 0.3
# the slot pulses are read where the gates start to conduct, on their slow tails, where 3 ps read the
# overlap 0.14 ps and the leg order 0.19 ps off the 1 ps figures (ss, wireload 2) for half the CPU time
MAX_STEP = "1p"
LEAD_BITS = 12
# a spacing of 5 bits visits slots 0, 1, 2 and 3
SPACING = 5
RUN_BITS = 8
# the match to the sent bits leaves out the first two nibbles, where the latches start up
MATCH_FIRST = 8
COARSE_LAGS = np.arange(0, 800e-12, 5e-12)
FINE_STEP = 0.5e-12
# the slowest node, a switch gate, trails its bit by up to 348 ps (ss, wireload 2), and the lag search
# needs 5 ps more
TAIL = 450e-12
STREAMS = ("main", "pre", "post")
MUX_NODES = ("x", "x1", "x2", "xb", "xb1", "xb2")
TAP_NODES = ("ysel", "ybsel", "ymid", "ybmid", "y", "yb")


def pattern():
    """Sent bits, with the isolated ones and the isolated zeros (one a slot each) and the runs."""
    bits = [0] * LEAD_BITS
    ones = [LEAD_BITS + SPACING * slot for slot in range(4)]
    bits += [1 if LEAD_BITS + index in ones else 0 for index in range(4 * SPACING)]
    bits += [1] * RUN_BITS
    start = len(bits)
    zeros = [start + 4 + SPACING * slot for slot in range(4)]
    bits += [0 if start + index in zeros else 1 for index in range(4 * SPACING + 4)]
    bits += [0] * RUN_BITS + [1] * RUN_BITS + [0] * 4
    return bits, ones, zeros


def bit_time(bit):
    return CK0_DELAY + bit * UI


def slices(taps):
    """{slice: stream} of the slices measured: the first pre slice, the first main slice and the top post slice."""
    pre, post = taps
    found = {pre: "main"}
    if pre:
        found[0] = "pre"
    if post:
        found[15] = "post"
    return found


def nodes(codes, taps):
    """{label: node} of every data-path node measured."""
    found = {}
    for stream in STREAMS:
        for name in MUX_NODES:
            found[f"{stream}_{name}"] = f"xffe.x{stream}.{name}"
        found[stream] = stream
        found[f"{stream}b"] = f"{stream}b"
    gates = [f"g{leg}{bit}" for leg, code in (("p", codes[0]), ("n", codes[1]))
             for bit in (4, 3, 2, 1, 0) if bit == 4 or code >> bit & 1]
    for index, stream in slices(taps).items():
        tap = f"xdrv.xs{index}.xtap"
        # y, yb and the switch gates are slice nets
        for name in TAP_NODES:
            found[f"s{index}_{name}"] = f"xdrv.xs{index}.{name}" if name in ("y", "yb") else f"{tap}.{name}"
        for side in ("p", "n"):
            for gate in gates:
                found[f"s{index}_{side}_{gate}"] = f"xdrv.xs{index}.{gate[:2]}{side}{gate[2:]}"
    return found


def slot_nodes():
    return {f"s{slot}": f"xffe.xmain.s{slot}" for slot in range(4)} | {f"sb{slot}": f"xffe.xmain.sb{slot}" for slot in range(4)}


def lane_sources(ones):
    """The lanes behind their source resistance and wire, each nibble 75 ps after its ck0 edge.

    A PWL corner is a breakpoint that cuts the solver's step, so each lane is a sum of the same linear
    ramps, clipped in a behavioural source, which sets none."""
    nibbles = max(ones) // 4 + 2
    lines = []
    for index in range(4):
        levels = [int(4 * nibble + index in ones) for nibble in range(nibbles)]
        terms = [f"{'+' if new > old else '-'} min(max((time - {bit_time(4 * nibble) + LANE_DELAY:.4e}) / {LANE_EDGE:.4e}, 0), 1)"
                 for nibble, (old, new) in enumerate(zip([0] + levels, levels)) if new != old]
        lines += [f"blane{index} lane{index}_src 0 v = {{vdd}} * (0 {' '.join(terms)})",
                  f"rlane{index} lane{index}_src lane{index} {LANE_OHM}", f"clane{index} lane{index} 0 {DATA_WIRE}"]
    return "\n".join(lines) + "\n"


def deck(header, netlist, codes, taps, probes, stop):
    bits, _, _ = pattern()
    supplies = "".join(f"vdd_{name} vdd_{name} 0 pwl(0 0 {RAMP:.3e} {{vdd}})\n" for name in ("mux", "clk", "drv", "pre"))
    static = (deckparts.slice_select(*taps) + deckparts.bits("pu", codes[0], 4) + deckparts.bits("pd", codes[1], 4))
    lines = ["* ffemux and driver data path, isolated bits and runs in every slot", header, netlist,
             deckparts.blocks("ffemux", "driver"), supplies, clocks(),
             lane_sources([index for index, bit in enumerate(bits) if bit]),
             deckparts.static_sources(static),
             deckparts.ffemux_instance(), deckparts.driver_instance(),
             "cck0_local ck0_local 0 3f", *deckparts.stream_wires(),
             "rload txp txn 100", "cloadp txp 0 150f", "cloadn txn 0 150f",
             OPTIONS, f".tran 1p {stop:.4e} 0 {MAX_STEP}",
             ".control", "set wr_singlescale", "set wr_vecnames", "run",
             "wrdata datapath.txt " + " ".join(f"v({node})" for node in probes) + " i(vdd_mux) i(vdd_pre)",
             ".endc", ".end"]
    return "\n".join(lines)


def node_delay(times, volts, bits):
    window = (bit_time(MATCH_FIRST), bit_time(len(bits)))
    lag, _ = settling.delay(times, volts, bits, CK0_DELAY, UI, COARSE_LAGS, window)
    fine = np.arange(lag - 5e-12, lag + 5e-12 + FINE_STEP / 2, FINE_STEP)
    return settling.delay(times, volts, bits, CK0_DELAY, UI, fine, window)


def swings(times, waves, vdd):
    """{label: (smallest share, delay)} over the isolated ones and zeros of each node."""
    bits, ones, zeros = pattern()
    found = {}
    for label, volts in waves.items():
        lag, sign = node_delay(times, volts, bits)
        shares = [settling.isolated_swing(times, volts, bit_time(bit) + lag, sign * level, UI, vdd)
                  for bits_of, level in ((ones, 1), (zeros, -1)) for bit in bits_of]
        found[label] = (min(shares), lag)
    return found


def tap_spread(times, y, yb, vdd):
    """(spread, missing) of the y and yb crossings against the sent edges, on y's delay for both."""
    bits, _, _ = pattern()
    lag, sign = node_delay(times, y, bits)
    edges = [(bit_time(bit) + lag, sign * (1 if bits[bit] else -1))
             for bit in range(MATCH_FIRST, len(bits)) if bits[bit] != bits[bit - 1]]
    offsets, missing = settling.crossing_offsets(settling.crossings(times, y, vdd / 2), edges, UI)
    more, gone = settling.crossing_offsets(settling.crossings(times, yb, vdd / 2),
                                           [(when, -direction) for when, direction in edges], UI)
    return settling.spread(offsets + more), missing + gone


def slot_pulses(times, waves, vdd, share=0.5):
    """(widths, overlaps, gaps) of the n-gate pulses and the inverted p-gate pulses of the main mux.

    A pulse is read where its gate passes share of the supply from off: above it on an n gate, below
    the rest of the supply on a p gate."""
    start = bit_time(MATCH_FIRST)
    widths, overlaps, gaps = [], [], []
    for prefix, flip, level in (("s", 1, share * vdd), ("sb", -1, (share - 1) * vdd)):
        trains = [settling.pulses(times, flip * waves[f"{prefix}{slot}"], level, start) for slot in range(4)]
        for slot in range(4):
            widths += [fall - rise for rise, fall in trains[slot]]
            pairs = settling.neighbours(trains[slot], trains[(slot + 1) % 4], CK_PERIOD)
            overlaps += [overlap for overlap, _ in pairs]
            gaps += [gap for _, gap in pairs]
    if not widths:
        raise settling.SettlingError("the main mux shows no slot pulse")
    return widths, overlaps, gaps


def leg_leads(times, columns, codes, taps, vdd, share=0.5):
    """{leg: smallest lead} by which each enabled leg's switch turns off before its opposite turns on.

    A p switch is taken as on once its gate falls below the rest of the supply from share, an n switch
    once its gate rises above share of the supply, over both sides of every measured slice. Pull-down
    crossings are kept from a UI ahead of the window, so that an edge pair split by its start still
    pairs up."""
    start = bit_time(MATCH_FIRST)
    leads = {}
    for bit in (4, 3, 2, 1, 0):
        if bit < 4 and not (codes[0] >> bit & 1 and codes[1] >> bit & 1):
            continue
        margins = []
        for index in slices(taps):
            for side in ("p", "n"):
                pull_up = settling.crossings(times, columns[f"xdrv.xs{index}.gp{side}{bit}"], (1 - share) * vdd)
                pull_down = settling.crossings(times, columns[f"xdrv.xs{index}.gn{side}{bit}"], share * vdd)
                margins += settling.leg_order([edge for edge in pull_up if edge[0] > start],
                                              [edge for edge in pull_down if edge[0] > start - UI], UI)
        leads["base" if bit == 4 else f"leg{bit}"] = min(margins)
    return leads


def measure(header, netlist, folder, codes, taps):
    bits, _, _ = pattern()
    data_nodes = nodes(codes, taps)
    probes = list(data_nodes.values()) + list(slot_nodes().values())
    stop = bit_time(len(bits)) + TAIL
    waveform = Path(folder) / "datapath.txt"
    waveform.unlink(missing_ok=True)
    before = spice.child_cpu_seconds()
    spice.run(deck(header, netlist, codes, taps, probes, stop), folder, "datapath")
    print(f"ngspice_cpu_s = {spice.child_cpu_seconds() - before:.1f}")
    data = read_columns(waveform, len(probes) + 3)
    times = data[:, 0]
    columns = dict(zip(probes + ["i(vdd_mux)", "i(vdd_pre)"], data[:, 1:].T))
    vdd = vdd_of(header)

    found = swings(times, {label: columns[node] for label, node in data_nodes.items()}, vdd)
    for label, (share, _) in found.items():
        print(f"swing_{label} = {share:.3f}")
    name, share = settling.worst({label: share for label, (share, _) in found.items()})
    print(f"worst swing node: {name}")
    print(f"swing_worst = {share:.3f}")

    spreads, missing = [], 0
    for index, stream in slices(taps).items():
        value, gone = tap_spread(times, columns[f"xdrv.xs{index}.y"], columns[f"xdrv.xs{index}.yb"], vdd)
        print(f"tap_spread_s{index}_{stream}_ps = {value * 1e12:.2f}")
        spreads.append(value)
        missing += gone
    # a lost edge leaves no spread to judge, so the row fails on the missing figure
    print(f"tap_missing_crossings = {missing}")
    if missing == 0:
        print(f"tap_spread_ps = {max(spreads) * 1e12:.2f}")

    # the order at half supply, and where the switches start to conduct, where the slow turn-on edges
    # of an isolated bit leave both switches of a leg partly on for a few ps
    for suffix, share in (("", 0.5), ("_on", CONDUCTION)):
        leads = leg_leads(times, columns, codes, taps, vdd, share)
        for leg, lead in leads.items():
            print(f"leg_order{suffix}_{leg}_ps = {lead * 1e12:.2f}")
        name, lead = settling.worst(leads)
        print(f"worst leg order{suffix.replace('_', ' ')}: {name}")
        print(f"leg_order{suffix}_min_ps = {lead * 1e12:.2f}")

    slots = {label: columns[node] for label, node in slot_nodes().items()}
    widths, overlaps, gaps = slot_pulses(times, slots, vdd)
    print(f"slot_width_min_ps = {min(widths) * 1e12:.2f}")
    print(f"slot_width_max_ps = {max(widths) * 1e12:.2f}")
    print(f"slot_overlap_ps = {max(overlaps) * 1e12:.2f}")
    print(f"slot_gap_ps = {max(gaps) * 1e12:.2f}")
    widths, overlaps, gaps = slot_pulses(times, slots, vdd, CONDUCTION)
    print(f"slot_width_on_min_ps = {min(widths) * 1e12:.2f}")
    print(f"slot_width_on_max_ps = {max(widths) * 1e12:.2f}")
    print(f"slot_overlap_on_ps = {max(overlaps) * 1e12:.2f}")
    print(f"slot_gap_on_ps = {max(gaps) * 1e12:.2f}")

    first, last = bit_time(LEAD_BITS) + found["main"][1], bit_time(len(bits) - RUN_BITS) + found["main"][1]
    keep = (times >= first) & (times <= last)
    supply = -(columns["i(vdd_mux)"] + columns["i(vdd_pre)"]) * vdd
    energy = float(np.trapezoid(supply[keep], times[keep]))
    print(f"mux_pre_energy_fj_per_bit = {energy / ((last - first) / UI) * 1e15:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="settling of the ffemux and driver data path for isolated bits")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE")
    parser.add_argument("--out")
    parser.add_argument("--codes", metavar="PU,PD", help="leg codes in place of every leg enabled")
    parser.add_argument("--taps", default=f"{TAPS[0]},{TAPS[1]}", metavar="PRE,POST")
    args = parser.parse_args(argv)
    try:
        changes = spice.parse_changes(args.set)
        entry = spice.corner(args.corner, **changes)
        codes = tuple(int(word) for word in args.codes.split(",")) if args.codes else CODES
        taps = tuple(int(word) for word in args.taps.split(","))
    except (spice.SpiceError, ValueError) as error:
        parser.error(str(error))
    if len(codes) != 2 or not all(0 <= code <= 15 for code in codes):
        parser.error("--codes takes PU,PD, each 0 to 15")
    if len(taps) != 2 or taps[0] < 0 or taps[1] < 0 or sum(taps) > 15:
        parser.error("--taps takes PRE,POST that leave a main slice")
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "datapath" / args.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        header = spice.signoff_header() or spice.header(entry)
        print(f"pu_code = {codes[0]}")
        print(f"pd_code = {codes[1]}")
        measure(header, spice.cell_netlist(), folder, codes, taps)
    except (RuntimeError, ValueError) as error:
        print(f"datapath failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(spice.with_cpu(main()))
