import argparse
import json
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model.plant import CODES, REPLICA_LEGS, TRIMS, Plant

from . import spice

TEMPS = (0.0, 100.0)
SUPPLY_RATIOS = (0.95, 1.0, 1.05)
# drops across a leg in 32nds of the supply, so one dc sweep of the output gives every drop
DROP_STEPS = 32
OPTIONS = ".options klu rshunt=1e9"
# at ff a 10 ps limit read a threshold shift of 1.1 mV after a forced decision where 3 ps and 5 ps read none,
# moved the threshold by 0.28 mV, and stopped the trim train on a time step too small; 5 ps read as 3 ps did
MAX_STEP = "5p"
WORD_NS = 1.28
# decisions a search takes on the threshold, from a window of plus and minus SEARCH_V
SEARCH_V = 16e-3
SEARCH_STEPS = 11
# input for a forced decision in a train, far outside the memory
FORCE_V = 10e-3
# cal_sel 01 path: the replica pull-up and rext in parallel behind the rext pad
RIN_OHM = 100
TRAIN_INPUTS = (1, -1, -1, 1, 1)
TRAIN_STEPS = 8
TRAIN_WINDOW_V = 3e-3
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
    sparse = text.replace(OPTIONS, ".options rshunt=1e9").replace(f" 0 {MAX_STEP}\n", f" 0 {RETRY_STEP}\n")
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
    lines = supply_lines(vdd) + ["vsweep sweep 0 0"]
    for code in range(CODES):
        bits = " ".join("hi" if (code >> bit) & 1 else "lo" for bit in (3, 2, 1, 0))
        for side, data, meter in (("u", "hi", f"vmu{code} ou{code} sweep 0"), ("d", "lo", f"vmd{code} sweep od{code} 0")):
            gates = " ".join(f"g{kind}{side}{code}_{branch}" for kind in "pn" for branch in (4, 3, 2, 1, 0))
            lines.append(f"xpre{side}{code} {data} {bits} {bits} {gates} vdd_cal 0 predrv")
            lines.append(f"xleg{side}{code} {gates} o{side}{code} vdd_drv 0 sstslice")
            lines.append(meter)
    return "\n".join(lines)


def legs(header, netlist, folder, vdds):
    """Large-signal resistance of four legs, [temp][vdd][code][drop], for each side."""
    currents = " ".join(f"i(vm{side}{code})" for side in "ud" for code in range(CODES))
    control = ["set wr_singlescale", "set wr_vecnames"]
    for temp_index, temp in enumerate(TEMPS):
        control.append(f"option temp={temp}")
        for vdd_index, vdd in enumerate(vdds):
            control += alter_supply(vdd)
            control.append(f"dc vsweep 0 {vdd} {vdd / DROP_STEPS}")
            control.append(f"wrdata legs_{temp_index}_{vdd_index}.txt {currents}")
    run(deck("replica legs", header, netlist, legs_body(vdds[0]), "\n".join(control)), folder, "legs")

    shape = (len(TEMPS), len(vdds), CODES, DROP_STEPS)
    result = {"pu": np.zeros(shape), "pd": np.zeros(shape)}
    for temp_index in range(len(TEMPS)):
        for vdd_index, vdd in enumerate(vdds):
            table = read_table(Path(folder) / f"legs_{temp_index}_{vdd_index}.txt", 1 + 2 * CODES)
            if table.shape[0] != DROP_STEPS + 1:
                raise PlantBenchError(f"leg sweep {temp_index}, {vdd_index} has {table.shape[0]} points")
            drops = np.arange(1, DROP_STEPS + 1) * vdd / DROP_STEPS
            for code in range(CODES):
                up = table[::-1, 1 + code][1:]
                down = table[:, 1 + CODES + code][1:]
                if np.any(up <= 0) or np.any(down <= 0):
                    raise PlantBenchError(f"a leg at code {code} carries no current at some drop")
                # one leg measured, four in a replica
                result["pu"][temp_index, vdd_index, code] = drops / up / REPLICA_LEGS
                result["pd"][temp_index, vdd_index, code] = drops / down / REPLICA_LEGS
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
    control = []
    for temp_index, temp in enumerate(TEMPS):
        control += [f"option temp={temp}", f"set low = {-SEARCH_V}", f"set high = {SEARCH_V}",
                    f"repeat {SEARCH_STEPS}",
                    "let middle = ($low + $high) / 2", "set middle = $&middle",
                    f"let level = {trimref[temp_index]} + $middle", "alter vin dc = $&level",
                    f"tran 1p 0.5n 0 {MAX_STEP}",
                    "meas tran q find v(cmp_out) at=0.45n",
                    "let decided = q",
                    f"if decided > {vdd / 2}", "set high = $middle", "else", "set low = $middle", "end",
                    "let difference = v(cmp_in)[0] - v(trimref)[0]",
                    f"echo decision_{temp_index} = $middle $&decided $&difference",
                    "destroy all", "end"]
    # the clock rises once in every run, so each run decides once from the operating point
    body = comparator_body(vdd, 32, 0, "0", "pwl(0 0 50p 0 65p 1)")
    log = run(deck("comparator threshold", header, netlist, body, "\n".join(control)), folder, "threshold")
    result = []
    for temp_index in range(len(TEMPS)):
        steps = re.findall(rf"(?m)^decision_{temp_index} = (\S+) (\S+) (\S+)\s*$", log)
        if len(steps) != SEARCH_STEPS:
            raise PlantBenchError(f"threshold search at {TEMPS[temp_index]} C printed {len(steps)} of {SEARCH_STEPS} decisions")
        ones = [float(difference) for _, decided, difference in steps if float(decided) > vdd / 2]
        zeros = [float(difference) for _, decided, difference in steps if float(decided) <= vdd / 2]
        if not ones or not zeros:
            raise PlantBenchError(f"comparator threshold at {TEMPS[temp_index]} C lies outside {SEARCH_V * 1e3:g} mV")
        # the input difference at the operating point, between the lowest 1 and the highest 0
        result.append((min(ones) + max(zeros)) / 2)
    return result


