import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

from model.plant import CODES, REPLICA_LEGS, TRIMS, Plant

from . import spice

TEMPS = (0.0, 100.0)
SUPPLY_RATIOS = (0.95, 1.0, 1.05)
# drops across a leg in 32nds of the supply, so one dc sweep of the output gives every drop
DROP_STEPS = 32
# noopiter sends each operating point straight to gmin stepping, because the direct solve never converged in
# these decks and spent 100 iterations first (the same solution in 75 iterations against 176)
OPTIONS = ".options klu rshunt=1e9 noopiter"
# at ff a 10 ps limit read a threshold shift of 1.1 mV after a forced decision where 3 ps and 5 ps read none,
# moved the threshold by 0.28 mV, and stopped the trim train on a time step too small; 5 ps read as 3 ps did
MAX_STEP = "5p"
# the train clocks repeat their high level at these times after each rising edge (ps after the edge ends).
# Each point is a breakpoint, after which ngspice cuts its step, so the regeneration is taken in steps of a
# picosecond or two and only the idle part of a period runs at the train's own limit.
CLOCK_HOLDS_PS = (5, 10, 15, 20, 25, 35, 45, 65)
# with the held clock the trim train at 40 ps read the 5 ps residue, and the loop train at 10 ps the 5 ps
# thresholds within one bisection step. The loop train at 20 ps stopped on a time step too small at ss
# (doc/notes/plant_comparator-train.md, doc/notes/plant_runtime.md).
TRIM_TRAIN_STEP = "40p"
LOOP_TRAIN_STEP = "10p"
WORD_NS = 1.28
# decisions a search takes on the threshold, from a window of plus and minus SEARCH_V
SEARCH_V = 16e-3
SEARCH_STEPS = 11
# grid steps of the first search on either side of zero; the whole window is searched only when every
# decision of it comes out alike
OFFSET_CELLS = 16
# input for a forced decision in a train, far outside the memory
FORCE_V = 10e-3
# cal_sel 01 path: the replica pull-up and rext in parallel behind the rext pad
RIN_OHM = 100
TRAIN_INPUTS = (1, -1, -1, 1, 1)
TRAIN_STEPS = 8
TRAIN_WINDOW_V = 3e-3
# grid steps below and above the centre that the first search after a 1 covers; the threshold sat
# 0.4 to 0.8 mV (17 to 35 steps) above the first decision's at every corner
AFTER_ONE_CELLS = (16, 48)
# the search after a 0 starts from the one after a 1, which lay within a grid step of it at tt and ff
NARROW_STEPS = 4
RETRY_STEP = "3p"


# the cells that the plant's decks instantiate: the replica legs and the comparator path
CELLS = ("predrv", "sstslice", "inv", "refdiv", "trimdac", "tgate", "strongarm", "pad")


class PlantBenchError(RuntimeError):
    pass


