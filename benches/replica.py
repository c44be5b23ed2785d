import argparse
import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

from model.plant import CODES, DRIVER_LEGS, REPLICA_LEGS

from . import calibrate, crossed, deckparts, driverbench, plant, spice

TEMPS = plant.TEMPS
TOP_CODE = CODES - 1
REXT_OHM = 200.0
LOAD_OHM = 100.0
PAD = "150f"
CODE_OHM = 1000
# the driver starts from zero, because its operating point needs gmin stepping and takes about 13 s
FIRST_PS = 400
SEGMENT_PS = 300
SETTLE_PS = 50
SETTLED_SHARE = 2e-4
DRIVER_STEP = "5p"


class ReplicaError(RuntimeError):
    pass


# codes from conductance tables
def unquantised(conductances, target):
    """Code at which a leg meets the target conductance, linear between codes and extrapolated past the rails."""
    values = np.asarray(conductances, dtype=float)
    if values.shape != (CODES,) or not np.all(np.isfinite(values)):
        raise ReplicaError(f"a leg needs {CODES} finite conductances, not {values.shape}")
    if np.any(np.diff(values) <= 0):
        raise ReplicaError("the leg does not get stronger with every code")
    if not math.isfinite(target) or target <= 0:
        raise ReplicaError(f"target conductance {target!r} is not a positive number")
    low = int(np.clip(np.searchsorted(values, target) - 1, 0, CODES - 2))
    return low + (target - values[low]) / (values[low + 1] - values[low])


def dither_pair(code):
    """The two codes that the loop alternates between for an unquantised code, held inside the rails."""
    low = int(np.clip(math.floor(code), 0, TOP_CODE - 1))
    return low, low + 1


def rail_margin(codes):
    """Smallest distance of any code from either rail, in steps."""
    codes = list(codes)
    if not codes:
        raise ReplicaError("no codes to take a rail margin of")
    return min(min(code, TOP_CODE - code) for code in codes)


def worst_difference(pairs):
    """Largest |driver / replica - 1| in percent over (driver, replica) resistance pairs."""
    pairs = list(pairs)
    if not pairs:
        raise ReplicaError("no driver and replica pair to compare")
    for driver, replica in pairs:
        if not (driver > 0 and replica > 0):
            raise ReplicaError(f"resistances {driver!r} and {replica!r} are not positive")
    return max(abs(driver / replica - 1) * 100 for driver, replica in pairs)


def currents(ohms, drops, drop):
    """Current of each code's leg at one drop, linear in the drop between the swept points."""
    ohms = np.asarray(ohms, dtype=float)
    drops = np.asarray(drops, dtype=float)
    if ohms.ndim != 2 or ohms.shape != (CODES, drops.size):
        raise ReplicaError(f"leg table of shape {ohms.shape} against {drops.size} drops")
    if not 0 < drop <= drops[-1]:
        raise ReplicaError(f"drop {drop:.4g} V lies outside the swept 0 to {drops[-1]:.4g} V")
    points = np.concatenate(([0.0], drops))
    return np.array([np.interp(drop, points, np.concatenate(([0.0], drops / row))) for row in ohms])


def pull_up_code(up, drops, vdd, threshold):
    """Unquantised pull-up code at which the replica pulls rext to the threshold against 200 ohm."""
    drop = vdd - threshold
    return unquantised(currents(up, drops, drop) / drop, threshold / REXT_OHM / drop)


def pull_down_code(up, down, drops, vdd, threshold, pu_code):
    """Unquantised pull-down code at which pdmid sits at the threshold under the pull-up replica at pu_code."""
    carried = currents(up, drops, vdd - threshold)[pu_code]
    return unquantised(currents(down, drops, threshold) / threshold, carried / threshold)


def codes_at(up, down, drops, vdd, threshold):
    """Unquantised pull-up code and the pull-down code against each pull-up code of its dither pair."""
    pu = pull_up_code(up, drops, vdd, threshold)
    pd = {code: pull_down_code(up, down, drops, vdd, threshold, code) for code in dither_pair(pu)}
    return pu, pd


