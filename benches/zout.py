"""Output impedance of every driver leg after calibration on the transistor zcal block, over mismatch seeds."""

import argparse
import math
import os
import re
import statistics
import sys
from pathlib import Path

from . import calibrate, deckparts, offsets, plant, spice

SEEDS = (101, 102, 103, 104, 105, 106, 107, 108, 109, 110, 111, 112, 113, 114, 115, 116)
# a plain draw of these dies pools to 0.998 of the stated sigma, so 10.1 mV keeps the pooled sample above 10 mV
VTH_SIGMA_V = 0.0101
# the comparator's input pair, and the replica slices, whose offsets are printed on their own
PAIR = ("xzcal.xcmp.ninp", "xzcal.xcmp.ninn")
REPLICAS = ("xzcal.xrep",)
# the pair decks set each input device this many sigma from zero, in opposite senses
PAIR_SIGMAS = 3
PAIR_SENSES = ((1, "pos"), (-1, "neg"))
TEMP_ENDS = (0.0, 100.0)
CODE_TOP = 15
TRIM_TOP = 63
# one trim step of the reference ladder, as a share of the supply
TRIM_STEP_SHARE = 1 / 280
TARGET_OHM = 50.0
LOAD_OHM = 100.0
STEP_A = 100e-6
SLICES = 16
# the first decision and the first driver run of a seed read back every device and the others every 64th
# and the last, because a read-back costs about 0.2 ms in a deck of 2,464 devices and every run of a seed
# sets the same values
READBACK_STRIDE = 64
OPTIONS = ".options klu rshunt=1e10"
# the zcal block and the slice reach their operating points fastest by source stepping alone; under klu
# the stepping blew up on a few seeds, and the sparse solver costs about the same on these small circuits
STEPPING_OPTIONS = ".options rshunt=1e10 noopiter gminsteps=0"
# a run that still fails is repeated once with klu and ngspice's whole homotopy
FALLBACK_OPTIONS = ".options klu rshunt=1e10"
# a decision deck starts from node sets near its own operating point, so it tries Newton's method first
NODESET_OPTIONS = ".options rshunt=1e10 gminsteps=0"
# nodes that follow the trim, taken from the trim path at the seed's trim rather than from the block at 32
LADDER_PATHS = ("xtrim.", "xref.")
LADDER_NETS = ("ref", "trimref")
# clock rises 10 ps after the operating point and the decision is read 200 ps after the edge; a decision
# a trim step from the threshold has settled by then at ss 100 C and ff 0 C, which SETTLED_SHARE checks;
# the run stops 5 ps after the read
CLOCK = "pulse(0 {vdd} 10p 15p 15p 485p 1n)"
# a 10 ps limit stopped on a time step too small at the clock edge at ff 0 C; 5 ps gave every decision
# and DC level of a seed at ss 100 C as 3 ps did, in three quarters of the time
DECISION = "tran 1p 0.215n 0 5p"
READ_NS = 0.21
# a decision counts only when cmp_out sits this close to a rail
SETTLED_SHARE = 0.2
# a draw farther out than this is taken for a unit or parameter error
DRAW_LIMIT = 6
# the threshold search on rext spans the trim's whole range and a little more, so that a trim at a rail
# still shows its threshold, in steps of 0.09 mV
LEVEL_SPAN_V = 0.09
LEVEL_STEPS = 11
LEGS = ("pu_txp", "pd_txp", "pu_txn", "pd_txn")
# the zcal instances that the offset trim goes through, and the cells that they use
TRIM_PATH = ("xinvsel0", "xinvsel1", "xref", "xtrim", "xsel0a", "xsel0b", "xsel1a", "xsel1b", "xcmp", "xpad")
TRIM_CELLS = ("inv", "refdiv", "trimdac", "tgate", "strongarm", "pad")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ZoutError(RuntimeError):
    pass


# deck pieces
def mismatch_header(header, seed, sigma_v=VTH_SIGMA_V):
    """The corner header with its own seed and sigma.

    ngspice keeps the first seed option that it reads, so the header's seed is replaced rather than
    followed by another. globals.sp is written in place with the sigma, so that vthsigma is defined once.
    """
    text, count = re.subn(r"(?im)^(\.options?\b[^\n]*?\bseed\s*=\s*)\S+", rf"\g<1>{seed}", header)
    if count == 0:
        text += f".option seed={seed}\n"

    def inline(match):
        path = Path(match[1].strip("\"'"))
        if not path.is_file():
            raise ZoutError(f"the header includes {path}, which is not there")
        return re.sub(r"(?im)^\.param\s+vthsigma\s*=\s*\S+", f".param vthsigma={sigma_v}", path.read_text())

    text = re.sub(r"(?im)^\.include\s+(\S*globals\.sp\S*)\s*$", inline, text)
    if not re.search(rf"(?im)^\.param\s+vthsigma\s*=\s*{re.escape(str(sigma_v))}\s*$", text):
        raise ZoutError("the header defines no vthsigma to set")
    return text


def other_end(temp):
    """The temperature end away from the bench's, where the comparator was trimmed."""
    return TEMP_ENDS[1] if temp <= sum(TEMP_ENDS) / 2 else TEMP_ENDS[0]


def set_bus(prefix, width, variable, vdd):
    lines = [f"let rest = ${variable}"]
    for bit in reversed(range(width)):
        weight = 1 << bit
        lines += [f"if rest > {weight - 0.5}", f"alter v{prefix}{bit} dc = {vdd}", f"let rest = rest - {weight}",
                  "else", f"alter v{prefix}{bit} dc = 0", "end"]
    return lines


def decide(label, variable, rise_when_high, vdd):
    """One decision from a DC start; sets $rise and echoes the code, the rise flag and cmp_out."""
    high, low = (1, 0) if rise_when_high else (0, 1)
    return [DECISION, f"meas tran q find v(cmp_out) at={READ_NS}n",
            f"if q > {vdd / 2}", f"set rise = {high}", "else", f"set rise = {low}", "end",
            f"echo {label} = ${variable} $rise $&q", "destroy all"]


def trim_search(vdd):
    # successive approximation on cmp_trim with both inputs on VS/2, q = 1 asks for a higher trim
    lines = ["alter vcal_sel1 dc = 0", "alter vcal_sel0 dc = 0", "set trim = 0"]
    for bit in reversed(range(6)):
        lines += [f"let trial = $trim + {1 << bit}", "set trial = $&trial", f"alter vtrim{bit} dc = {vdd}"]
        lines += decide("trim_step", "trial", True, vdd)
        lines += ["if $rise = 1", "set trim = $trial", "else", f"alter vtrim{bit} dc = 0", "end"]
    lines += ["if $trim = 0"] + decide("trim_step", "trim", True, vdd)
    lines += ["if $rise = 0", "echo trim_rail = 0", "quit", "end", "end"]
    lines += [f"if $trim = {TRIM_TOP}", f"echo trim_rail = {TRIM_TOP}", "quit", "end"]
    return lines