def supply(header):
    found = re.search(r"(?im)^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header)
    if not found:
        raise PlantBenchError("the corner header sets no .param vdd")
    return float(found[1])


def temperature(header):
    found = re.search(r"(?im)^\.temp\s+([0-9.eE+-]+)", header)
    if not found:
        raise PlantBenchError("the corner header sets no .temp")
    return float(found[1])


def process(header):
    found = re.search(r"7nm_(\w+)\.pm", header)
    return found[1].lower() if found else ""


def deck(title, header, netlist, body, control):
    return f"* {title}\n{header}\n{netlist}\n{body}\n{OPTIONS}\n.control\n{control}\n.endc\n"


def supply_lines(vdd):
    # the logic's static levels reach the block through a register's output and a route; with no
    # capacitance on them the tie nets stalled ngspice on a time step too small at ff
    return [f"vdrv vdd_drv 0 {vdd}", f"vcal vdd_cal 0 {vdd}", "rhi vdd_cal hi 200", "rlo lo 0 200",
            "chi hi 0 2f", "clo lo 0 2f"]


def run(text, folder, name):
    # klu lost the operating point of a few decks at ff 0 C where the default solver finds it
    sparse = re.sub(r"(?m)^(tran 1p \S+ 0) \S+$", rf"\1 {RETRY_STEP}", text.replace(OPTIONS, ".options rshunt=1e9"))
    return spice.run_retried([(text, name), (sparse, f"{name}_fine")], folder)


def alter_supply(vdd):
    return [f"alter vdrv dc = {vdd}", f"alter vcal dc = {vdd}"]


def read_table(path, columns):
    if not Path(path).is_file():
        raise PlantBenchError(f"ngspice wrote no table {path}")
    rows = [line.split() for line in Path(path).read_text().split("\n")[1:] if line.strip()]
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise PlantBenchError(f"unreadable table {path}") from None
    if table.ndim != 2 or table.shape[1] != columns:
        raise PlantBenchError(f"table {path} has shape {table.shape}, not {columns} columns")
    return table


def need(found, name):
    if name not in found:
        raise PlantBenchError(f"ngspice printed no {name}")
    return found[name]


# replica legs
def legs_body(vdd):
    # vcal follows vdrv and the output is a share of it, so one nested dc sweep covers every supply
    lines = ["vcal vdd_cal vdd_drv 0" if line.startswith("vcal ") else line for line in supply_lines(vdd)]
    lines += ["vshare share 0 0", "bsweep sweep 0 v = v(share) * v(vdd_drv)"]
    for code in range(CODES):
        bits = " ".join("hi" if (code >> bit) & 1 else "lo" for bit in (3, 2, 1, 0))
        for side, data, meter in (("u", "hi", f"vmu{code} ou{code} sweep 0"), ("d", "lo", f"vmd{code} sweep od{code} 0")):
            gates = " ".join(f"g{kind}{side}{code}_{branch}" for kind in "pn" for branch in (4, 3, 2, 1, 0))
            lines.append(f"xpre{side}{code} {data} {bits} {bits} {gates} vdd_cal 0 predrv")
            lines.append(f"xleg{side}{code} {gates} o{side}{code} vdd_drv 0 sstslice")
            lines.append(meter)
    return "\n".join(lines)


def supply_sweep(vdds):
    """The outer sweep of vdrv over the supplies, which must be evenly spaced; none for one supply."""
    if len(vdds) == 1:
        return ""
    step = (vdds[-1] - vdds[0]) / (len(vdds) - 1)
    if step <= 0 or any(abs(vdd - (vdds[0] + index * step)) > 1e-6 for index, vdd in enumerate(vdds)):
        raise PlantBenchError(f"the supplies {vdds} are not evenly spaced upward")
    return f" vdrv {vdds[0]:.9g} {vdds[-1] + step / 2:.9g} {step:.9g}"


def legs(header, netlist, folder, vdds):
    """Large-signal resistance of four legs, [temp][vdd][code][drop], for each side."""
    currents = " ".join(f"i(vm{side}{code})" for side in "ud" for code in range(CODES))
    control = ["set wr_singlescale", "set wr_vecnames"]
    for temp_index, temp in enumerate(TEMPS):
        control.append(f"option temp={temp}")
        control.append(f"dc vshare 0 1 {1 / DROP_STEPS}{supply_sweep(vdds)}")
        control.append(f"wrdata legs_{temp_index}.txt v(vdd_drv) v(sweep) {currents}")
    run(deck("replica legs", header, netlist, legs_body(vdds[0]), "\n".join(control)), folder, "legs")

    shape = (len(TEMPS), len(vdds), CODES, DROP_STEPS)
    result = {"pu": np.zeros(shape), "pd": np.zeros(shape)}
    points = DROP_STEPS + 1
    for temp_index in range(len(TEMPS)):
        table = read_table(Path(folder) / f"legs_{temp_index}.txt", 3 + 2 * CODES)
        if table.shape[0] != len(vdds) * points:
            raise PlantBenchError(f"leg sweep {temp_index} has {table.shape[0]} points, not {len(vdds) * points}")
        for vdd_index, vdd in enumerate(vdds):
            block = table[vdd_index * points:(vdd_index + 1) * points]
            if np.any(np.abs(block[:, 1] - vdd) > 1e-6):
                raise PlantBenchError(f"leg sweep {temp_index} ran at {block[0, 1]:.6g} V, not {vdd:.6g} V")
            # drops across the pull-up from the top of the sweep down, across the pull-down from the bottom up
            up_drops = block[::-1, 1] - block[::-1, 2]
            down_drops = block[:, 2]
            for code in range(CODES):
                up = block[::-1, 3 + code][1:]
                down = block[:, 3 + CODES + code][1:]
                if np.any(up <= 0) or np.any(down <= 0):
                    raise PlantBenchError(f"a leg at code {code} carries no current at some drop")
                # one leg measured, four in a replica
                result["pu"][temp_index, vdd_index, code] = up_drops[1:] / up / REPLICA_LEGS
                result["pd"][temp_index, vdd_index, code] = down_drops[1:] / down / REPLICA_LEGS
    return result


# reference, trim and comparator
def comparator_body(vdd, trim, level, pattern, clock, select=1):
    trim_bits = " ".join("hi" if (trim >> bit) & 1 else "lo" for bit in range(5, -1, -1))
    select0, select1 = ("hi" if select & 1 else "lo"), ("hi" if select & 2 else "lo")
    lines = supply_lines(vdd) + [
        f"xinvsel0 {select0} cal_sel0b vdd_cal 0 inv",
        f"xinvsel1 {select1} cal_sel1b vdd_cal 0 inv",
        "xref ref vdd_drv 0 refdiv",
        f"xtrim ref {trim_bits} trimref vdd_drv 0 trimdac",
        f"xsel0a ref selmid cal_sel0b {select0} vdd_cal 0 tgate",
        f"xsel0b rext selmid {select0} cal_sel0b vdd_cal 0 tgate",
        f"xsel1a selmid cmp_in cal_sel1b {select1} vdd_cal 0 tgate",
        f"xsel1b pdmid cmp_in {select1} cal_sel1b vdd_cal 0 tgate",
        "xcmp cmp_in trimref cmp_clk cmp_out vdd_cal 0 strongarm",
        "xload cmp_out cmp_load vdd_cal 0 inv",
        "rpdmid pdmid 0 100",
        "Cref ref 0 {cwire}", "Ctrimref trimref 0 {cwire}", "Cselmid selmid 0 {cwire}",
        "Ccmpin cmp_in 0 {cwire}", "Cpdmid pdmid 0 {cwire}",
        f"vin in_src pattern dc {level}", f"vpattern pattern 0 {pattern}",
        f"rin in_src rext {RIN_OHM}", "xpad rext 0 pad",
        f"vunit clk_unit 0 {clock}", "bclk clk_src 0 v = v(vdd_cal) * v(clk_unit)", "rclk clk_src cmp_clk 200",
    ]
    return "\n".join(lines)


def ladder(header, netlist, folder, vdds, trim=32):
    """VS/2 reference and trimmed reference against cmp_trim, with both inputs on the ladder (cal_sel 00).

    The taps come from one operating point a condition. The selected path carries only the
    comparator's gate current, so its drop at the given trim is taken off every tap.
    """
    taps = " ".join(f"v(xtrim.tap{index})" if index != 32 else "v(ref)" for index in range(TRIMS))
    control = ["set wr_singlescale", "set wr_vecnames"]
    for temp_index, temp in enumerate(TEMPS):
        control.append(f"option temp={temp}")
        for vdd_index, vdd in enumerate(vdds):
            control += alter_supply(vdd)
            control += ["op", f"wrdata ladder_{temp_index}_{vdd_index}.txt {taps} v(trimref)", "destroy all"]
    body = comparator_body(vdds[0], trim, 0, "0", "0", select=0)
    run(deck("trimmed reference", header, netlist, body, "\n".join(control)), folder, f"ladder{trim}")

    shape = (len(TEMPS), len(vdds))
    result = {"ref_v": np.zeros(shape), "trimref_v": np.zeros(shape + (TRIMS,)), "path_v": np.zeros(shape)}
    for temp_index in range(len(TEMPS)):
        for vdd_index in range(len(vdds)):
            row = read_table(Path(folder) / f"ladder_{temp_index}_{vdd_index}.txt", TRIMS + 2)[0, 1:]
            path = row[trim] - row[TRIMS]
            result["trimref_v"][temp_index, vdd_index] = row[:TRIMS] - path
            result["ref_v"][temp_index, vdd_index] = row[32]
            result["path_v"][temp_index, vdd_index] = path
    return result


def threshold(header, netlist, folder, vdd, trimref):
    """Input difference at which a first decision from a DC start flips, for each temperature."""
    grid = 2 * SEARCH_V / 2 ** SEARCH_STEPS
    narrow = int(np.log2(2 * OFFSET_CELLS))

    def search(label, count):
        return [f"repeat {count}",
                "let middle = ($low + $high) / 2", "set middle = $&middle",
                f"let level = {trimref[temp_index]} + $middle", "alter vin dc = $&level",
                f"tran 1p 0.5n 0 {MAX_STEP}",
                "meas tran q find v(cmp_out) at=0.45n",
                "let decided = q",
                f"if decided > {vdd / 2}", "set high = $middle", "let ones = ones + 1", "else", "set low = $middle", "end",
                "let difference = v(cmp_in)[0] - v(trimref)[0]",
                f"echo {label} = $middle $&decided $&difference",
                "destroy all", "end"]

    control = []
    for temp_index, temp in enumerate(TEMPS):
        control += [f"option temp={temp}", f"set low = {-OFFSET_CELLS * grid}", f"set high = {OFFSET_CELLS * grid}", "let ones = 0"]
        control += search(f"decision_{temp_index}", narrow)
        control += [f"if ones * ({narrow} - ones) = 0", f"set low = {-SEARCH_V}", f"set high = {SEARCH_V}"]
        control += search(f"decision_{temp_index}_wide", SEARCH_STEPS) + ["end"]
    # the clock rises once in every run, so each run decides once from the operating point
    body = comparator_body(vdd, 32, 0, "0", "pwl(0 0 50p 0 65p 1)")
    log = run(deck("comparator threshold", header, netlist, body, "\n".join(control)), folder, "threshold")
    result = []
    for temp_index in range(len(TEMPS)):
        where = f"threshold search at {TEMPS[temp_index]} C"
        label = f"decision_{temp_index}"
        # the input difference at the operating point, between the lowest 1 and the highest 0
        found = flip([(difference, decided) for _, decided, difference in decisions(log, label, narrow, where)], vdd)
        wide = re.findall(rf"(?m)^{label}_wide = ", log)
        if found is None:
            found = flip([(difference, decided) for _, decided, difference in decisions(log, f"{label}_wide", SEARCH_STEPS, where)], vdd)
        elif wide:
            raise PlantBenchError(f"{where}: the whole window was searched although the narrow search flipped")
        if found is None:
            raise PlantBenchError(f"comparator threshold at {TEMPS[temp_index]} C lies outside {SEARCH_V * 1e3:g} mV")
        result.append(found)
    return result


def pattern_source(period_ns, inputs):
    # each level is set 50 ps after the falling clock edge before its decision
    points = [(0.0, inputs[0])]
    for index, level in enumerate(inputs[1:], start=1):
        start = 0.05 + (index - 1) * period_ns + period_ns / 2 + 0.05
        points += [(start, inputs[index - 1]), (start + 0.015, level)]
    return "pwl(" + " ".join(f"{when:.4f}n {level * FORCE_V:g}" for when, level in points) + ")"


def clock_source(period_ns, count, holds_ps=CLOCK_HOLDS_PS):
    """Unit clock that rises 50 ps in and count - 1 periods after, high for half a period, with 15 ps edges."""
    points = [(0.0, 0)]
    for index in range(count):
        rise = 0.05 + index * period_ns
        fall = rise + period_ns / 2
        points += [(rise, 0), (rise + 0.015, 1)] + [(rise + 0.015 + hold * 1e-3, 1) for hold in holds_ps]
        points += [(fall, 1), (fall + 0.015, 0)]
    return "pwl(" + " ".join(f"{time:.4f}n {level}" for time, level in points) + ")"


def train(header, netlist, folder, vdd, period_ns, name, inputs=TRAIN_INPUTS, centres=(0.0, 0.0)):
    """Threshold shift toward the previous decision at one decision rate, for each temperature.

    The inputs force each decision far from the threshold, about the centre (the comparator's
    threshold at that temperature, which mismatch can move by more than FORCE_V). The memory is the
    part of the input difference at the comparator, just before a clock edge, that follows the sign
    of the decision before it, at equal source levels.
    """
    stop = 0.05 + (len(inputs) - 1) * period_ns + 0.45
    control = []
    for temp_index, temp in enumerate(TEMPS):
        control += [f"option temp={temp}", "op", f"let trim_dc = v(trimref) + {centres[temp_index]}",
                    "alter vin dc = $&trim_dc",
                    f"tran 1p {stop:.4f}n 0 {TRIM_TRAIN_STEP}", "let difference = v(cmp_in) - v(trimref)"]
        for index in range(len(inputs)):
            edge = 0.05 + index * period_ns
            control.append(f"meas tran vd_{temp_index}_{index} find difference at={edge - 0.005:.4f}n")
            control.append(f"meas tran q_{temp_index}_{index} find v(cmp_out) at={edge + 0.4:.4f}n")
        control.append("destroy all")
    body = comparator_body(vdd, 32, 0, pattern_source(period_ns, inputs), clock_source(period_ns, len(inputs)))
    found = spice.measures(run(deck(f"comparator train at {period_ns} ns", header, netlist, body, "\n".join(control)), folder, name))

    memory = []
    for temp_index in range(len(TEMPS)):
        decided = [need(found, f"q_{temp_index}_{index}") > vdd / 2 for index in range(len(inputs))]
        if decided != [level > 0 for level in inputs]:
            raise PlantBenchError(f"train {name} at {TEMPS[temp_index]} C decided {decided} for inputs {list(inputs)}")
        difference = [need(found, f"vd_{temp_index}_{index}") for index in range(len(inputs))]
        # pairs at one source level, after a 1 and after a 0
        pairs = [(index, other) for index in range(1, len(inputs)) for other in range(1, len(inputs))
                 if inputs[index] == inputs[other] and decided[index - 1] and not decided[other - 1]]
        if not pairs:
            raise PlantBenchError(f"train {name} holds no pair of equal inputs after unequal decisions")
        memory.append(float(np.mean([(difference[one] - difference[zero]) / 2 for one, zero in pairs])))
    return memory


def characterise(header, netlist, folder, vdd):
    """The plant dict of one corner from its header and cell netlist.

    The decks get only the cells below CELLS, so a slip in another cell cannot reach the plant, and a
    deck that instantiates anything else stops on an unknown subcircuit."""
    folder = Path(folder)
    netlist = spice.cells_of(netlist, CELLS)
    vdds = [round(vdd * ratio, 6) for ratio in SUPPLY_RATIOS]
    replica = legs(header, netlist, folder, vdds)
    reference = ladder(header, netlist, folder, vdds)
    nominal = list(SUPPLY_RATIOS).index(1.0)
    offset = threshold(header, netlist, folder, vdd, reference["trimref_v"][:, nominal, 32])
    memory_trim = train(header, netlist, folder, vdd, 8 * WORD_NS, "train_trim", TRAIN_INPUTS[:3], offset)
    loop = train_thresholds(header, netlist, folder, vdd, 2 * WORD_NS, offset, "train_loop")
    data = {
        "corner": process(header),
        "nominal_vdd": vdd,
        "nominal_temp": temperature(header),
        "temps_c": list(TEMPS),
        "vdds": vdds,
        "drops": [step / DROP_STEPS for step in range(1, DROP_STEPS + 1)],
        "replica_pu_ohm": replica["pu"].tolist(),
        "replica_pd_ohm": replica["pd"].tolist(),
        "ref_v": reference["ref_v"].tolist(),
        "trimref_v": reference["trimref_v"].tolist(),
        "offset_v": offset,
        "memory_trim_v": memory_trim,
        "loop_after_one_v": [one for one, _ in loop],
        "loop_after_zero_v": [zero for _, zero in loop],
    }
    Plant.from_dict(data)
    return data


def divider_check(header, netlist, folder, plant, pu=7, pd=7):
    """Replica nodes of the zcal block at one code pair against the plant, at each temperature end."""
    from . import calibrate

    vdd = plant.nominal_vdd
    control = []
    for temp_index, temp in enumerate(TEMPS):
        control += [f"option temp={temp}", "op", f"echo rext_{temp_index} = $&v(rext)",
                    f"echo pdmid_{temp_index} = $&v(xzcal.pdmid)", "alter vrep_en dc = 0", "op",
                    f"echo off_rext_{temp_index} = $&v(rext)", f"echo off_pdmid_{temp_index} = $&v(xzcal.pdmid)",
                    f"alter vrep_en dc = {vdd}"]
    control = ".control\n" + "\n".join(control) + "\n.endc"
    text = calibrate.block_text(header, netlist, calibrate.sources(vdd, 32, pu, pd, 1, 1, "0"), control)
    found = spice.measures(spice.run(text, folder, "divider"))
    rows = []
    for temp_index, temp in enumerate(TEMPS):
        rows.append({"temp_c": temp, "pu": pu, "pd": pd,
                     "rext_block_v": need(found, f"rext_{temp_index}"), "rext_plant_v": plant.rext_v(pu, temp, vdd),
                     "pdmid_block_v": need(found, f"pdmid_{temp_index}"), "pdmid_plant_v": plant.pdmid_v(pu, pd, temp, vdd),
                     "rext_off_v": need(found, f"off_rext_{temp_index}"), "pdmid_off_v": need(found, f"off_pdmid_{temp_index}")})
    return rows


def driver_check(header, netlist, folder, plant, code=7, temp=TEMPS[0]):
    """The 16-slice driver with a steady 1 in the bench load against the plant's legs."""
    from . import deckparts

    vdd = plant.nominal_vdd
    levels = deckparts.bits("pu", code, 4) + deckparts.bits("pd", code, 4) + deckparts.slice_select(0, 0)
    levels += [("main", 1), ("mainb", 0), ("pre", 0), ("preb", 1), ("post", 0), ("postb", 1)]
    body = "\n".join([f"vdrv vdd_drv 0 {vdd}", f"vpre vdd_pre 0 {vdd}", deckparts.static_sources(levels),
                      deckparts.blocks("driver"),
                      deckparts.driver_instance(),
                      "rload txp txn 100", "iprobe 0 txp dc 0"]).replace("{vdd}", str(vdd))
    step = 100e-6
    control = [f"option temp={temp}", f"dc iprobe 0 {step} {step}",
               "let txp_0 = v(txp)[0]", "let txn_0 = v(txn)[0]", "let txp_1 = v(txp)[1]", "let txn_1 = v(txn)[1]",
               "echo txp_0 = $&txp_0", "echo txn_0 = $&txn_0", "echo txp_1 = $&txp_1", "echo txn_1 = $&txn_1"]
    found = spice.measures(run(deck("driver legs", header, netlist, body, "\n".join(control)), folder, "driver"))
    txp, txn = need(found, "txp_0"), need(found, "txn_0")
    delta_p, delta_n = need(found, "txp_1") - txp, need(found, "txn_1") - txn
    load = (delta_p - delta_n) / 100
    current = (txp - txn) / 100
    plant_txp, plant_txn, _ = plant.driver_levels(code, code, temp, vdd)
    return {"code": code, "temp_c": temp, "txp_v": txp, "txn_v": txn, "plant_txp_v": plant_txp, "plant_txn_v": plant_txn,
            "pu_large_ohm": (vdd - txp) / current, "pd_large_ohm": txn / current,
            "plant_pu_large_ohm": plant.leg_resistance("pu", code, code, temp, vdd),
            "plant_pd_large_ohm": plant.leg_resistance("pd", code, code, temp, vdd),
            "pu_small_ohm": delta_p / (step - load), "pd_small_ohm": delta_n / load,
            "plant_pu_small_ohm": plant.leg_ohm("pu", code, code, temp, vdd),
            "plant_pd_small_ohm": plant.leg_ohm("pd", code, code, temp, vdd)}


def train_thresholds(header, netlist, folder, vdd, period_ns, centres, name, temps=TEMPS, steps=TRAIN_STEPS,
                     window=TRAIN_WINDOW_V, narrow=NARROW_STEPS):
    """Threshold of the second decision of a train after a forced 1 and after a forced 0, for each temperature.

    The first decision is forced FORCE_V away and the input steps to the level under test 50 ps
    after the falling clock edge. Returns [(after_one, after_zero)] in volts of v(cmp_in) - v(trimref).

    Both searches run on the grid of a bisection of the whole window in steps, from a part of it: after
    a 1 from AFTER_ONE_CELLS about the centre, and after a 0 from 2**narrow grid steps about the bracket
    found after the 1. A search whose decisions all come out alike is followed by one of the whole window.
    """
    stop = 0.05 + period_ns + 0.45
    switch = 0.05 + period_ns / 2 + 0.05
    grid = 2 * window / 2 ** steps
    below, above = AFTER_ONE_CELLS
    first_steps = int(np.log2(below + above))

    def search(label, first, count):
        return [f"repeat {count}",
                "let middle = ($low + $high) / 2", "set middle = $&middle",
                "let level = $vtrim + $middle", "alter vin dc = $&level",
                f"alter vpattern pwl = [ 0 {first * FORCE_V} {switch:.4f}n {first * FORCE_V} {switch + 0.015:.4f}n 0 ]",
                f"tran 1p {stop:.4f}n 0 {LOOP_TRAIN_STEP}",
                "meas tran first find v(cmp_out) at=0.45n",
                f"meas tran second find v(cmp_out) at={stop - 0.05:.4f}n",
                "let decided = second", "let forced = first",
                f"if decided > {vdd / 2}", "set high = $middle", "let ones = ones + 1", "else", "set low = $middle", "end",
                f"echo {label} = $middle $&forced $&decided", "destroy all", "end"]

    def narrowed(label, first, low, high, count, temp_index):
        return ([f"let narrow_low = {low}", f"let narrow_high = {high}", "set low = $&narrow_low", "set high = $&narrow_high",
                 "let ones = 0"] + search(label, first, count)
                + [f"if ones * ({count} - ones) = 0", f"set low = {centres[temp_index] - window}",
                   f"set high = {centres[temp_index] + window}"] + search(f"{label}_wide", first, steps) + ["end"])

    control = []
    for temp_index, temp in enumerate(temps):
        centre = centres[temp_index]
        control += [f"option temp={temp}", "op", "let trim_dc = v(trimref)", "set vtrim = $&trim_dc", "destroy all"]
        control += narrowed(f"one_{temp_index}", 1, centre - below * grid, centre + above * grid, first_steps, temp_index)
        control += narrowed(f"zero_{temp_index}", -1, f"$low - {2 ** (narrow - 1) - 1} * {grid}",
                            f"$high + {2 ** (narrow - 1)} * {grid}", narrow, temp_index)
    body = comparator_body(vdd, 32, 0, "pwl(0 0 1n 0)", clock_source(period_ns, 2))
    text = deck(f"comparator train at {period_ns} ns", header, netlist, body, "\n".join(control))
    log = run(text, folder, name)

    result = []
    for temp_index, temp in enumerate(temps):
        where = f"train {name} at {temp} C"
        pair = tuple(searched(log, label, count, steps, vdd, forced_one, where)
                     for label, count, forced_one in ((f"one_{temp_index}", first_steps, True), (f"zero_{temp_index}", narrow, False)))
        if any(level is None or abs(level - centres[temp_index]) > window for level in pair):
            raise PlantBenchError(f"{where}: a threshold lies outside {window * 1e3:g} mV of {centres[temp_index] * 1e3:.3f} mV")
        result.append(pair)
    return result


def searched(log, label, count, steps, vdd, forced_one, where):
    """Threshold of a narrow search of count steps, or of the whole window's search of steps that followed it."""
    found = flip_level(decisions(log, label, count, where), vdd, forced_one, where)
    wide = re.findall(rf"(?m)^{label}_wide = ", log)
    if found is None:
        return flip_level(decisions(log, f"{label}_wide", steps, where), vdd, forced_one, where)
    if wide:
        raise PlantBenchError(f"{where}: the whole window was searched after {label} although the narrow search flipped")
    return found


def decisions(log, label, count, where):
    """(level, forced, decided) of every step that a search printed under label; exactly count of them."""
    try:
        found = [tuple(float(value) for value in row) for row in re.findall(rf"(?m)^{label} = (\S+) (\S+) (\S+)\s*$", log)]
    except ValueError:
        raise PlantBenchError(f"{where} printed an unreadable decision after {label}") from None
    if len(found) != count:
        raise PlantBenchError(f"{where} printed {len(found)} of {count} decisions after {label}")
    return found


def flip_level(steps, vdd, forced_one, where):
    """Middle of the lowest level that decided 1 and the highest that decided 0, or None if all decided alike."""
    if any((forced > vdd / 2) != forced_one for _, forced, _ in steps):
        raise PlantBenchError(f"{where}: a forced decision came out wrong")
    return flip([(level, decided) for level, _, decided in steps], vdd)


def flip(steps, vdd):
    """Middle of the lowest level that decided 1 and the highest that decided 0, from (level, decided); None if all alike."""
    ones = [level for level, decided in steps if decided > vdd / 2]
    zeros = [level for level, decided in steps if decided <= vdd / 2]
    if not ones or not zeros:
        return None
    return (min(ones) + max(zeros)) / 2


def ladder_check(header, netlist, folder, plant, trims=(0, 63)):
    """Trimmed reference at other trims against the table taken at trim 32, worst difference in volts."""
    worst = 0.0
    for trim in trims:
        direct = ladder(header, netlist, Path(folder) / f"ladder{trim}", list(plant.vdds), trim)
        worst = max(worst, float(np.max(np.abs(direct["trimref_v"][:, :, trim] - plant.trimref[:, :, trim]))))
    return worst


def recorded_decisions(header, netlist, folder, plant):
    """Decisions of the zcal block on transistors, a first decision from a DC start, near each flip."""
    from . import calibrate

    temp = temperature(header)
    vdd = plant.nominal_vdd
    trim = plant.trim(temp, vdd)
    codes = plant.settled_codes(trim, temp, vdd)
    if codes["pu"] is None or codes["pd"] is None:
        raise PlantBenchError(f"the plant holds a code at a rail at {temp} C: {codes}")
    pu = codes["pu"][0]
    cases = [(0, trim - 1, pu, 7), (0, trim + 1, pu, 7), (1, trim, codes["pu"][0], 7), (1, trim, codes["pu"][1], 7),
             (2, trim, pu, codes["pd"][0]), (2, trim, pu, codes["pd"][1])]
    comparator = calibrate.Comparator(header, netlist, folder)
    rows = []
    for select, trim_code, pu_code, pd_code in cases:
        decided = comparator.compare(trim_code, pu_code, pd_code, select, 1)[0]
        rows.append({"cal_sel": select, "trim": trim_code, "pu": pu_code, "pd": pd_code, "temp_c": temp, "vdd": vdd,
                     "transistor": bool(decided), "plant": plant.decision(select, trim_code, pu_code, pd_code, temp, vdd)})
    return rows


def summary(plant):
    lines = []
    vdd = plant.nominal_vdd
    for temp in TEMPS:
        trim = plant.trim(temp, vdd)
        codes = plant.settled_codes(trim, temp, vdd)
        lines.append(f"{temp:g} C: trim {trim}, pu pair {codes['pu']}, pd pair {codes['pd']}, "
                     f"replica pu/pd at code 7 and VS/2 {plant.resistance('pu', 7, temp, vdd, vdd / 2):.1f}/"
                     f"{plant.resistance('pd', 7, temp, vdd, vdd / 2):.1f} ohm, "
                     f"leg pu/pd at code 7 {plant.leg_ohm('pu', 7, 7, temp, vdd):.1f}/{plant.leg_ohm('pd', 7, 7, temp, vdd):.1f} ohm, "
                     f"offset {plant.offset_v(temp, vdd) * 1e3:.3f} mV, "
                     f"memory word/8 {plant.memory(0, temp) * 1e3:.3f} mV, "
                     f"word/2 after 1 and after 0 {plant.threshold_v(1, temp, True) * 1e3:.3f} "
                     f"and {plant.threshold_v(1, temp, False) * 1e3:.3f} mV")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="calibration plant of one corner from its transistors")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE")
    parser.add_argument("--out", default=None)
    parser.add_argument("--check", action="store_true",
                        help="also compare the plant with the zcal block, the whole driver, a word/8 train and other trims")
    args = parser.parse_args(argv)
    try:
        changes = spice.parse_changes(args.set)
        header = spice.signoff_header() or spice.header(spice.corner(args.corner, **changes))
    except spice.SpiceError as error:
        parser.error(str(error))
    folder = Path(args.out or spice.ROOT / "build" / "plant" / args.corner)
    try:
        data = characterise(header, spice.cell_netlist(), folder, supply(header))
    except (spice.SpiceError, PlantBenchError) as error:
        print(error, file=sys.stderr)
        return 1
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "plant.json").write_text(json.dumps(data) + "\n")
    plant = Plant.from_dict(data)
    print(f"characterisation_cpu_s = {spice.child_cpu_seconds():.1f}")
    print(summary(plant), flush=True)
    try:
        if args.check:
            checks = {"divider": divider_check(header, spice.cell_netlist(), folder / "check", plant),
                      "driver": driver_check(header, spice.cell_netlist(), folder / "check", plant),
                      "trim_train": train_thresholds(header, spice.cell_netlist(), folder / "check", plant.nominal_vdd,
                                                     8 * WORD_NS, list(plant.offset), "train_trim_check", TEMPS[:1],
                                                     window=1e-3),
                      "ladder_worst_v": ladder_check(header, spice.cell_netlist(), folder / "check", plant)}
            (folder / "check.json").write_text(json.dumps(checks, indent=1) + "\n")
            print(json.dumps(checks, indent=1))
    except (spice.SpiceError, PlantBenchError) as error:
        print(error, file=sys.stderr)
        return 1
    print(f"total_cpu_s = {spice.child_cpu_seconds():.1f}")
    print(f"written {folder / 'plant.json'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