def crossing(up, drops, vdd, low, high, code, iterations=50):
    """Threshold inside (low, high) at which the unquantised pull-up code equals a whole code."""
    for _ in range(iterations):
        middle = (low + high) / 2
        if pull_up_code(up, drops, vdd, middle) < code:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def band_codes(up, down, drops, vdd, low, high):
    """Unquantised codes over a threshold band, ([pull-up], [pull-down]).

    The pull-down is taken against each code of the pull-up's dither pair at both ends of the band
    and, where the pull-up crosses a whole code inside the band, against both pairs at the crossing,
    because a pull-down code against a fixed pull-up code is monotonic in the threshold.
    """
    pu_codes = [pull_up_code(up, drops, vdd, level) for level in (low, high)]
    pd_codes = []
    for level, pu in zip((low, high), pu_codes):
        pd_codes += [pull_down_code(up, down, drops, vdd, level, code) for code in dither_pair(pu)]
    for whole in range(math.floor(min(pu_codes)) + 1, math.floor(max(pu_codes)) + 1):
        if not 0 <= whole <= TOP_CODE:
            continue
        level = crossing(up, drops, vdd, low, high, whole)
        for code in sorted(set(dither_pair(whole - 0.5) + dither_pair(whole))):
            pd_codes.append(pull_down_code(up, down, drops, vdd, level, code))
    return pu_codes, pd_codes


# offset trim and the loop's threshold
def trim_code(ref, trimref, offset):
    """The trim's successive approximation: the highest code whose reference still lies below the flip."""
    trim, _ = calibrate.sar(lambda code: ref - trimref[code] > offset)
    return trim


def threshold_band(trimmed, measured, trim):
    """(low, high, actual) of the level that rext and pdmid settle to.

    trimmed and measured hold ref, trimref and offset at the temperature of the trim and of the
    measurement. The trim leaves the threshold below VS/2 by a residue between zero and one step
    of the ladder, so the band runs from no residue to a full step, with the drift between the
    two temperatures carried by the actual level.
    """
    actual = measured["trimref"][trim] + measured["offset"]
    residue = trimmed["ref"] - trimmed["offset"] - trimmed["trimref"][trim]
    step = trimmed["trimref"][trim + 1] - trimmed["trimref"][trim]
    if step <= 0:
        raise ReplicaError(f"the trim ladder does not rise at code {trim}")
    if not 0 <= residue <= step * (1 + 1e-6):
        raise ReplicaError(f"trim {trim} leaves {residue * 1e3:.3f} mV, outside one step of {step * 1e3:.3f} mV")
    return actual + residue - step, actual + residue, actual


# ngspice runs
def replica_runs(header, netlist, folder, vdd, combos):
    """Replica legs of the zcal block as compared, {temp index: {(pu, pd): (pu ohm, pd ohm)}} per leg."""
    sinks = " + ".join(f"@r.xzcal.xrep2{part}.rn{branch}[i]" for part in "efgh" for branch in range(5))
    control = []
    for temp_index, temp in enumerate(TEMPS):
        control.append(f"option temp={temp}")
        for pu, pd in combos[temp_index]:
            levels = deckparts.bits("pu", pu, 4) + deckparts.bits("pd", pd, 4)
            control += [f"alter v{net} dc = {level * vdd}" for net, level in levels]
            label = f"{temp_index}_{pu}_{pd}"
            control += ["op", f"let sink = -({sinks})",
                        f"echo rext_{label} = $&v(rext)", f"echo pdmid_{label} = $&v(xzcal.pdmid)",
                        f"echo sink_{label} = $&sink", "destroy all"]
    # noopiter sends each operating point straight to gmin stepping, because the direct solve of the block never
    # converged (the same solution in 1,018 iterations against 1,730 for the eight operating points at tt)
    text = calibrate.block_text(header, netlist, calibrate.sources(vdd, 32, 7, 7, 1, 1, "0"),
                                ".control\n" + "\n".join(control) + "\n.endc", solver="klu noopiter")
    found = spice.measures(spice.run(text, folder, "replica"))
    result = {}
    for temp_index in range(len(TEMPS)):
        result[temp_index] = {}
        for pu, pd in combos[temp_index]:
            label = f"{temp_index}_{pu}_{pd}"
            rext, pdmid, sink = (plant.need(found, f"{name}_{label}") for name in ("rext", "pdmid", "sink"))
            if not (0 < rext < vdd and 0 < pdmid < vdd and sink > 0):
                raise ReplicaError(f"replica at {TEMPS[temp_index]:g} C, codes {pu} {pd}: rext {rext:.4g} V, "
                                   f"pdmid {pdmid:.4g} V, pull-down current {sink:.4g} A")
            result[temp_index][pu, pd] = ((vdd - rext) / (rext / REXT_OHM) * REPLICA_LEGS,
                                          pdmid / sink * REPLICA_LEGS)
    return result