def predict(label, bus, node, rise_below, vdd, state=None):
    """Bisection on DC points for the first code that asks to fall; $start is the code below it, inside the walk's range.

    The trimmed comparator flips about half a trim step below VS/2, because the trim keeps the highest
    code that still asks to rise, so the prediction compares the node with that level. A state such as
    "$code 7 1" prints every node after each DC point under the marker state_at.
    """
    level = f"v(xzcal.ref) - {vdd * TRIM_STEP_SHARE / 2}"
    lines = ["set lower = 0", f"set upper = {CODE_TOP + 1}", "repeat 5", "if $lower < $upper",
             "let middle = floor(($lower + $upper) / 2)", "set code = $&middle"]
    lines += set_bus(bus, 4, "code", vdd)
    lines += ["op", f"echo {label} = $code $&v({node}) $&v(xzcal.ref) $&v(xzcal.trimref)"]
    lines += [] if state is None else [f"echo state_at = {state}", "print all", "echo end of state"]
    lines += [f"if v({node}) {'<' if rise_below else '>'} {level}", "let lower = $code + 1", "set lower = $&lower",
              "else", "set upper = $code", "end", "destroy all", "end", "end"]
    lines += ["let start = $lower - 1", "if start < 0", "let start = 0", "end",
              f"if start > {CODE_TOP - 1}", f"let start = {CODE_TOP - 1}", "end", "set start = $&start"]
    return lines


def walk_search(label, bus, rise_when_high, vdd):
    """One-step walk from $start until the decision flips; sets $low and $high, or quits at a rail."""
    lines = ["set code = $start", f"echo {label}_start = $start"] + set_bus(bus, 4, "code", vdd)
    lines += decide(f"{label}_step", "code", rise_when_high, vdd)
    lines += ["set first = $rise", "if $first = 1", "set step = 1", "else", "set step = -1", "end",
              "set railed = 1", f"repeat {CODE_TOP}", "let next = $code + $step",
              f"if next < 0 or next > {CODE_TOP}", "break", "end", "set code = $&next"]
    lines += set_bus(bus, 4, "code", vdd) + decide(f"{label}_step", "code", rise_when_high, vdd)
    lines += ["if $rise <> $first", "set railed = 0", "break", "end", "end",
              f"if $railed = 1", f"echo {label}_rail = $code", "quit", "end",
              "if $step = 1", "let low = $code - 1", "else", "let low = $code", "end",
              "let high = low + 1", "set low = $&low", "set high = $&high"]
    return lines


def zcal_control(vdd, temp, trim_temp, die):
    lines = offsets.alters(die) + read_back_lines("draw", die) + [f"option temp={trim_temp}"] + trim_search(vdd)

    # pull-up against rext, cmp_out 1 means too strong
    lines += [f"option temp={temp}", "alter vcal_sel1 dc = 0", f"alter vcal_sel0 dc = {vdd}"]
    lines += predict("pu_dc", "pu", "rext", True, vdd) + walk_search("pu", "pu", False, vdd)
    lines += ["set pu_low = $low", "set pu_high = $high"]

    # pull-down under the replica pull-up at each code of its pair, cmp_out 1 means too weak
    lines += [f"alter vcal_sel1 dc = {vdd}", "alter vcal_sel0 dc = 0"]
    for index, pu in enumerate(("pu_low", "pu_high")):
        lines += [f"set pucode = ${pu}"] + set_bus("pu", 4, "pucode", vdd)
        lines += predict(f"pd{index}_dc", "pd", "xzcal.pdmid", False, vdd) + walk_search(f"pd{index}", "pd", True, vdd)
    return ".control\n" + "\n".join(lines) + "\n.endc"


def zcal_deck(header, netlist, vdd, temp, trim_temp, die):
    """The zcal session of one seed on the offsets of die, which holds every transistor of the session.

    The session searches the trim and predicts its walk starts on its own block.
    """
    sources = calibrate.sources(vdd, 0, calibrate.WALK_START, calibrate.WALK_START, 0, 1, CLOCK.format(vdd=vdd))
    block = spice.absolute_includes(f".include {calibrate.BLOCK}", calibrate.BLOCK.parent)
    control = zcal_control(vdd, temp, trim_temp, die)
    return f"* zout calibration\n{header}\n{netlist}\n{block}\n{sources}\n{STEPPING_OPTIONS}\n{control}\n"


def nominal_deck(header, netlist, vdd, temp):
    """Walk starts predicted on the zcal block without mismatch at trim 32, the pull-downs at the pull-up start and one above."""
    lines = [f"option temp={temp}", "alter vcal_sel1 dc = 0", f"alter vcal_sel0 dc = {vdd}"]
    lines += predict("pu_dc", "pu", "rext", True, vdd, f"$code {calibrate.WALK_START} 1")
    lines += ["echo pu_guess = $start", "set pu_low = $start",
                                                          "let above = $start + 1", "set pu_high = $&above"]
    lines += [f"alter vcal_sel1 dc = {vdd}", "alter vcal_sel0 dc = 0"]
    for index, pu in enumerate(("pu_low", "pu_high")):
        lines += [f"set pucode = ${pu}"] + set_bus("pu", 4, "pucode", vdd)
        lines += predict(f"pd{index}_dc", "pd", "xzcal.pdmid", False, vdd, "$pucode $code 2")
        lines += [f"echo pd{index}_guess = $start"]
    sources = calibrate.sources(vdd, 32, calibrate.WALK_START, calibrate.WALK_START, 0, 1, "0")
    block = spice.absolute_includes(f".include {calibrate.BLOCK}", calibrate.BLOCK.parent)
    return (f"* zout walk starts\n{header}\n{netlist}\n{block}\n{sources}\n{STEPPING_OPTIONS}\n"
            ".control\n" + "\n".join(lines) + "\n.endc\n")


def printed_nodes(text):
    """{node: volts} of the lines 'name = number' at the start of text, up to the first other line.

    Device-internal nodes and branch currents, whose names hold a #, are left out.
    """
    nodes = {}
    for line in text.lstrip("\n").split("\n"):
        found = re.fullmatch(rf"(\S+) = ({NUMBER})\s*", line)
        if not found:
            break
        if "#" not in found[1]:
            nodes[found[1]] = float(found[2])
    return nodes


def harvested(log):
    """{(pu, pd, select): nodes} printed by the nominal deck after each of its DC points."""
    parts = re.split(r"(?m)^state_at = (\d+) (\d+) (\d+)\s*$", log)
    found = {}
    for index in range(1, len(parts), 4):
        nodes = printed_nodes(parts[index + 3])
        if len(nodes) < 10:
            raise ZoutError(f"the nominal deck printed {len(nodes)} nodes at state {parts[index:index + 3]}")
        found[tuple(int(code) for code in parts[index:index + 3])] = nodes
    return found


def walk_starts(log):
    """{walk: start code} from the nominal deck; a code outside the walk's range raises ZoutError."""
    starts = {}
    for label in ("pu", "pd0", "pd1"):
        code = one(log, f"{label}_guess")
        if code != int(code) or not 0 <= code <= CODE_TOP - 1:
            raise ZoutError(f"the nominal block predicted {label} start {code:g}")
        starts[label] = int(code)
    return starts


# one decision a run
def node_blocks(log, label, count):
    """[{node: volts}] printed after the markers label_0 to label_<count - 1>; a missing or empty block raises ZoutError."""
    parts = re.split(rf"(?m)^{re.escape(label)}_(\d+) = 1\s*$", log)
    found = {}
    for index, text in zip(parts[1::2], parts[2::2]):
        nodes = printed_nodes(text)
        if len(nodes) < 10:
            raise ZoutError(f"{label} {index} printed {len(nodes)} nodes")
        found[int(index)] = nodes
    if sorted(found) != list(range(count)):
        raise ZoutError(f"the {label} deck printed {sorted(found)}, not 0 to {count - 1}")
    return [found[index] for index in range(count)]


