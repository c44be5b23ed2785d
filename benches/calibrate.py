"""Impedance calibration searches on the zcal block at one corner, with every cell on transistors.

This is bench code that stands in for the calibration logic. Every comparison is a short ngspice
transient of blocks/zcal.sp, started from the operating point at the code under test, so the
reference ladder and the replicas are settled when the comparator clock rises.
"""

import math
import re
from pathlib import Path

from . import spice

BLOCK = spice.ROOT / "blocks" / "zcal.sp"
SLICE = spice.ROOT / "blocks" / "slice.sp"
TRIM_BITS = 6
CODE_TOP = 15
WALK_START = 7
REXT = 200.0
WORD_NS = 1.28
WINDOW_WORDS = 256
REPLICA_WORDS = 32
DECISIONS = 15
SETTLE_WORDS = 2
# words simulated after rep_en falls, the last of them compared with the idle operating point
TAIL_WORDS = 2
# share of the window that the idle words may move between the last word's power and the operating point
IDLE_TOLERANCE = 0.02
WINDOW_STEP = "10p"
# the clock repeats its level at these times after each rising edge (ps after the edge ends). Each point
# is a breakpoint, after which ngspice cuts its step, so the step stays short through the comparator's
# regeneration. At ff a 10 ps step into the regeneration stopped on a time step too small at rext.
CLOCK_HOLDS_PS = (5, 10, 15, 20, 25, 35, 45, 65)
# kept in case a decision still stops on a time step
WINDOW_RETRY_STEP = "3p"


class CalibrationError(RuntimeError):
    pass


def majority(compare, votes):
    if votes < 1 or votes % 2 == 0:
        raise ValueError(f"votes must be odd and positive, not {votes}")
    ones = sum(bool(value) for value in compare(votes))
    return ones * 2 > votes


def sar(must_rise, bits=TRIM_BITS):
    """Successive approximation on a decision that asks for a higher code.

    Returns the highest code that still asks to rise (the code below the flip) and the trace of
    (code, decision). A decision that never flips inside the range raises CalibrationError.
    """
    code = 0
    trace = []
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        rise = bool(must_rise(trial))
        trace.append((trial, rise))
        if rise:
            code = trial
    top = (1 << bits) - 1
    if code == top:
        raise CalibrationError(f"decision asks to rise at the top code {top}: railed high, trace {trace}")
    if code == 0:
        rise = bool(must_rise(0))
        trace.append((0, rise))
        if not rise:
            raise CalibrationError(f"decision asks to fall at code 0: railed low, trace {trace}")
    return code, trace


def walk(must_rise, start=WALK_START, top=CODE_TOP):
    """One-step walk from start until the decision flips.

    Returns the dither pair (low, high), where low asks to rise and high asks to fall, and the
    trace. The calibrated code is low, the same code that sar() would return. Walking off either
    end raises CalibrationError.
    """
    code = start
    first = bool(must_rise(code))
    trace = [(code, first)]
    step = 1 if first else -1
    while True:
        following = code + step
        if following < 0 or following > top:
            side = "high" if first else "low"
            raise CalibrationError(f"walk left the codes 0 to {top}: railed {side}, trace {trace}")
        rise = bool(must_rise(following))
        trace.append((following, rise))
        if rise != first:
            return (min(code, following), max(code, following)), trace
        code = following


def bits(code, width):
    return [(code >> bit) & 1 for bit in reversed(range(width))]