def segment_ends(count):
    ends, end = [], FIRST_PS
    for _ in range(count):
        ends.append(end)
        end += SEGMENT_PS
    return ends


def code_steps(combos, ends, vdd):
    """PWL points (seconds, volts) of each code bit, ramped from zero and stepped at each segment's start.

    Every bit gets the same number of points, so that another temperature's codes can be altered in.
    """
    points = {}
    for segment, (pu, pd) in enumerate(combos):
        start = 0.0 if segment == 0 else ends[segment - 1] * 1e-12
        for net, level in deckparts.bits("pu", pu, 4) + deckparts.bits("pd", pd, 4):
            known = points.setdefault(net, [(0.0, 0.0)])
            if segment == 0:
                known.append((driverbench.RAMP, level * vdd))
            else:
                known += [(start, known[-1][1]), (start + driverbench.RAMP, level * vdd)]
    return points


def driver_deck(header, netlist, combos_by_temp, vdd):
    longest = max(len(combos) for combos in combos_by_temp)
    ends = segment_ends(longest)
    padded = [list(combos) + [combos[-1]] * (longest - len(combos)) for combos in combos_by_temp]
    statics = deckparts.slice_select(0, 0) + [("main", 1), ("pre", 0), ("post", 0)]
    lines = ["* driver legs, data steady", header, netlist, deckparts.blocks("driver"),
             f"vdd_drv vdd_drv 0 pwl(0 0 {driverbench.RAMP:.3e} {vdd})",
             f"vdd_pre vdd_pre 0 pwl(0 0 {driverbench.RAMP:.3e} {vdd})",
             driverbench.control_sources({net: [(0.0, level)] for net, level in statics},
                                         driverbench.SOURCE_OHM).replace("{vdd}", str(vdd))]
    for net, points in code_steps(padded[0], ends, vdd).items():
        lines += [f"v{net} {net}_src 0 pwl(" + " ".join(f"{time:.4e} {volts:g}" for time, volts in points) + ")",
                  f"r{net} {net}_src {net} {CODE_OHM}"]
    lines += [deckparts.driver_instance(),
              f"rload txp txn {LOAD_OHM:g}", f"cloadp txp 0 {PAD}", f"cloadn txn 0 {PAD}",
              driverbench.OPTIONS]

    control = []
    for temp_index, temp in enumerate(TEMPS):
        control.append(f"option temp={temp}")
        if temp_index:
            for net, points in code_steps(padded[temp_index], ends, vdd).items():
                control.append(f"alter v{net} pwl = [ " + " ".join(f"{time:.4e} {volts:g}" for time, volts in points) + " ]")
        control.append(f"tran 1p {ends[-1]}p 0 {DRIVER_STEP} uic")
        for segment in range(len(combos_by_temp[temp_index])):
            for name, when in (("end", ends[segment]), ("early", ends[segment] - SETTLE_PS)):
                for pad in ("txp", "txn"):
                    control.append(f"meas tran {pad}_{name}_{temp_index}_{segment} find v({pad}) at={when}p")
        control.append("destroy all")
    return "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc\n"


