import argparse
import os
import sys
from pathlib import Path

import numpy as np

from model import measure

from . import deckparts, spice
from .clocking import CK_PERIOD, DATA_EDGE, DATA_OHM, DATA_WIRE, WORD_BITS

# figures of the flow run on 6efa953 (python3 flow/flow.py), routed and extracted, 5% derate
# latest ser_d at the slow Liberty corner (ser_d_latest_ps 279.049, ser_d[7]), rounded up
SER_D_LATEST = 279.1e-12
# earliest ser_d at the fast Liberty corner (ser_d_earliest_ps 107.013, ser_d[8]), rounded down
SER_D_EARLIEST = 107.0e-12
# clk_ser's routed wire and the root buffer's pin at the slow Liberty corner (clk_ser_wire_ff 2.304
# and clk_ser_pin_ff 2.176)
CLK_SER_LOAD = "4.48f"

LAUNCH = {"tt": SER_D_LATEST, "ss": SER_D_LATEST, "ff": SER_D_EARLIEST}

WORD_PERIOD = 4 * CK_PERIOD
WORD = 0xB52B
# ck0 source edges every 160 ps from 160 ps, the second sees rst_n, and clk_ser starts nine edges later
RESET_RELEASE = 250e-12
START_EDGE = 11
# lane k holds bit 4q+k of word w from ck0 edge 3+4w+q after the one that starts clk_ser
LANE_LATENCY = 3
# clk_ser's buffering after its ck0 edge, about 80 ps at tt and 100 ps at ss
CLK_SER_AFTER_CK0 = (20e-12, 160e-12)
LAUNCH_WORDS = 4
# The late edge is the last launch after a clk_ser edge whose word the 16:8 latches take whole, and
# the early edge the first launch ahead of the next edge that leaves them holding the word before,
# whole. Both are the same latches closing near one ck_cap fall, so each search word gives both: all
# bits new for the late edge, all bits old for the early one, at the same transition. The coarse run
# spans these launches, whose first must capture the new word and last the old one, and the fine run
# fills the interval around each edge.
SPAN = (240e-12, 340e-12)
COARSE_PROBES = 6
FINE_PROBES = 7
# 5 ps moved the clk_ser and ser_d crossings by 0.7 ps at most against 2 ps, in two thirds of the time,
# and 2 ps is kept for the corners where 5 ps stops with a timestep error
MAX_STEPS = ("5p", "2p")
# the phases are limited sines as in the lane bench, a 10 to 90% edge of about 12 ps
CLOCK_LIMIT = 4.66
CLOCK_EDGE = 15e-12


class HandoffError(RuntimeError):
    pass


def launch_delay(corner_name):
    """ser_d launch after the clk_ser port's rising edge that the benches apply at a corner, in seconds."""
    if corner_name not in LAUNCH:
        raise ValueError(f"no ser_d launch for corner {corner_name!r}; the corners are {', '.join(LAUNCH)}")
    return LAUNCH[corner_name]


def words(count):
    """Bits d0 to d15 of each word, the word and its complement alternating."""
    first = [(WORD >> bit) & 1 for bit in range(WORD_BITS)]
    return [[bit ^ (index & 1) for bit in first] for index in range(count)]


def first_clk_ser_ck0():
    return START_EDGE * CK_PERIOD


# measurement

def clk_ser_edges(times, clock, level, count, expected):
    """The first count rising edges of clk_ser, checked against the ck0 edge that starts it.

    clk_ser may follow the supply ramp, so edges before the cycle ahead of its start are left out."""
    edges = measure.crossings(times, clock, level, True)
    edges = edges[edges > expected - CK_PERIOD]
    if edges.size < count:
        raise HandoffError(f"clk_ser rose {edges.size} times, fewer than the {count} words")
    low, high = CLK_SER_AFTER_CK0
    if not low <= edges[0] - expected <= high:
        raise HandoffError(f"clk_ser started {(edges[0] - expected) * 1e12:.1f} ps after its ck0 edge, "
                           f"outside {low * 1e12:.0f} to {high * 1e12:.0f} ps")
    steps = np.diff(edges[:count])
    if steps.size and np.max(np.abs(steps - WORD_PERIOD)) > 5e-12:
        raise HandoffError("clk_ser does not rise once a word")
    return edges[:count]