def state_deck(header, netlist, vdd, temp, states):
    """The zcal block without mismatch at trim 32 and each (pu, pd, select), every node printed after each operating point."""
    control = [f"option temp={temp}"]
    for index, (pu, pd, select) in enumerate(states):
        levels = deckparts.bits("pu", pu, 4) + deckparts.bits("pd", pd, 4) + deckparts.bits("cal_sel", select, 2)
        control += [f"alter v{name} dc = {level * vdd}" for name, level in levels]
        control += ["op", f"echo state_{index} = 1", "print all", "destroy all"]
    sources = calibrate.sources(vdd, 32, calibrate.WALK_START, calibrate.WALK_START, 0, 1, "0")
    block = spice.absolute_includes(f".include {calibrate.BLOCK}", calibrate.BLOCK.parent)
    return (f"* zout block states\n{header}\n{netlist}\n{block}\n{sources}\n{STEPPING_OPTIONS}\n"
            ".control\n" + "\n".join(control) + "\n.endc\n")


def ladder_deck(header, netlist, vdd, temp, trims):
    """The trim path without mismatch at each trim, every node printed after each operating point."""
    control = [f"option temp={temp}"]
    for index, trim in enumerate(trims):
        control += [f"alter vtrim{bit}_l dc = {(trim >> bit & 1) * vdd}" for bit in range(6)]
        control += ["op", f"echo ladder_{index} = 1", "print all", "destroy all"]
    return (f"* zout ladder\n{header}\n{trim_circuit(netlist, vdd, ['l'])}\n{STEPPING_OPTIONS}\n"
            ".control\n" + "\n".join(control) + "\n.endc\n")


def ladder_nodes(nodes):
    """The nodes of the ladder and the reference in a ladder deck's print, under their names in the zcal session."""
    found = {}
    for name, volts in nodes.items():
        inner = name.removeprefix("xtpl.")
        if inner != name and (inner.startswith(LADDER_PATHS) or inner in LADDER_NETS):
            found[f"xzcal.{inner}"] = volts
    if not any(name.startswith("xzcal.xtrim.") for name in found) or not set(f"xzcal.{net}" for net in LADDER_NETS) <= set(found):
        raise ZoutError("the ladder deck printed no ladder nodes")
    return found


def start_nodes(block, ladder, trim, vdd):
    """Node sets of a decision: the block's nodes at its codes and select, the ladder's at the seed's trim."""
    nodes = {name: volts for name, volts in block.items()
             if not name.startswith(tuple(f"xzcal.{path}" for path in LADDER_PATHS))
             and name not in {f"xzcal.{net}" for net in LADDER_NETS}}
    nodes.update(ladder)
    for bit in range(6):
        nodes[f"trim{bit}"] = nodes[f"trim{bit}_src"] = (trim >> bit & 1) * vdd
    return nodes


def decision_deck(header, netlist, vdd, temp, die, trim, state, nodes, checked=None):
    """One decision of the zcal block on the offsets of die at trim and (pu, pd, select), from node sets at nodes.

    The deck reads back the devices of checked, by default every device of die.
    """
    pu, pd, select = state
    sources = calibrate.sources(vdd, trim, pu, pd, select, 1, CLOCK.format(vdd=vdd))
    block = spice.absolute_includes(f".include {calibrate.BLOCK}", calibrate.BLOCK.parent)
    sets = "\n".join(f".nodeset v({name})={volts:.10g}" for name, volts in nodes.items())
    control = [f"option temp={temp}"] + offsets.alters(die) + read_back_lines("draw", die if checked is None else checked)
    control += [DECISION, f"meas tran q find v(cmp_out) at={READ_NS}n", "echo decision = $&q"]
    return (f"* zout decision\n{header}\n{netlist}\n{block}\n{sources}\n{sets}\n{NODESET_OPTIONS}\n"
            ".control\n" + "\n".join(control) + "\n.endc\n")


def settled(log, vdd, where):
    """True for cmp_out high in a decision's log; a level off both rails raises ZoutError."""
    level = one(log, "decision")
    if SETTLED_SHARE * vdd < level < (1 - SETTLED_SHARE) * vdd:
        raise ZoutError(f"{where} left cmp_out at {level:.3f} V, not at a rail")
    return level > vdd / 2


def walk_from(label, start, high_rises, decide_at):
    """The pair that a walk from start finds, deciding each code with decide_at(code) (True for cmp_out high)."""
    def must_rise(code):
        high = decide_at(code)
        return high if high_rises else not high

    try:
        pair, _ = calibrate.walk(must_rise, start=start)
    except calibrate.CalibrationError as error:
        raise ZoutError(f"{label}: {error}") from None
    return pair


def shifted(start, pu_low, pu_start):
    """A pull-down start moved with the seed's pull-up pair, because the pull-down is matched to that pair's codes."""
    return min(max(start + pu_low - pu_start, 0), CODE_TOP - 1)


# the trim path on its own
def trim_path():
    """Lines of the zcal block that the trim goes through, and the capacitors of their nets, as the block has them."""
    lines = offsets.statements(calibrate.BLOCK.read_text())
    body = lines[1:-1]
    kept = [line for line in body if line.split()[0].lower() in TRIM_PATH]
    found = {line.split()[0].lower() for line in kept}
    if found != set(TRIM_PATH):
        raise ZoutError(f"the zcal block has no {sorted(set(TRIM_PATH) - found)}")
    nets = {net.lower() for line in kept for net in line.split()[1:-1]}
    kept += [line for line in body if line[0].lower() == "c" and line.split()[1].lower() in nets]
    return kept


def trim_devices(netlist):
    """zcal-session paths of every transistor on the trim path and in the comparator's load."""
    paths = []
    for line in trim_path():
        name = line.split()[0].lower()
        if name.startswith("x"):
            paths += offsets.transistors(netlist, offsets.cell_of(line), f"xzcal.{name}.")
    return paths + offsets.transistors(netlist, "inv", "xload.")


def session_devices(netlist):
    """zcal-session paths of every transistor of the block and of the comparator's load."""
    return (offsets.transistors(netlist + calibrate.BLOCK.read_text(), "zcal", "xzcal.") +
            offsets.transistors(netlist, "inv", "xload."))


def driver_devices(netlist):
    return offsets.transistors(netlist + deckparts.blocks("driver"), "driver", "xdrv.")


def draw_die(seed, paths, sigma_v=VTH_SIGMA_V):
    return offsets.draw(seed, paths, sigma_v)


def pair_die(sense, sigma_v=VTH_SIGMA_V):
    """The input pair PAIR_SIGMAS sigma from zero in opposite senses; sense 1 puts inp above zero and inn below."""
    if sense not in (1, -1):
        raise ZoutError(f"a pair deck takes sense 1 or -1, not {sense}")
    offset = PAIR_SIGMAS * sigma_v
    return {PAIR[0]: sense * offset, PAIR[1]: -sense * offset}


def part(die, *prefixes):
    return {path: value for path, value in die.items() if path.startswith(prefixes)}


def read_back_lines(label, die, rename=lambda path: path):
    return [f"echo {label}_{index} = $&{offsets.reference(rename(path))}" for index, path in enumerate(die)]


def read_back(log, label, die, where):
    """{path: delvtrand} that a deck printed for every device of die; a value other than the drawn one raises ZoutError."""
    printed = dict(zip(die, draws(log, label, len(die))))
    try:
        offsets.check_readback(die, printed, where)
    except offsets.OffsetError as error:
        raise ZoutError(str(error)) from None
    return printed


def in_trim_deck(seed):
    return lambda path: f"xtp{seed}." + path.removeprefix("xzcal.")