def driver_runs(header, netlist, folder, vdd, combos):
    """Legs of the 16-slice driver with data steady in the bench load, {temp index: {(pu, pd): (pu ohm, pd ohm)}} per leg."""
    combos_by_temp = [list(combos[temp_index]) for temp_index in range(len(TEMPS))]
    found = spice.measures(spice.run(driver_deck(header, netlist, combos_by_temp, vdd), folder, "driver"))
    result = {}
    for temp_index, combos_here in enumerate(combos_by_temp):
        result[temp_index] = {}
        for segment, (pu, pd) in enumerate(combos_here):
            label = f"{temp_index}_{segment}"
            txp, txn = plant.need(found, f"txp_end_{label}"), plant.need(found, f"txn_end_{label}")
            early = plant.need(found, f"txp_early_{label}") - plant.need(found, f"txn_early_{label}")
            if not 0 < txn < txp < vdd:
                raise ReplicaError(f"driver at {TEMPS[temp_index]:g} C, codes {pu} {pd}: txp {txp:.4g} V, txn {txn:.4g} V")
            if abs((txp - txn) - early) > SETTLED_SHARE * (txp - txn):
                raise ReplicaError(f"driver at {TEMPS[temp_index]:g} C, codes {pu} {pd} has not settled: "
                                   f"{early:.6f} V then {txp - txn:.6f} V")
            current = (txp - txn) / LOAD_OHM
            result[temp_index][pu, pd] = ((vdd - txp) / current * DRIVER_LEGS, txn / current * DRIVER_LEGS)
    return result


def conditions(header, netlist, folder, vdd):
    """Replica leg tables, the ladder and the comparator's threshold at each temperature end."""
    legs = plant.legs(header, netlist, folder, [vdd])
    ladder = plant.ladder(header, netlist, folder, [vdd])
    offset = plant.threshold(header, netlist, folder, vdd, ladder["trimref_v"][:, 0, 32])
    drops = np.arange(1, plant.DROP_STEPS + 1) * vdd / plant.DROP_STEPS
    ends = []
    for temp_index in range(len(TEMPS)):
        ends.append({"up": legs["pu"][temp_index, 0], "down": legs["pd"][temp_index, 0],
                     "ref": float(ladder["ref_v"][temp_index, 0]), "trimref": ladder["trimref_v"][temp_index, 0],
                     "offset": float(offset[temp_index])})
    return drops, ends


def code_range(drops, ends, vdd):
    """Trims, code figures, every unquantised code of the residue band and the settled (pu, pd) pairs at each end."""
    trims = [trim_code(end["ref"], end["trimref"], end["offset"]) for end in ends]
    figures = {f"trim_at_{temp:g}c": trims[index] for index, temp in enumerate(TEMPS)}
    codes, combos = [], []
    for temp_index, temp in enumerate(TEMPS):
        here = ends[temp_index]
        other = len(TEMPS) - 1 - temp_index
        low, high, actual = threshold_band(ends[other], here, trims[other])
        pu_codes, pd_codes = band_codes(here["up"], here["down"], drops, vdd, low, high)
        codes += pu_codes + pd_codes
        tag = f"{temp:g}c"
        figures.update({f"pu_code_low_{tag}": min(pu_codes), f"pu_code_high_{tag}": max(pu_codes),
                        f"pd_code_low_{tag}": min(pd_codes), f"pd_code_high_{tag}": max(pd_codes),
                        f"threshold_mv_{tag}": actual * 1e3})

        # where the loop settles without the residue bound
        pu, pd = codes_at(here["up"], here["down"], drops, vdd, actual)
        combos.append(sorted({(up, down) for up in dither_pair(pu) for down in dither_pair(pd[up])}))
        # the mean step against the conductance that the loop aims each replica at
        for side, table, drop, target in (("pu", here["up"], vdd - actual, actual / REXT_OHM / (vdd - actual)),
                                          ("pd", here["down"], actual, 1 / REXT_OHM)):
            conductance = currents(table, drops, drop) / drop
            figures[f"{side}_step_pct_{tag}"] = (conductance[-1] - conductance[0]) / TOP_CODE / target * 100
    figures["rail_margin_steps"] = rail_margin(codes)
    return figures, combos


