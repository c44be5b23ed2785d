"""Impedance calibration searches on the zcal block at one corner, with every cell on transistors.

This is bench code that stands in for the calibration logic. Every comparison is a short ngspice
transient of blocks/zcal.sp, started from the operating point at the code under test, so the
reference ladder and the replicas are settled when the comparator clock rises.
"""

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
    return float(found[1]) if found else 0.7


def block_text(header, netlist, sources, control):
    # a 1 Gohm shunt on every node lets the operating point converge at ff, where a node between
    # two stacked devices that are both off is left with leakage alone
    block = spice.absolute_includes(f".include {BLOCK}", BLOCK.parent)
    return f"* zcal search\n{header}\n{netlist}\n{block}\n{sources}\n.options klu rshunt=1e9\n{control}\n"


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
        # clock rises 50 ps after the operating point, 1 GHz, q read 400 ps after each rising edge
        clock = f"pulse(0 {self.vdd} 50p 15p 15p 485p 1n)"
        stop = 0.5 + (count - 1)
        meas = "\n".join(f"meas tran vote{index} find v(cmp_out) at={0.45 + index}n" for index in range(count))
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

    Each decision is the majority of votes comparisons at 1 GHz. The simulation has no noise, so
    repeated comparisons at one code agree and the default takes one. The 15 votes of the loop can
    be asked for and cost one more nanosecond of transient each.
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


def window_energy(header, netlist, folder, pu_code=WALK_START, pd_code=WALK_START):
    """Energy in pJ of one update window of 256 word clocks, summed from pieces on transistors.

    The replica power comes from the operating point with the replicas on, the energy of one
    decision from a transient of one 1 GHz comparator cycle less the static part, and the idle
    power from the operating point with the replicas off. The window holds the replicas on for 32
    words, 15 pull-up and 15 pull-down decisions, and the idle power for the rest.
    """
    vdd = supply(header)
    clock = f"pulse(0 {vdd} 50p 15p 15p 485p 1n)"
    control = "\n".join([
        ".control",
        "op",
        "let p_on = -(i(vdrv) + i(vcal)) * v(vdd_cal)",
        "echo p_on_w = $&p_on",
        "tran 1p 1.05n 0 2p",
        "let power = -(i(vdrv) + i(vcal)) * v(vdd_cal)",
        "meas tran e_cycle_j integ power from=0.05n to=1.05n",
        "alter vrep_en dc = 0",
        "op",
        "let p_idle = -(i(vdrv) + i(vcal)) * v(vdd_cal)",
        "echo p_idle_w = $&p_idle",
        ".endc",
    ])
    text = block_text(header, netlist, sources(vdd, 32, pu_code, pd_code, 1, 1, clock), control)
    found = spice.measures(spice.run(text, folder, "window"))
    on_time = REPLICA_WORDS * WORD_NS * 1e-9
    idle_time = (WINDOW_WORDS - REPLICA_WORDS) * WORD_NS * 1e-9
    decision = found["e_cycle_j"] - found["p_on_w"] * 1e-9
    energy = found["p_on_w"] * on_time + 2 * DECISIONS * decision + found["p_idle_w"] * idle_time
    return energy * 1e12


def zout(header, netlist, folder, pu_code, pd_code):
    """Replica 1 pull-up and four driver slices' pull-up legs at the same code, each against 200 ohm."""
    vdd = supply(header)
    slices = "\n".join(
        f"xslice{index} one zero zero zero zero pu3 pu2 pu1 pu0 "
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