def trim_deck(header, netlist, vdd, trim_temp, dies, threshold=False):
    """The trim path of each seed of dies in one deck, each on its own offsets, all deciding in the same transients.

    Replicas 1 and 2 are left out, so rext and pdmid, which reach the comparator only through the
    select gates that are off during the trim, are held near VS/2 by resistors of about a replica's size.
    With threshold, each trimmed comparator's threshold is then found on rext (level_search).
    """
    control = [f"option temp={trim_temp}"]
    for seed, die in dies.items():
        control += offsets.alters(die, in_trim_deck(seed)) + read_back_lines(f"tdraw_{seed}", die, in_trim_deck(seed))
        control.append(f"set trim_{seed} = 0")
    control += shared_sar(list(dies), vdd)
    if threshold:
        control += level_search(list(dies), vdd)
    return (f"* zout offset trim\n{header}\n{trim_circuit(netlist, vdd, dies)}\n{STEPPING_OPTIONS}\n"
            ".control\n" + "\n".join(control) + "\n.endc\n")


def trim_circuit(netlist, vdd, seeds):
    """Cells, the trim path wrapper and one instance of it for each seed with its own sources, all trim bits low."""
    ports = " ".join(f"trim{bit}" for bit in reversed(range(6)))
    wrapper = [f".subckt trimpath {ports} cmp_clk cal_sel1 cal_sel0 cmp_out rext pdmid vdd_drv vdd_cal vss"]
    wrapper += trim_path() + ["xload cmp_out cmp_load vdd_cal vss inv", ".ends trimpath"]
    lines = [f"vdrv vdd_drv 0 {vdd}", f"vcal vdd_cal 0 {vdd}", f"vclk clk_src 0 {CLOCK.format(vdd=vdd)}",
             "vcal_sel1 cal_sel1_src 0 0", "vcal_sel0 cal_sel0_src 0 0"]
    for seed in seeds:
        pins = [f"trim{bit}_{seed}" for bit in reversed(range(6))]
        for pin in pins:
            lines += [f"v{pin} {pin}_src 0 0", f"r{pin} {pin}_src {pin} 200"]
        lines += [f"rclk_{seed} clk_src cmp_clk_{seed} 200", f"rcal_sel1_{seed} cal_sel1_src cal_sel1_{seed} 200",
                  f"rcal_sel0_{seed} cal_sel0_src cal_sel0_{seed} 200",
                  f"rext_{seed} rext_{seed} 0 {calibrate.REXT:g}", f"vlevel_{seed} level_{seed} 0 {vdd}",
                  f"rrep1_{seed} level_{seed} rext_{seed} {calibrate.REXT:g}",
                  f"rrep2u_{seed} vdd_drv pdmid_{seed} {calibrate.REXT:g}", f"rrep2d_{seed} pdmid_{seed} 0 {calibrate.REXT:g}",
                  f"xtp{seed} {' '.join(pins)} cmp_clk_{seed} cal_sel1_{seed} cal_sel0_{seed} cmp_out_{seed} "
                  f"rext_{seed} pdmid_{seed} vdd_drv vdd_cal 0 trimpath"]
    return spice.cells_of(netlist, TRIM_CELLS) + "\n" + "\n".join(wrapper + lines)


def shared_decision(seeds, variable, vdd, only_zero=False):
    """One transient for every comparator; each seed's decision is echoed as in decide(), $rise_<seed> set."""
    lines = [DECISION]
    for seed in seeds:
        decision = [f"meas tran q_{seed} find v(cmp_out_{seed}) at={READ_NS}n",
                    f"if q_{seed} > {vdd / 2}", f"set rise_{seed} = 1", "else", f"set rise_{seed} = 0", "end",
                    f"echo trim_step_{seed} = ${variable}_{seed} $rise_{seed} $&q_{seed}"]
        lines += ([f"if $trim_{seed} = 0"] + decision + ["end"]) if only_zero else decision
    return lines + ["destroy all"]


def shared_sar(seeds, vdd):
    # successive approximation of every seed at once, q = 1 asks for a higher trim
    lines = []
    for bit in reversed(range(6)):
        for seed in seeds:
            lines += [f"let trial = $trim_{seed} + {1 << bit}", f"set trial_{seed} = $&trial",
                      f"alter vtrim{bit}_{seed} dc = {vdd}"]
        lines += shared_decision(seeds, "trial", vdd)
        for seed in seeds:
            lines += [f"if $rise_{seed} = 1", f"set trim_{seed} = $trial_{seed}", "else",
                      f"alter vtrim{bit}_{seed} dc = 0", "end"]

    # a seed left at code 0 decides there once more, to tell a rail from a trim of 0
    lines.append("let zeros = 0")
    for seed in seeds:
        lines += [f"if $trim_{seed} = 0", "let zeros = zeros + 1", "end"]
    lines += ["if zeros > 0"] + shared_decision(seeds, "trim", vdd, only_zero=True) + ["end"]
    return lines


def level_search(seeds, vdd):
    """Bisection on the level of rext through the pull-up select, every comparator at the trim that it was left at.

    rext sits at half of its level source, because rext and its resistor to the source are both 200 ohm.
    Each step echoes rext and ref at the operating point, cmp_out and the ladder taps either side of ref.
    """
    lines = [f"alter vcal_sel0 dc = {vdd}"]
    for seed in seeds:
        lines += [f"set low_{seed} = {vdd / 2 - LEVEL_SPAN_V:.6g}", f"set high_{seed} = {vdd / 2 + LEVEL_SPAN_V:.6g}"]
    lines.append(f"repeat {LEVEL_STEPS}")
    for seed in seeds:
        lines += [f"let level = $low_{seed} + $high_{seed}", f"alter vlevel_{seed} dc = $&level"]
    lines.append(DECISION)
    for seed in seeds:
        node = f"xtp{seed}"
        lines += [f"meas tran q_{seed} find v(cmp_out_{seed}) at={READ_NS}n",
                  f"let middle = ($low_{seed} + $high_{seed}) / 2", f"let rext = v(rext_{seed})[0]",
                  f"let ref = v({node}.ref)[0]", f"let below = v({node}.xtrim.tap31)[0]",
                  f"let above = v({node}.xtrim.tap33)[0]",
                  f"echo level_{seed} = $&rext $&ref $&q_{seed} $&below $&above",
                  f"if q_{seed} > {vdd / 2}", f"set high_{seed} = $&middle", "else", f"set low_{seed} = $&middle", "end"]
    return lines + ["destroy all", "end"]


def threshold(log, seed, vdd):
    """VS/2 at ref less the trimmed threshold on rext, the bracket that holds the threshold and the ladder step, in volts.

    A step that left cmp_out off a rail, a search that never decided both ways or decisions that do not
    order by level raise ZoutError.
    """
    rows = numbers(log, f"level_{seed}", 5)
    if len(rows) != LEVEL_STEPS:
        raise ZoutError(f"the level search of {seed} printed {len(rows)} steps, not {LEVEL_STEPS}")
    below, above = [], []
    for rext, _, q, _, _ in rows:
        if SETTLED_SHARE * vdd < q < (1 - SETTLED_SHARE) * vdd:
            raise ZoutError(f"the level search of {seed} left cmp_out at {q:.3f} V with rext at {rext:.6f} V")
        (above if q > vdd / 2 else below).append(rext)
    if not below or not above:
        raise ZoutError(f"the comparator of {seed} decided {'high' if above else 'low'} at every level on rext")
    if max(below) >= min(above):
        raise ZoutError(f"the comparator of {seed} decided low at {max(below):.6f} V and high at {min(above):.6f} V")
    refs = [row[1] for row in rows]
    steps = [(row[4] - row[3]) / 2 for row in rows]
    return {"residue": statistics.fmean(refs) - (max(below) + min(above)) / 2,
            "bracket": min(above) - max(below), "step": statistics.fmean(steps)}