def measure(header, netlist, folder):
    """({figure: value}, settled (pu, pd) pairs at each temperature end) of one corner."""
    folder = Path(folder)
    vdd = plant.supply(header)
    drops, ends = conditions(header, netlist, folder, vdd)
    figures, combos = code_range(drops, ends, vdd)

    replica = replica_runs(header, netlist, folder, vdd, combos)
    driver = driver_runs(header, netlist, folder, vdd, combos)
    pairs = []
    for temp_index, temp in enumerate(TEMPS):
        pu_pairs = [(driver[temp_index][combo][0], replica[temp_index][combo][0]) for combo in combos[temp_index]]
        pd_pairs = [(driver[temp_index][combo][1], replica[temp_index][combo][1]) for combo in combos[temp_index]]
        figures[f"pu_diff_pct_{temp:g}c"] = worst_difference(pu_pairs)
        figures[f"pd_diff_pct_{temp:g}c"] = worst_difference(pd_pairs)
        pairs += pu_pairs + pd_pairs
    figures["replica_diff_pct"] = worst_difference(pairs)
    return figures, combos


def report(figures, combos):
    lines = [f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}" for name, value in figures.items()]
    for temp_index, temp in enumerate(TEMPS):
        pairs = ", ".join(f"{pu}/{pd}" for pu, pd in combos[temp_index])
        lines.append(f"settled pu/pd at {temp:g} C: {pairs}")
    return "\n".join(lines)


# tables over several corners
def case_header(case):
    entry = crossed.corner_entry(case)
    return entry, spice.header(entry)


def run_case(case, out):
    entry, header = case_header(case)
    try:
        return case, entry, measure(header, spice.cell_netlist(), Path(out) / case)[0], None
    except (RuntimeError, ValueError) as error:
        return case, entry, None, str(error)


def table_row(case, entry, figures, error):
    if error:
        return f"| {case} | {crossed.condition(entry)} | failed: {error} |||||||"
    codes = []
    for temp in TEMPS:
        tag = f"{temp:g}c"
        codes.append(f"{figures[f'pu_code_low_{tag}']:.2f} to {figures[f'pu_code_high_{tag}']:.2f}")
        codes.append(f"{figures[f'pd_code_low_{tag}']:.2f} to {figures[f'pd_code_high_{tag}']:.2f}")
    trims = ", ".join(str(figures[f"trim_at_{temp:g}c"]) for temp in TEMPS)
    return (f"| {case} | {crossed.condition(entry)} | {trims} | " + " | ".join(codes)
            + f" | {figures['rail_margin_steps']:.2f} | {figures['replica_diff_pct']:.2f} |")


def main(argv=None):
    parser = argparse.ArgumentParser(description="unquantised code range and replica against driver legs")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE")
    parser.add_argument("--out")
    parser.add_argument("--crossed", action="store_true", help="a table at the crossed corners instead of one corner")
    parser.add_argument("--case", action="append", default=[],
                        help=f"a table at these cases: {', '.join(list(crossed.CASES) + list(crossed.LOCKED))}")
    args = parser.parse_args(argv)

    cases = args.case + (list(crossed.CASES) if args.crossed else [])
    if cases:
        try:
            for case in cases:
                crossed.corner_entry(case)
        except spice.SpiceError as error:
            parser.error(str(error))
        out = Path(args.out or spice.ROOT / "build" / "replica").resolve()
        print("| Case | Corner | Trims at 0, 100 C | PU code 0 C | PD code 0 C | PU code 100 C | PD code 100 C "
              "| Rail margin (steps) | Replica difference (%) |")
        print("|---|---|---|---|---|---|---|---|---|")
        failed = 0
        for case in cases:
            done = run_case(case, out)
            print(table_row(*done), flush=True)
            failed += done[3] is not None
        spent = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"{len(cases)} cases, {failed} failed, {(spent.ru_utime + spent.ru_stime) / 60:.1f} CPU minutes in ngspice")
        return 1 if failed else 0

    try:
        changes = spice.parse_changes(args.set)
        header = spice.signoff_header() or spice.header(spice.corner(args.corner, **changes))
    except spice.SpiceError as error:
        parser.error(str(error))
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "replica" / args.corner).resolve()
    try:
        figures, combos = measure(header, spice.cell_netlist(), folder)
    except (RuntimeError, ValueError) as error:
        print(f"replica failed: {error}", file=sys.stderr)
        return 1
    print(report(figures, combos))
    spent = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice_cpu_s = {spent.ru_utime + spent.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(spice.with_cpu(main()))