def arrivals(times, data, level, edges):
    """Each bit's crossing of each word after its clk_ser edge: an array of words by bits.

    Every bit toggles once a word, so crossing k of a bit belongs to word k."""
    found = np.empty((len(edges), len(data)))
    for bit, volts in enumerate(data):
        both = np.sort(np.concatenate([measure.crossings(times, volts, level, True), measure.crossings(times, volts, level, False)]))
        if both.size != len(edges):
            raise HandoffError(f"d{bit} crossed mid-supply {both.size} times for {len(edges)} words")
        found[:, bit] = both - edges
    return found


def sample_times(times, clock, level, start, count):
    """Capture edges of the ck270 load latches: the first rising edge of the buffered ck270 after each ck0 edge."""
    edges = measure.crossings(times, clock, level, True)
    chosen = []
    for interval in range(count):
        after = start + (LANE_LATENCY + interval) * CK_PERIOD
        later = edges[(edges > after) & (edges < after + CK_PERIOD)]
        if later.size != 1:
            raise HandoffError(f"ck270 rose {later.size} times in the ck0 cycle from {after * 1e12:.0f} ps")
        chosen.append(later[0])
    return np.array(chosen)


def word_errors(times, banks, level, samples, sent):
    """Wrong bits of each word in the load latches, read 40 ps after each ck270 edge that captures them."""
    errors = [0] * (len(samples) // 4)
    for interval, moment in enumerate(samples):
        word, quarter = divmod(interval, 4)
        for lane, volts in enumerate(banks):
            seen = int(np.interp(moment + 40e-12, times, volts) > level)
            errors[word] += seen != sent[word][4 * quarter + lane]
    return errors


def window_edge(probes):
    """(last captured, first lost) of probes [(arrival, captured)] ordered from inside the window outwards."""
    if not probes or not probes[0][1]:
        raise HandoffError("the innermost launch of a search is not captured")
    lost = [index for index, (_, captured) in enumerate(probes) if not captured]
    if not lost:
        raise HandoffError("the outermost launch of a search is still captured")
    return probes[lost[0] - 1][0], probes[lost[0]][0]


def window_brackets(probes):
    """{side: (last captured, first lost)} as indexes into probes [(late arrival, early arrival, wrong bits)].

    A probe is captured on the late side when no bit is wrong, and on the early side when every bit
    still holds the word before."""
    late = sorted(range(len(probes)), key=lambda index: probes[index][0])
    early = sorted(range(len(probes)), key=lambda index: probes[index][1], reverse=True)
    return {"late": window_edge([(index, probes[index][2] == 0) for index in late]),
            "early": window_edge([(index, probes[index][2] == WORD_BITS) for index in early])}


# decks

def clocks():
    """ck0, ck90 and ck270 at 6.25 GHz behind 100 ohm, ck0 rising through mid-supply every 160 ps from 160 ps.

    Pulse sources set a breakpoint at each corner of every edge, and the solver's step restarts small
    after each one, so the phases are limited sines that set none. Each is held at zero until its
    trough ahead of the first rising edge."""
    lines = []
    for name, phase in (("ck0", 0), ("ck90", 0.25), ("ck270", 0.75)):
        rising = (phase * CK_PERIOD - CLOCK_EDGE / 2) % CK_PERIOD + CLOCK_EDGE / 2
        trough = rising - CK_PERIOD / 4
        lines += [f"b{name} s{name} vss v = time < {trough:.4e} ? 0 : {{vdd}} / 2 * (1 + tanh({CLOCK_LIMIT} * "
                  f"sin({2 * np.pi / CK_PERIOD:.6e} * (time - {rising:.4e}))))",
                  f"r{name} s{name} {name} 100"]
    return lines


def deck(header, netlist, sent, launches, checked, step):
    """ser16to4 with the words' bits launched at the given source times, the lanes into the ck270 latches."""
    stop = first_clk_ser_ck0() + (LANE_LATENCY + 4 * checked + 1) * CK_PERIOD
    lines = ["* ser16to4 capture of ser_d launched after clk_ser", header, netlist, deckparts.blocks("ser16to4"),
             "vser vdd_ser 0 pwl(0 0 100p {vdd})", "vclk vdd_clk 0 pwl(0 0 100p {vdd})",
             "vload vdd_load 0 pwl(0 0 100p {vdd})", "vgnd vss 0 0"]

    lines += clocks()
    lines += ["xcb0 ck0 ck0_local vdd_clk vss clkbuf", "xcb90 ck90 c90 vdd_clk vss clkbuf",
              "xcb270 ck270 c270 vdd_clk vss clkbuf",
              f"vrst srst vss pwl(0 0 {RESET_RELEASE - 10e-12:.4e} 0 {RESET_RELEASE + 10e-12:.4e} {{vdd}})",
              "rrst srst rst_n 500"]

    # every bit starts at the complement of the first word, so it toggles into each word
    for bit in range(WORD_BITS):
        steps = [(0, 1 - sent[0][bit])] + [(time, word[bit]) for time, word in zip(launches, sent)]
        lines += [f"vd{bit} sd{bit} vss {deckparts.pwl(steps, DATA_EDGE)}",
                  f"rd{bit} sd{bit} d{bit} {DATA_OHM}", f"cd{bit} d{bit} vss {DATA_WIRE}"]

    ports = " ".join(f"d{bit}" for bit in range(WORD_BITS - 1, -1, -1))
    lines += [f"xdut {ports} ck0_local rst_n clk_ser lane3 lane2 lane1 lane0 vdd_ser vss ser16to4",
              f"cser clk_ser vss {CLK_SER_LOAD}"]
    lines += [f"xload{lane} lane{lane} c90 c270 bank{lane} vdd_load vss latch" for lane in range(4)]
    probes = " ".join(["v(clk_ser)", "v(c270)", *(f"v(bank{lane})" for lane in range(4)),
                       *(f"v(d{bit})" for bit in range(WORD_BITS))])
    lines += [f".tran 1p {stop:.4e} 0 {step}", ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata handoff.txt {probes}", ".endc", ".end"]
    return "\n".join(lines)


def read_waves(path):
    path = Path(path)
    if not path.is_file():
        raise HandoffError(f"the run wrote no {path}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    columns = 1 + 2 + 4 + WORD_BITS
    if data.shape[1] != columns or data.shape[0] < 100:
        raise HandoffError(f"{path} holds {data.shape[1]} columns of {data.shape[0]} points, not {columns}")
    keep = np.concatenate(([True], np.diff(data[:, 0]) > 0))
    return data[keep]


class Bench:
    def __init__(self, header, netlist, folder, vdd):
        self.header, self.netlist, self.folder, self.level = header, netlist, Path(folder), vdd / 2
        self.runs = 0
        # clk_ser's edges and the source-to-pin delay of ser_d, from the longest run so far
        self.edges = first_clk_ser_ck0() + 0.5 * sum(CLK_SER_AFTER_CK0) + WORD_PERIOD * np.arange(1)
        self.delay = 0.5 * DATA_EDGE

    def clock(self, count):
        """clk_ser's first count edges as the runs so far found them, a word apart beyond the last one."""
        extra = np.arange(1, max(count - len(self.edges), 0) + 1)
        return np.concatenate([self.edges, self.edges[-1] + WORD_PERIOD * extra])[:count]

    def simulate(self, name, launches):
        """Wrong bits of each word, its earliest and latest ser_d arrival after its clk_ser edge, and the
        clk_ser period that follows the edge."""
        sent = words(len(launches))
        first = first_clk_ser_ck0()
        edges, delay = self.clock(len(launches)), self.delay
        sources = edges + np.array(launches) - delay
        folder = self.folder / name
        attempts = [(deck(self.header, self.netlist, sent, sources, len(launches), step), "handoff") for step in MAX_STEPS]
        spice.run_retried(attempts, folder)

        data = read_waves(folder / "handoff.txt")
        times = data[:, 0]
        found_edges = clk_ser_edges(times, data[:, 1], self.level, len(launches) + 1, first)
        edges = found_edges[:-1]
        found = arrivals(times, data[:, 7:].T, self.level, edges)
        samples = sample_times(times, data[:, 2], self.level, first, 4 * len(launches))
        errors = word_errors(times, data[:, 3:7].T, self.level, samples, sent)
        self.runs += 1
        if len(found_edges) >= len(self.edges):
            self.edges = found_edges
        pins = found + edges[:, None] - (sources + 0.5 * DATA_EDGE)[:, None]
        self.delay = float(np.mean(pins)) + 0.5 * DATA_EDGE
        return errors, found.min(axis=1), found.max(axis=1), np.diff(found_edges)

    def search(self, extra=()):
        """Both edges of the window: {side: (last captured, first lost) ser_d arrival}, after the clk_ser
        edge on the late side and ahead of the next one on the early side.

        extra launches words ahead of the fine run's probes and gives back their errors and arrivals."""
        grid, probes, kept = list(np.linspace(*SPAN, COARSE_PROBES)), [], None
        for round in ("coarse", "fine"):
            lead = list(extra) if round == "fine" else []
            errors, earliest, latest, periods = self.simulate(round, lead + grid)
            if lead:
                kept = errors[:len(lead)], earliest[:len(lead)], latest[:len(lead)]
            for index in range(len(lead), len(lead) + len(grid)):
                probes.append((latest[index], earliest[index] - periods[index], errors[index]))
                wrong = errors[index]
                outcome = "new word" if wrong == 0 else "old word" if wrong == WORD_BITS else f"{WORD_BITS - wrong} bits new"
                print(f"handoff: {round}, ser_d {latest[index] * 1e12:.1f} ps after clk_ser "
                      f"({probes[-1][1] * 1e12:.1f} ps ahead of the next), {outcome}", file=sys.stderr)
            brackets = window_brackets(probes)

            # the two edges often share one interval, which is then filled once
            intervals = {tuple(sorted(pair)) for pair in brackets.values()}
            grid = sorted(launch for first, last in intervals for launch in
                          np.linspace(probes[first][0], probes[last][0], FINE_PROBES + 2)[1:-1])
        return {"late": tuple(probes[index][0] for index in brackets["late"]),
                "early": tuple(probes[index][1] for index in brackets["early"])}, kept


def run(corner_name, changes, folder, launch=None):
    applied = launch_delay(corner_name) if launch is None else launch
    entry = spice.corner(corner_name, **changes)
    header = spice.signoff_header() or spice.header(entry)
    bench = Bench(header, spice.cell_netlist(), folder, entry["vdd"])

    edges, (errors, earliest, latest) = bench.search([applied] * LAUNCH_WORDS)
    late, early = edges["late"], edges["early"]

    print(f"capture_latest_ps = {late[0] * 1e12:.1f}")
    print(f"capture_late_lost_ps = {late[1] * 1e12:.1f}")
    print(f"capture_earliest_ps = {early[0] * 1e12:.1f}")
    print(f"capture_early_lost_ps = {early[1] * 1e12:.1f}")
    print(f"launch_applied_ps = {applied * 1e12:.1f}")
    print(f"launch_latest_ps = {max(latest) * 1e12:.1f}")
    print(f"launch_earliest_ps = {min(earliest) * 1e12:.1f}")
    print(f"launch_errors = {sum(errors)}")
    print(f"launch_bits = {LAUNCH_WORDS * WORD_BITS}")
    print(f"handoff_runs = {bench.runs}")
    return sum(errors)


def main(argv=None):
    parser = argparse.ArgumentParser(description="ser16to4 capture window of ser_d after the clk_ser port's edge")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE")
    parser.add_argument("--launch-ps", type=float, help="ser_d launch after clk_ser for the error count "
                        "(default: the flow's arrival for the corner)")
    parser.add_argument("--out")
    args = parser.parse_args(argv)
    try:
        changes = spice.parse_changes(args.set)
    except spice.SpiceError as error:
        parser.error(str(error))
    folder = args.out or os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "handoff" / args.corner
    try:
        launch = None if args.launch_ps is None else args.launch_ps * 1e-12
        run(args.corner, changes, folder, launch)
    except (spice.SpiceError, HandoffError, ValueError, OSError) as error:
        print(f"handoff failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(spice.with_cpu(main()))