def pair_trim(log, seed, vdd):
    """Trim of a pair deck and whether it reached a rail, which is a finding of the run rather than an error."""
    trace = decisions(log, f"trim_step_{seed}", vdd)
    decide_again = replay(trace, f"offset trim of {seed}")
    try:
        trim, _ = calibrate.sar(decide_again)
        railed = False
    except calibrate.CalibrationError:
        trim, railed = TRIM_TOP if trace[-1][1] else 0, True
    if decide_again.pending:
        raise ZoutError(f"offset trim of {seed}: ngspice made {len(decide_again.pending)} decisions more than the search")
    return trim, railed


def trims(log, dies, vdd):
    """{seed: trim} from the shared deck's decisions; a seed with a missing, garbled or railed search raises ZoutError."""
    labels = set(re.findall(r"(?m)^trim_step_(\w+) = ", log))
    strays = labels - {str(seed) for seed in dies}
    if strays:
        raise ZoutError(f"the trim deck printed decisions of seeds {sorted(strays)} that it does not hold")
    found = {}
    for seed, die in dies.items():
        if not die:
            raise ZoutError(f"the trim deck holds no offsets of seed {seed}")
        read_back(log, f"tdraw_{seed}", die, f"the trim deck at seed {seed}")
        found[seed] = rerun_search(calibrate.sar, decisions(log, f"trim_step_{seed}", vdd), f"offset trim of seed {seed}")
    return found


def control_levels(pu, pd, data):
    levels = deckparts.bits("pu", pu, 4) + deckparts.bits("pd", pd, 4) + deckparts.slice_select(0, 0)
    return levels + [("main", data), ("mainb", 1 - data), ("pre", 0), ("preb", 1), ("post", 0), ("postb", 1)]


def guess_deck(header, netlist, vdd, states):
    """One slice into a sixteenth of the bench load, whose nodes start the driver's operating point at each state."""
    levels = control_levels(0, 0, 1)
    body = "\n".join([f"vdrv vdd_drv 0 {vdd}", f"vpre vdd_pre 0 {vdd}", deckparts.static_sources(levels, 200),
                      deckparts.blocks("slice"),
                      "xs0 main mainb pre preb post postb sel1 sel0 pu3 pu2 pu1 pu0 pd3 pd2 pd1 pd0 txp txn vdd_drv vdd_pre 0 slice",
                      f"rload txp txn {LOAD_OHM * SLICES:g}"]).replace("{vdd}", str(vdd))
    control = []
    for index, (pu, pd, data) in enumerate(states):
        control += [f"alter v_{name} dc = {level * vdd}" for name, level in control_levels(pu, pd, data)[:8]]
        control += [f"alter v_main dc = {data * vdd}", f"alter v_mainb dc = {(1 - data) * vdd}", "op", f"echo guess_{index} = 1", "print all", "destroy all"]
    return (f"* zout driver start\n{header}\n{netlist}\n{body}\n{STEPPING_OPTIONS}\n"
            ".control\n" + "\n".join(control) + "\n.endc\n")


def guesses(log, count):
    """{node: volts} of the slice at each state, from the print after each marker."""
    parts = re.split(r"(?m)^guess_(\d+) = 1\s*$", log)
    found = {}
    for index, text in zip(parts[1::2], parts[2::2]):
        nodes = {name: float(value) for name, value in re.findall(rf"(?m)^(xs0\.[\w.]+|txp|txn) = ({NUMBER})\s*$", text)}
        if "txp" not in nodes or "txn" not in nodes or len(nodes) < 10:
            raise ZoutError(f"the slice at state {index} printed {len(nodes)} nodes")
        found[int(index)] = nodes
    if sorted(found) != list(range(count)):
        raise ZoutError(f"the slice printed states {sorted(found)}, not 0 to {count - 1}")
    return [found[index] for index in range(count)]


def nodesets(nodes):
    lines = []
    for name, volts in nodes.items():
        if name in ("txp", "txn"):
            lines.append(f".nodeset v({name})={volts}")
        else:
            inner = name.split(".", 1)[1]
            lines += [f".nodeset v(xdrv.xs{index}.{inner})={volts}" for index in range(SLICES)]
    return "\n".join(lines)


def driver_deck(header, netlist, vdd, state, nodes, die, checked=None):
    """The 16-slice driver on the offsets of die at one state (pu, pd, data) with a current step into txp.

    The deck reads back the devices of checked, by default every device of die.
    """
    body = "\n".join([f"vdrv vdd_drv 0 {vdd}", f"vpre vdd_pre 0 {vdd}", deckparts.static_sources(control_levels(*state), 200),
                      deckparts.blocks("driver"), deckparts.driver_instance(),
                      f"rload txp txn {LOAD_OHM:g}", "iprobe 0 txp dc 0"]).replace("{vdd}", str(vdd))
    control = offsets.alters(die) + read_back_lines("drvdraw", die if checked is None else checked)
    control += [f"dc iprobe 0 {STEP_A} {STEP_A}",
                "let txp_0 = v(txp)[0]", "let txn_0 = v(txn)[0]", "let txp_1 = v(txp)[1]", "let txn_1 = v(txn)[1]",
                "echo step = $&txp_0 $&txn_0 $&txp_1 $&txn_1"]
    return (f"* zout driver legs\n{header}\n{netlist}\n{body}\n{nodesets(nodes)}\n{OPTIONS}\n"
            ".control\n" + "\n".join(control) + "\n.endc\n")


# reading the logs
def numbers(log, label, count):
    """Rows of numbers printed as 'label = a b ...', in order; a garbled row raises ZoutError."""
    rows = []
    for line in re.findall(rf"(?m)^{re.escape(label)} = (.*)$", log):
        words = line.split()
        if len(words) != count or not all(re.fullmatch(NUMBER, word) for word in words):
            raise ZoutError(f"garbled line '{label} = {line.strip()}'")
        rows.append([float(word) for word in words])
    return rows


def one(log, label):
    rows = numbers(log, label, 1)
    if len(rows) != 1:
        raise ZoutError(f"ngspice printed {len(rows)} values of {label}, not one")
    return rows[0][0]


def decisions(log, label, vdd):
    """[(code, asks to rise)] of a search; an unsettled cmp_out raises ZoutError."""
    trace = []
    for code, rise, level in numbers(log, label, 3):
        if SETTLED_SHARE * vdd < level < (1 - SETTLED_SHARE) * vdd:
            raise ZoutError(f"{label} at code {code:g} left cmp_out at {level:.3f} V, not at a rail")
        if rise not in (0, 1) or code != int(code):
            raise ZoutError(f"{label} printed code {code} and decision {rise}")
        trace.append((int(code), bool(rise)))
    return trace


def replay(trace, label):
    """A decision function that gives back a recorded trace, checking that it is asked for the same codes."""
    pending = list(trace)

    def must_rise(code):
        if not pending:
            raise ZoutError(f"{label}: the search asked for code {code} beyond the {len(trace)} decisions that ngspice made")
        recorded, rise = pending.pop(0)
        if recorded != code:
            raise ZoutError(f"{label}: the search asked for code {code} where ngspice decided at {recorded}")
        return rise

    must_rise.pending = pending
    return must_rise