def pattern_source(period_ns, inputs):
    # each level is set 50 ps after the falling clock edge before its decision
    points = [(0.0, inputs[0])]
    for index, level in enumerate(inputs[1:], start=1):
        start = 0.05 + (index - 1) * period_ns + period_ns / 2 + 0.05
        points += [(start, inputs[index - 1]), (start + 0.015, level)]
    return "pwl(" + " ".join(f"{when:.4f}n {level * FORCE_V:g}" for when, level in points) + ")"


def clock_source(period_ns):
    return f"pulse(0 1 50p 15p 15p {period_ns / 2 - 0.015:.4f}n {period_ns}n)"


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
                    f"tran 1p {stop:.4f}n 0 {MAX_STEP}", "let difference = v(cmp_in) - v(trimref)"]
        for index in range(len(inputs)):
            edge = 0.05 + index * period_ns
            control.append(f"meas tran vd_{temp_index}_{index} find difference at={edge - 0.005:.4f}n")
            control.append(f"meas tran q_{temp_index}_{index} find v(cmp_out) at={edge + 0.4:.4f}n")
        control.append("destroy all")
    body = comparator_body(vdd, 32, 0, pattern_source(period_ns, inputs), clock_source(period_ns))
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
    # the legs run beside the reference and threshold, and the trim train beside the loop train
    with ThreadPoolExecutor(max_workers=1) as beside:
        replica_run = beside.submit(legs, header, netlist, folder, vdds)
        reference = ladder(header, netlist, folder, vdds)
        nominal = list(SUPPLY_RATIOS).index(1.0)
        offset = threshold(header, netlist, folder, vdd, reference["trimref_v"][:, nominal, 32])
        replica = replica_run.result()
        trim_run = beside.submit(train, header, netlist, folder, vdd, 8 * WORD_NS, "train_trim", TRAIN_INPUTS[:3], offset)
        loop = train_thresholds(header, netlist, folder, vdd, 2 * WORD_NS, offset, "train_loop")
        memory_trim = trim_run.result()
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
    levels += [("main", 1), ("pre", 0), ("post", 0)]
    body = "\n".join([f"vdrv vdd_drv 0 {vdd}", f"vpre vdd_pre 0 {vdd}", deckparts.static_sources(levels),
                      deckparts.blocks("driver"),
                      "xdrv main pre post " + " ".join(f"sel{index}" for index in range(31, -1, -1)),
                      "+ pu3 pu2 pu1 pu0 pd3 pd2 pd1 pd0 txp txn vdd_drv vdd_pre 0 driver",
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
                     window=TRAIN_WINDOW_V):
    """Threshold of the second decision of a train after a forced 1 and after a forced 0, for each temperature.

    The first decision is forced FORCE_V away and the input steps to the level under test 50 ps
    after the falling clock edge. Returns [(after_one, after_zero)] in volts of v(cmp_in) - v(trimref).
    """
    stop = 0.05 + period_ns + 0.45
    switch = 0.05 + period_ns / 2 + 0.05
    control = []
    for temp_index, temp in enumerate(temps):
        control += [f"option temp={temp}", "op", "let trim_dc = v(trimref)", "set vtrim = $&trim_dc", "destroy all"]
        for first in (1, -1):
            label = f"one_{temp_index}" if first > 0 else f"zero_{temp_index}"
            control += [f"set low = {centres[temp_index] - window}", f"set high = {centres[temp_index] + window}",
                        f"repeat {steps}",
                        "let middle = ($low + $high) / 2", "set middle = $&middle",
                        "let level = $vtrim + $middle", "alter vin dc = $&level",
                        f"alter vpattern pwl = [ 0 {first * FORCE_V} {switch:.4f}n {first * FORCE_V} {switch + 0.015:.4f}n 0 ]",
                        f"tran 1p {stop:.4f}n 0 {MAX_STEP}",
                        "meas tran first find v(cmp_out) at=0.45n",
                        f"meas tran second find v(cmp_out) at={stop - 0.05:.4f}n",
                        "let decided = second", "let forced = first",
                        f"if decided > {vdd / 2}", "set high = $middle", "else", "set low = $middle", "end",
                        f"echo {label} = $middle $&forced $&decided", "destroy all", "end"]
    body = comparator_body(vdd, 32, 0, "pwl(0 0 1n 0)", clock_source(period_ns))
    text = deck(f"comparator train at {period_ns} ns", header, netlist, body, "\n".join(control))
    log = run(text, folder, name)

    result = []
    for temp_index, temp in enumerate(temps):
        pair = []
        for first in (1, -1):
            label = f"one_{temp_index}" if first > 0 else f"zero_{temp_index}"
            found = re.findall(rf"(?m)^{label} = (\S+) (\S+) (\S+)\s*$", log)
            if len(found) != steps:
                raise PlantBenchError(f"train {name} at {temp} C printed {len(found)} of {steps} decisions after {label}")
            if any((float(forced) > vdd / 2) != (first > 0) for _, forced, _ in found):
                raise PlantBenchError(f"train {name} at {temp} C: a forced decision came out wrong")
            ones = [float(level) for level, _, decided in found if float(decided) > vdd / 2]
            zeros = [float(level) for level, _, decided in found if float(decided) <= vdd / 2]
            if not ones or not zeros:
                raise PlantBenchError(f"train {name} at {temp} C: the threshold after {label} lies outside "
                                      f"{window * 1e3:g} mV of {centres[temp_index] * 1e3:.3f} mV")
            pair.append((min(ones) + max(zeros)) / 2)
        result.append(tuple(pair))
    return result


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
    parser.add_argument("--cases", default=None, metavar="JSON",
                        help="also record the plant and decisions of the zcal block near each flip")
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
        if args.cases:
            rows = recorded_decisions(header, spice.cell_netlist(), folder / "cases", plant)
            command = " ".join(["python3 -m benches.plant", "--corner", args.corner] + [f"--set {item}" for item in args.set]
                               + ["--cases", args.cases])
            Path(args.cases).write_text(json.dumps({"written_by": command, "plant": data, "decisions": rows}) + "\n")
            for row in rows:
                print(row)
    except (spice.SpiceError, PlantBenchError) as error:
        print(error, file=sys.stderr)
        return 1
    print(f"total_cpu_s = {spice.child_cpu_seconds():.1f}")
    print(f"written {folder / 'plant.json'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