def supply(header):
    found = re.search(r"(?im)^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header)
    if not found:
        raise CalibrationError("the corner header sets no .param vdd")
    return float(found[1])


def block_text(header, netlist, sources, control, solver="klu noopiter"):
    # noopiter sends the operating point straight to gmin stepping, as the direct solve spends its
    # iterations and fails on this block. A 1 Gohm shunt on every node lets the operating point converge
    # at ff, where a node between two stacked devices that are both off is left with leakage alone
    block = spice.absolute_includes(f".include {BLOCK}", BLOCK.parent)
    options = "rshunt=1e9" if solver is None else f"{solver} rshunt=1e9"
    return f"* zcal search\n{header}\n{netlist}\n{block}\n{sources}\n.options {options}\n{control}\n"


def sources(vdd, trim, pu, pd, select, rep_en, clock):
    lines = [f"vdrv vdd_drv 0 {vdd}", f"vcal vdd_cal 0 {vdd}", f"rext rext 0 {REXT}"]
    pins = {}
    for name, value, width in (("trim", trim, 6), ("pu", pu, 4), ("pd", pd, 4), ("cal_sel", select, 2)):
        for index, bit in zip(reversed(range(width)), bits(value, width)):
            pins[f"{name}{index}"] = bit
    pins["rep_en"] = rep_en
    for pin, bit in pins.items():
        lines.append(f"v{pin} {pin}_src 0 {bit * vdd}")
        lines.append(f"r{pin} {pin}_src {pin} 200")
    lines.append(f"vclk clk_src 0 {clock}")
    lines.append("rclk clk_src cmp_clk 200")
    lines.append("xzcal pu3 pu2 pu1 pu0 pd3 pd2 pd1 pd0 trim5 trim4 trim3 trim2 trim1 trim0")
    lines.append("+ cmp_clk cal_sel1 cal_sel0 rep_en cmp_out rext vdd_drv vdd_cal 0 zcal")
    lines.append(f"xload cmp_out cmp_load vdd_cal 0 inv")
    return "\n".join(lines)


class Comparator:
    """Comparisons of the block on transistors, one ngspice run for each code under test."""

    def __init__(self, header, netlist, folder):
        self.header = header
        self.netlist = netlist
        self.folder = Path(folder)
        self.vdd = supply(header)
        self.runs = 0

    def compare(self, trim, pu, pd, select, count):
        # clock rises 50 ps after the operating point, at the loop's word/2, q read 400 ps after each rising edge
        period = 2 * WORD_NS
        clock = f"pulse(0 {self.vdd} 50p 15p 15p {period / 2 - 0.015:.4f}n {period:.4f}n)"
        stop = 0.5 + (count - 1) * period
        meas = "\n".join(f"meas tran vote{index} find v(cmp_out) at={0.45 + index * period:.4f}n" for index in range(count))
        control = f".control\ntran 1p {stop}n 0 2p\n{meas}\n.endc"
        text = block_text(self.header, self.netlist, sources(self.vdd, trim, pu, pd, select, 1, clock), control)
        self.runs += 1
        found = spice.measures(spice.run(text, self.folder, f"compare{self.runs}"))
        missing = [index for index in range(count) if f"vote{index}" not in found]
        if missing:
            raise CalibrationError(f"comparison run {self.runs} gave no decision {missing[0]}")
        return [found[f"vote{index}"] > self.vdd / 2 for index in range(count)]


def calibrate(header, netlist, folder, votes=1):
    """Offset trim, then pull-up and pull-down codes, on the block at one corner.

    Each decision is the majority of votes comparisons at word/2. The simulation has no noise, so
    repeated comparisons at one code agree and the default takes one. The 15 votes of the loop can
    be asked for and cost 2.56 ns more transient each.
    """
    comparator = Comparator(header, netlist, folder)
    decisions = {"offset": [], "pull_up": [], "pull_down": []}

    def decide(kind, trim, pu, pd, select):
        q = majority(lambda count: comparator.compare(trim, pu, pd, select, count), votes)
        decisions[kind].append({"trim": trim, "pu": pu, "pd": pd, "q": int(q)})
        return q

    # offset, q = 1 asks for a higher trim
    trim, _ = sar(lambda code: decide("offset", code, WALK_START, WALK_START, 0))

    # pull-up against rext, q = 1 means too strong
    pu_pair, _ = walk(lambda code: not decide("pull_up", trim, code, WALK_START, 1))

    # pull-down under the replica pull-up, q = 1 means too weak
    pu_code = pu_pair[0]
    pd_pair, _ = walk(lambda code: decide("pull_down", trim, pu_code, code, 2))

    return {"cmp_trim": trim, "pu_code": pu_code, "pd_code": pd_pair[0], "pu_dither": pu_pair,
            "pd_dither": pd_pair, "votes": votes, "runs": comparator.runs, "decisions": decisions}


def schedule(vdd, start_ns=0.1, edge_ns=0.015, holds_ps=()):
    """PWL bodies of rep_en, cal_sel1, cal_sel0 and cmp_clk for the busy words of one update window.

    The clock repeats its high level holds_ps after the end of each rising edge."""
    def pwl(changes, holds=()):
        points, level = ["0 0"], 0
        for time_ns, new in changes:
            points += [f"{time_ns:.4f}n {level * vdd}", f"{time_ns + edge_ns:.4f}n {new * vdd}"]
            if new > level:
                points += [f"{time_ns + edge_ns + hold * 1e-3:.4f}n {new * vdd}" for hold in holds]
            level = new
        return "pwl(" + " ".join(points) + ")"

    def word(index):
        return start_ns + index * WORD_NS

    busy = 2 * REPLICA_WORDS
    clock = []
    for half in range(2):
        for decision in range(DECISIONS):
            rise = word(half * REPLICA_WORDS + SETTLE_WORDS + 2 * decision)
            clock += [(rise, 1), (rise + WORD_NS, 0)]
    return {"rep_en": pwl([(word(0), 1), (word(busy), 0)]),
            "cal_sel1": pwl([(word(REPLICA_WORDS), 1), (word(busy), 0)]),
            "cal_sel0": pwl([(word(0), 1), (word(REPLICA_WORDS), 0)]),
            "clk": pwl(clock, holds_ps)}


WINDOW_MEASURES = ("p_idle_w", "e_busy_j", "p_on_w", "e_tail_j", "p_last_w")


def window_control(start=0.1):
    """Control block of the window run: the operating point's power, then the busy and tail words' energies."""
    busy = 2 * REPLICA_WORDS
    end = start + (busy + TAIL_WORDS) * WORD_NS
    last = end - WORD_NS
    return "\n".join([
        ".control",
        "op",
        "let p_idle = -(i(vdrv) + i(vcal)) * v(vdd_cal)",
        "echo p_idle_w = $&p_idle",
        f"tran 1p {end:.4f}n 0 {WINDOW_STEP}",
        "let power = -(i(vdrv) + i(vcal)) * v(vdd_cal)",
        f"meas tran e_busy_j integ power from=0 to={start + busy * WORD_NS:.4f}n",
        f"meas tran p_on_w avg power from={start + (SETTLE_WORDS - 0.5) * WORD_NS:.4f}n to={start + SETTLE_WORDS * WORD_NS - 0.05:.4f}n",
        f"meas tran e_tail_j integ power from={start + busy * WORD_NS:.4f}n to={last:.4f}n",
        f"meas tran p_last_w avg power from={last:.4f}n to={end:.4f}n",
        ".endc",
    ])


def window_pieces(found):
    """Energy of one update window in pJ and its printed pieces, from the window run's measures in W and J.

    The busy and tail words are integrated in the run. The idle words take the operating point's power.
    pdmid floats once the replicas are off and its leakage drifts back to the operating point over the
    idle words, so the last simulated word must lie within IDLE_TOLERANCE of the window from it.
    """
    values = {}
    for name in WINDOW_MEASURES:
        value = found.get(name)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CalibrationError(f"the window run printed no usable {name}: {value!r}")
        # the block draws from both supplies, so a power or energy at or below zero is a sign slip
        if value <= 0:
            raise CalibrationError(f"the window run printed {name} = {value:.4g}, not a positive figure")
        values[name] = value

    busy = 2 * REPLICA_WORDS
    idle_ns = (WINDOW_WORDS - busy - TAIL_WORDS + 1) * WORD_NS
    idle = values["p_idle_w"] * idle_ns * 1e-9
    energy = values["e_busy_j"] + values["e_tail_j"] + idle
    spread = abs(values["p_last_w"] - values["p_idle_w"]) * idle_ns * 1e-9
    if spread > IDLE_TOLERANCE * energy:
        raise CalibrationError(f"idle power is not flat: {values['p_last_w'] * 1e6:.2f} uW in the last word against "
                               f"{values['p_idle_w'] * 1e6:.2f} uW at the operating point, {spread * 1e12:.2f} pJ over the idle words")
    pieces = {
        "window_busy_pj": values["e_busy_j"] * 1e12,
        "window_tail_pj": values["e_tail_j"] * 1e12,
        "window_idle_pj": idle * 1e12,
        "window_replicas_on_uw": values["p_on_w"] * 1e6,
        "window_idle_uw": values["p_idle_w"] * 1e6,
        "window_last_word_uw": values["p_last_w"] * 1e6,
        "window_idle_spread_pj": spread * 1e12,
    }
    return energy * 1e12, pieces


def window_energy(header, netlist, folder, trim, pu_code, pd_code):
    """Energy in pJ of one update window of 256 word clocks of the zcal block on transistors.

    The busy words (replicas on, 15 pull-up and 15 pull-down decisions at word/2) are a transient
    with the logic's schedule and the calibrated trim and codes. The idle words take the power of
    the operating point with the replicas off and the clock low. The reference ladder and refdiv
    are part of every piece's supply current and are counted once, for the time of that piece.
    """
    vdd = supply(header)
    waves = schedule(vdd, holds_ps=CLOCK_HOLDS_PS)
    lines = sources(vdd, trim, pu_code, pd_code, 0, 0, "0").split("\n")
    for pin in ("rep_en", "cal_sel1", "cal_sel0"):
        lines = [f"v{pin} {pin}_src 0 {waves[pin]}" if line.startswith(f"v{pin} ") else line for line in lines]
    lines = [f"vclk clk_src 0 {waves['clk']}" if line.startswith("vclk ") else line for line in lines]
    # the default solver, because klu stopped on a time step too small at a clock edge with a 10 ps step
    text = block_text(header, netlist, "\n".join(lines), window_control(), solver=None)
    finer = text.replace(f" 0 {WINDOW_STEP}\n", f" 0 {WINDOW_RETRY_STEP}\n")
    log = spice.run_retried([(text, "window"), (finer, "window_fine")], folder)
    energy, pieces = window_pieces(spice.measures(log))
    for name, value in pieces.items():
        print(f"{name} = {value:.4g}")
    return energy


def zout(header, netlist, folder, pu_code, pd_code):
    """Replica 1 pull-up and four driver slices' pull-up legs at the same code, each against 200 ohm."""
    vdd = supply(header)
    slices = "\n".join(
        f"xslice{index} one zero zero one zero one zero zero pu3 pu2 pu1 pu0 "
        f"pd3 pd2 pd1 pd0 txp txn{index} vdd_drv vdd_cal 0 slice\nrtxn{index} txn{index} 0 {REXT}"
        for index in range(4))
    extra = "\n".join([f"vone one 0 {vdd}", "vzero zero 0 0", slices, f"rtxp txp 0 {REXT}",
                       spice.absolute_includes(f".include {SLICE}", SLICE.parent)])
    control = "\n".join([
        ".control",
        "op",
        f"let r_replica = (v(vdd_drv) - v(rext)) / (v(rext) / {REXT})",
        f"let r_slices = (v(vdd_drv) - v(txp)) / (v(txp) / {REXT})",
        "echo r_replica_ohm = $&r_replica",
        "echo r_slices_ohm = $&r_slices",
        ".endc",
    ])
    text = block_text(header, netlist, sources(vdd, 32, pu_code, pd_code, 1, 1, "0") + "\n" + extra, control)
    found = spice.measures(spice.run(text, folder, "zout"))
    replica = found["r_replica_ohm"]
    driver = found["r_slices_ohm"]
    return {"replica_ohm": replica, "slices_ohm": driver, "ratio": replica / driver}