def rerun_search(search, trace, label, **options):
    decide_again = replay(trace, label)
    try:
        found, _ = search(decide_again, **options)
    except calibrate.CalibrationError as error:
        raise ZoutError(f"{label}: {error}") from None
    if decide_again.pending:
        raise ZoutError(f"{label}: ngspice made {len(decide_again.pending)} decisions more than the search")
    return found


def calibration(log, vdd):
    """Trim, pull-up pair and pull-down pairs from the log of one seed's zcal session."""
    trim = rerun_search(calibrate.sar, decisions(log, "trim_step", vdd), "offset trim")
    pu = rerun_search(calibrate.walk, decisions(log, "pu_step", vdd), "pull-up code", start=int(one(log, "pu_start")))
    pd = []
    for index in range(2):
        label = f"pd{index}"
        pd.append(rerun_search(calibrate.walk, decisions(log, f"{label}_step", vdd), f"pull-down code at pu {pu[index]}",
                               start=int(one(log, f"{label}_start"))))
    predicted = [one(log, "pu_start") == pu[0]] + [one(log, f"pd{index}_start") == pd[index][0] for index in range(2)]
    made = len(re.findall(r"(?m)^(?:pu|pd0|pd1)_step = ", log))
    return {"trim": trim, "pu": pu, "pd": pd, "predicted": sum(predicted), "searches": len(predicted), "decisions": made}


def draws(log, prefix, count):
    """Values printed as prefix_0 to prefix_<count - 1>, each once; any other print raises ZoutError."""
    found = {}
    for index, text in re.findall(rf"(?m)^{re.escape(prefix)}_(\d+) = (.*)$", log):
        if not re.fullmatch(NUMBER, text.strip()):
            raise ZoutError(f"garbled line '{prefix}_{index} = {text.strip()}'")
        found.setdefault(int(index), []).append(float(text))
    values = []
    for index in range(count):
        printed = found.get(index, [])
        if len(printed) != 1:
            raise ZoutError(f"ngspice printed {len(printed)} values of {prefix}_{index}, not one")
        values.append(printed[0])
    if any(value == 0 for value in values):
        raise ZoutError(f"a device carries no threshold offset ({prefix}_{values.index(0)}); the alter did not reach it")
    beyond = [index for index, value in enumerate(values) if abs(value) > DRAW_LIMIT * VTH_SIGMA_V]
    if beyond:
        raise ZoutError(f"a threshold draw lies beyond {DRAW_LIMIT} sigma ({prefix}_{beyond[0]} = {values[beyond[0]]})")
    return values


def check_draws(per_seed):
    """Two seeds with the same read-back offsets raise ZoutError, as do seeds with none."""
    if not per_seed:
        raise ZoutError("no offsets were read back")
    seen = {}
    for seed, carried in per_seed.items():
        key = tuple(carried.values())
        if key in seen:
            raise ZoutError(f"seeds {seen[key]} and {seed} drew the same offsets; the seed did not reach the deck")
        seen[key] = seed


def pooled_sigma(per_seed, prefixes=("",)):
    """Sigma of the read-back offsets of the devices under prefixes, pooled over the seeds ({seed: {path: volts}}).

    Every seed must carry the same number of such devices, and at least one; a value that is no finite
    number raises ZoutError.
    """
    pooled, counts = [], set()
    for seed, carried in per_seed.items():
        values = [value for path, value in carried.items() if path.startswith(prefixes)]
        for value in values:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ZoutError(f"seed {seed} read back the offset {value!r}")
        counts.add(len(values))
        pooled += values
    if not per_seed or 0 in counts:
        raise ZoutError(f"a seed read back no offset under {', '.join(prefixes)}")
    if len(counts) > 1 or len(pooled) < 2:
        raise ZoutError(f"the seeds read back {sorted(counts)} offsets under {', '.join(prefixes)}")
    return statistics.pstdev(pooled)


def sigmas(per_seed):
    """Pooled sigmas of every device, of the comparator's input pair and of the replica slices, in volts."""
    check_draws(per_seed)
    return {"vth": pooled_sigma(per_seed), "pair": pooled_sigma(per_seed, PAIR),
            "replica": pooled_sigma(per_seed, REPLICAS)}


# impedance
def leg_impedances(step_a, delta_p, delta_n, load_ohm=LOAD_OHM):
    """Small-signal impedance of the txp leg and the txn leg from a current step into txp.

    The load carries (delta_p - delta_n) / load_ohm from txp to txn; the txp leg takes the rest of the step.
    """
    load = (delta_p - delta_n) / load_ohm
    if not 0 < load < step_a or delta_p <= 0 or delta_n <= 0:
        raise ZoutError(f"a {step_a * 1e6:g} uA step into txp moved txp by {delta_p * 1e3:.4f} mV and txn by "
                        f"{delta_n * 1e3:.4f} mV, which no pair of legs and load gives")
    return delta_p / (step_a - load), delta_n / load


def worse(values, target=TARGET_OHM):
    """The (ohm, code) furthest from the target; of two equally far, the lower code."""
    if not values:
        raise ZoutError("no impedance to choose from")
    return max(values, key=lambda item: (abs(item[0] - target), -item[1]))


def driver_step(log, state, vdd):
    """Impedances of the two conducting legs at one state, keyed by leg, each with its own code."""
    pu, pd, data = state
    rows = numbers(log, "step", 4)
    if len(rows) != 1:
        raise ZoutError(f"ngspice printed {len(rows)} driver steps at codes {pu}, {pd} and data {data}")
    txp, txn, txp_step, txn_step = rows[0]
    high, low = (txp, txn) if data else (txn, txp)
    if not vdd / 2 < high < vdd or not 0 < low < vdd / 2:
        raise ZoutError(f"the driver at codes {pu}, {pd} and data {data} sits at txp {txp:.4f} V and txn {txn:.4f} V")
    z_txp, z_txn = leg_impedances(STEP_A, txp_step - txp, txn_step - txn)
    if data:
        return {"pu_txp": (z_txp, pu), "pd_txn": (z_txn, pd)}
    return {"pd_txp": (z_txp, pd), "pu_txn": (z_txn, pu)}


def states(found):
    """(pu, pd, data) to measure: each pull-up code with each code of its own pull-down pair, data high and low."""
    pairs = dict.fromkeys((pu, pd) for pu, pair in zip(found["pu"], found["pd"]) for pd in pair)
    return [(pu, pd, data) for data in (1, 0) for pu, pd in pairs]


def extremes(results):
    """The lowest and highest worse-code impedance over seeds and legs, as (ohm, seed, leg, code)."""
    rows = [(ohm, seed, leg, code) for seed, result in results.items() for leg, (ohm, code) in result["worse"].items()]
    if not rows:
        raise ZoutError("no seed gave an impedance")
    lowest = min(rows, key=lambda row: (row[0], row[1]))
    highest = max(rows, key=lambda row: (row[0], -row[1]))
    return lowest, highest


def worst_seed(results, target=TARGET_OHM):
    return max(sorted(results), key=lambda seed: max(abs(ohm - target) for ohm, _ in results[seed]["worse"].values()))


# one seed
def run_session(text, folder, name):
    """Log of a run that printed no error, trying FALLBACK_OPTIONS after a failure; returns (log, retried)."""
    attempts = [(text, name)]
    for options in (STEPPING_OPTIONS, NODESET_OPTIONS):
        if options in text:
            attempts.append((text.replace(options, FALLBACK_OPTIONS), f"{name}_fallback"))
    errors = []
    for deck, label in attempts:
        # spice.run also fails a run whose measure failed or whose analysis wrote no rows
        try:
            return spice.run(deck, folder, label), len(errors) > 0
        except spice.SpiceError as error:
            errors.append(str(error).replace("\n", " "))
    raise ZoutError("; then ".join(errors))


def sample(die):
    """Every READBACK_STRIDE-th device of die and its last."""
    items = list(die.items())
    return dict(items[::READBACK_STRIDE] + items[-1:])


def session_calibration(header, netlist, folder, seed, vdd, temp, session):
    """Trim, pairs and read-back offsets of a seed from its own zcal session, which also predicts its walk starts."""
    deck = zcal_deck(mismatch_header(header, seed), netlist, vdd, temp, other_end(temp), session)
    log, retried = run_session(deck, folder, "zcal")
    found = calibration(log, vdd)
    found["draws"] = read_back(log, "draw", session, f"the zcal session of seed {seed}")
    found["retries"] = int(retried)
    return found


def walk_calibration(header, netlist, folder, seed, vdd, temp, session, trim, walks, cache):
    """Pairs of a trimmed seed from one zcal run a decision, each from the node sets of start_nodes().

    cache holds the block's nodes by (pu, pd, select) and the ladder's by trim across seeds.
    """
    start = spice.cpu_seconds()
    sampled, plain = mismatch_header(header, seed), mismatch_header(header, 1, 0)
    if trim not in cache["ladder"]:
        log, _ = run_session(ladder_deck(plain, netlist, vdd, temp, [trim]), folder, f"ladder{trim}")
        cache["ladder"][trim] = ladder_nodes(node_blocks(log, "ladder", 1)[0])
    found = {"trim": trim, "draws": {}, "retries": 0, "decisions": 0, "start_cpu_s": spice.cpu_seconds() - start}

    def decide_at(state):
        if state not in cache["block"]:
            mark = spice.cpu_seconds()
            log, _ = run_session(state_deck(plain, netlist, vdd, temp, [state]), folder, "state{}_{}_{}".format(*state))
            cache["block"][state] = node_blocks(log, "state", 1)[0]
            found["start_cpu_s"] += spice.cpu_seconds() - mark
        index = found["decisions"]
        checked = sample(session) if index else session
        nodes = start_nodes(cache["block"][state], cache["ladder"][trim], trim, vdd)
        log, retried = run_session(decision_deck(sampled, netlist, vdd, temp, session, trim, state, nodes, checked),
                                   folder, f"decision{index}")
        found["decisions"] += 1
        found["retries"] += retried
        found["draws"].update(read_back(log, "draw", checked, f"decision {index} of seed {seed}"))
        return settled(log, vdd, f"decision {index} of seed {seed} at codes {state[0]}, {state[1]}")

    # pull-up against rext, cmp_out high means too strong
    pu = walk_from("pull-up code", walks["pu"], False, lambda code: decide_at((code, calibrate.WALK_START, 1)))

    # pull-down under the replica pull-up at each code of its pair, cmp_out high means too weak
    pd, starts = [], [walks["pu"]]
    for index, pu_code in enumerate(pu):
        starts.append(shifted(walks[f"pd{index}"], pu[0], walks["pu"]))
        pd.append(walk_from(f"pull-down code at pu {pu_code}", starts[-1], True,
                            lambda code, pu_code=pu_code: decide_at((pu_code, code, 2))))
    found.update(pu=pu, pd=pd, searches=len(starts), predicted=sum(code == pair[0] for code, pair in zip(starts, [pu] + pd)))
    found["walk_cpu_s"] = spice.cpu_seconds() - start - found["start_cpu_s"]
    return found


def run_seed(header, netlist, folder, seed, vdd, temp, cache, die, trim=None, walks=None):
    """Calibration and leg impedances of one seed on its die; cache keeps node sets by state across seeds.

    trim is the seed's trim from a trim deck and walks the starts of its code walks, or None to search
    the trim and predict the starts in its own zcal session.
    """
    folder = Path(folder) / f"seed{seed}"
    start = spice.cpu_seconds()
    session, driver = part(die, "xzcal.", "xload."), part(die, "xdrv.")
    if trim is None:
        found = session_calibration(header, netlist, folder, seed, vdd, temp, session)
        found.update(walk_cpu_s=spice.cpu_seconds() - start, start_cpu_s=0.0)
    else:
        found = walk_calibration(header, netlist, folder, seed, vdd, temp, session, trim, walks, cache)

    # operating points of the whole driver converge only from a start near the answer, so each state
    # starts from the nodes of one mismatch-free slice into a sixteenth of the load at the same state
    wanted = states(found)
    missing = [state for state in wanted if state not in cache["slice"]]
    if missing:
        mark = spice.cpu_seconds()
        log, retried = run_session(guess_deck(mismatch_header(header, 1, 0), netlist, vdd, missing), folder, "start")
        found["retries"] += retried
        cache["slice"].update(zip(missing, guesses(log, len(missing))))
        found["start_cpu_s"] += spice.cpu_seconds() - mark

    mark = spice.cpu_seconds()
    legs = {leg: [] for leg in LEGS}
    sampled = mismatch_header(header, seed)
    for index, state in enumerate(wanted):
        checked = sample(driver) if index else driver
        log, _ = run_session(driver_deck(sampled, netlist, vdd, state, cache["slice"][state], driver, checked),
                             folder, f"driver{index}")
        found["draws"].update(read_back(log, "drvdraw", checked, f"driver run {index} of seed {seed}"))
        for leg, value in driver_step(log, state, vdd).items():
            legs[leg].append(value)
    found["legs"] = legs
    found["worse"] = {leg: worse(values) for leg, values in legs.items()}
    found["driver_cpu_s"] = spice.cpu_seconds() - mark
    found["cpu_s"] = spice.cpu_seconds() - start
    return found


def describe(seed, result, trim_temp):
    pd = " and ".join(f"({low}, {high}) at pu {pu}" for pu, (low, high) in zip(result["pu"], result["pd"]))
    legs = ", ".join(f"{leg} {ohm:.2f} ohm at code {code}" for leg, (ohm, code) in result["worse"].items())
    return (f"seed {seed}: trim {result['trim']} at {trim_temp:g} C, pu pair {result['pu']}, pd pairs {pd}; "
            f"worse codes {legs}; {result['cpu_s']:.1f} CPU s" + ("; repeated with klu" if result["retries"] else ""))


def report(results, sigma, temp, trim_temp, cpu_s):
    """Figures of the seeds; sigma holds the pooled sigmas of sigmas() in volts."""
    lowest, highest = extremes(results)
    worst = worst_seed(results)
    print(f"leg_min_ohm = {lowest[0]:.3f}")
    print(f"leg_max_ohm = {highest[0]:.3f}")
    print(f"samples = {len(results)}")
    print(f"vth_sigma_mv = {sigma['vth'] * 1e3:.3f}")
    print(f"pair_sigma_mv = {sigma['pair'] * 1e3:.3f}")
    print(f"replica_sigma_mv = {sigma['replica'] * 1e3:.3f}")
    print(f"drawn_sigma_mv = {VTH_SIGMA_V * 1e3:.3f}")
    print(f"the lowest is {lowest[2]} at code {lowest[3]} of seed {lowest[1]}, "
          f"the highest {highest[2]} at code {highest[3]} of seed {highest[1]}")
    print(f"min_seed = {lowest[1]}")
    print(f"min_code = {lowest[3]}")
    print(f"max_seed = {highest[1]}")
    print(f"max_code = {highest[3]}")
    result = results[worst]
    print(f"worst_seed = {worst}")
    print(f"worst_trim = {result['trim']}")
    print(f"worst_pu_low = {result['pu'][0]}")
    print(f"worst_pu_high = {result['pu'][1]}")
    for index in range(2):
        print(f"worst_pd{index}_low = {result['pd'][index][0]}")
        print(f"worst_pd{index}_high = {result['pd'][index][1]}")
    for leg in LEGS:
        values = [result["worse"][leg][0] for result in results.values()]
        print(f"{leg}_min_ohm = {min(values):.3f}")
        print(f"{leg}_max_ohm = {max(values):.3f}")
    print(f"pu_rail_steps = {min(min(r['pu'][0], CODE_TOP - r['pu'][1]) for r in results.values())}")
    print(f"pd_rail_steps = {min(min(p[0], CODE_TOP - p[1]) for r in results.values() for p in r['pd'])}")
    print(f"pu_code_min = {min(r['pu'][0] for r in results.values())}")
    print(f"pu_code_max = {max(r['pu'][1] for r in results.values())}")
    print(f"pd_code_min = {min(p[0] for r in results.values() for p in r['pd'])}")
    print(f"pd_code_max = {max(p[1] for r in results.values() for p in r['pd'])}")
    print(f"trim_min = {min(r['trim'] for r in results.values())}")
    print(f"trim_max = {max(r['trim'] for r in results.values())}")
    print(f"predicted_pairs = {sum(r['predicted'] for r in results.values())}")
    print(f"searched_pairs = {sum(r['searches'] for r in results.values())}")
    print(f"walk_decisions = {sum(r['decisions'] for r in results.values())}")
    print(f"fallback_runs = {sum(r['retries'] for r in results.values())}")
    print(f"bench_temp_c = {temp:g}")
    print(f"trim_temp_c = {trim_temp:g}")
    for part in ("walk", "driver", "start"):
        print(f"{part}_cpu_s = {sum(r[f'{part}_cpu_s'] for r in results.values()):.1f}")
    print(f"cpu_per_seed_s = {cpu_s / len(results):.1f}")
    print(f"cpu_s = {cpu_s:.1f}")


def report_pair(found):
    """Figures of the pair decks, {sense: (trim, railed, threshold())}; the row takes the larger residue."""
    for sense, name in PAIR_SENSES:
        trim, railed, level = found[sense]
        print(f"pair3s_trim_{name} = {trim}")
        print(f"pair3s_railed_{name} = {int(railed)}")
        print(f"pair3s_residue_{name}_mv = {level['residue'] * 1e3:.3f}")
        print(f"pair3s_bracket_{name}_mv = {level['bracket'] * 1e3:.3f}")
    print(f"pair3s_offset_mv = {PAIR_SIGMAS * VTH_SIGMA_V * 1e3:.3f}")
    print(f"pair3s_residue_mv = {max(abs(level['residue']) for _, _, level in found.values()) * 1e3:.3f}")
    print(f"trim_step_mv = {max(level['step'] for _, _, level in found.values()) * 1e3:.4f}")


def pair_decks(header, netlist, folder, vdd, trim_temp):
    """{sense: (trim, railed, threshold())} of the trim path with the pair at PAIR_SIGMAS sigma, each sense its own deck."""
    found = {}
    for sense, name in PAIR_SENSES:
        die = pair_die(sense)
        deck = trim_deck(mismatch_header(header, 1, 0), netlist, vdd, trim_temp, {name: die}, threshold=True)
        log, _ = run_session(deck, folder, f"pair_{name}")
        read_back(log, f"tdraw_{name}", die, f"the pair deck {name}")
        found[sense] = (*pair_trim(log, name, vdd), threshold(log, name, vdd))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="leg impedance after calibration over mismatch seeds")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--temp", type=float, help="bench temperature in C (default the corner's)")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="run only the first N seeds")
    parser.add_argument("--out")
    parser.add_argument("--whole-block", action="store_true",
                        help="search each seed's trim and predict its walk starts in its own zcal session")
    args = parser.parse_args(argv)
    if not 1 <= args.seeds <= len(SEEDS):
        parser.error(f"--seeds takes 1 to {len(SEEDS)}")
    try:
        changes = spice.parse_changes(args.set)
        if args.temp is not None:
            changes["temp"] = args.temp
        header = spice.signoff_header() or spice.header(spice.corner(args.corner, **changes))
        vdd = plant.supply(header)
        temp = plant.temperature(header)
    except (spice.SpiceError, plant.PlantBenchError) as error:
        parser.error(str(error))
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "zout" / f"{args.corner}_{temp:g}").resolve()
    netlist = spice.cell_netlist()
    trim_temp = other_end(temp)

    start = spice.cpu_seconds()
    seeds = SEEDS[:args.seeds]
    try:
        paths = session_devices(netlist) + driver_devices(netlist)
        dies = {seed: draw_die(seed, paths) for seed in seeds}
        trim_paths = trim_devices(netlist)
    except (ZoutError, offsets.OffsetError, spice.SpiceError) as error:
        print(f"zout failed: {error}", file=sys.stderr)
        return 1

    # the pair at three sigma, then each seed's trim and the walk starts, one deck at a time
    found_trims, walks, cpu = dict.fromkeys(seeds), None, {}
    results, failures, cache = {}, [], {"slice": {}, "block": {}, "ladder": {}}
    try:
        mark = spice.cpu_seconds()
        pair = pair_decks(header, netlist, folder / "pair", vdd, trim_temp)
        cpu["pair"] = spice.cpu_seconds() - mark
        if not args.whole_block:
            mark = spice.cpu_seconds()
            # a trim deck a seed: eight seeds in one deck cost half as much again a decision as eight decks,
            # and source stepping failed on one such group at ss 100 C
            for seed in seeds:
                trim_die = {path: dies[seed][path] for path in trim_paths}
                log, _ = run_session(trim_deck(header, netlist, vdd, trim_temp, {seed: trim_die}), folder / f"trim{seed}", "trim")
                found_trims.update(trims(log, {seed: trim_die}, vdd))
            cpu["trim"] = spice.cpu_seconds() - mark
            mark = spice.cpu_seconds()
            log, _ = run_session(nominal_deck(mismatch_header(header, 1, 0), netlist, vdd, temp), folder / "nominal", "nominal")
            walks = walk_starts(log)
            cache["block"].update(harvested(log))
            cpu["nominal"] = spice.cpu_seconds() - mark
    except (spice.SpiceError, ZoutError) as error:
        print(f"zout failed before the seed sessions: {error}", file=sys.stderr)
        return 1

    for seed in seeds:
        try:
            results[seed] = run_seed(header, netlist, folder, seed, vdd, temp, cache, dies[seed], found_trims[seed], walks)
        except (spice.SpiceError, ZoutError) as error:
            failures.append(f"seed {seed}: {error}")
            print(f"zout: {failures[-1]}", file=sys.stderr, flush=True)
            continue
        print(describe(seed, results[seed], trim_temp), flush=True)
    cpu_s = spice.cpu_seconds() - start
    if failures:
        print(f"zout failed on {len(failures)} of {args.seeds} seeds at {temp:g} C after {cpu_s:.1f} CPU s:", file=sys.stderr)
        for line in failures:
            print(f"  {line}", file=sys.stderr)
        return 1
    try:
        sigma = sigmas({seed: result["draws"] for seed, result in results.items()})
    except ZoutError as error:
        print(f"zout failed: {error}", file=sys.stderr)
        return 1
    report(results, sigma, temp, trim_temp, cpu_s)
    report_pair(pair)
    for name in ("pair", "trim", "nominal"):
        print(f"{name}_deck_cpu_s = {cpu.get(name, 0.0):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(spice.with_cpu(main()))
