import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import spice

# process, then the corner's changes, inside 0.665 to 0.735 V, 0 to 100 C and rspread 0.85 to 1.15
CASES = {
    "ss_cold": ("ss", {"vdd": 0.665, "temp": 0, "rspread": 1.15}),
    "ff_hot": ("ff", {"vdd": 0.665, "temp": 100, "rspread": 0.85}),
    "ss_rlow": ("ss", {"vdd": 0.665, "temp": 100, "rspread": 0.85}),
    "ff_rhigh": ("ff", {"vdd": 0.735, "temp": 0, "rspread": 1.15}),
}
LOCKED = ("tt", "ss", "ff")

START_CYCLES = 9
MIN_BITS = 90
MIN_SWING_MV = 360
MAX_EDGE_PS = 15
TRIM_REACH_MV = 70
LEG_OHM = 50.0
REPLICA_OHM = 200.0
TOP_CODE = 15
FFEMUX_LATCHES = ("main0", "pre0", "post0", "main1", "pre1", "post1",
                  "main2", "pre2", "post2", "main3", "pre3", "post3")


class Result:
    def __init__(self, figures, failures):
        self.figures = figures
        self.failures = failures

    @property
    def passed(self):
        return not self.failures


def need(found, *names):
    missing = [name for name in names if name not in found]
    if missing:
        raise spice.SpiceError(f"the log has no {', '.join(missing)}")
    return [found[name] for name in names]


def pull_up_code(rext7_mv, rext8_mv, supply_mv):
    """Unquantised pull-up code at which the four-slice replica meets 200 ohm, from rext at codes 7 and 8."""
    def conductance(rext_mv):
        if not 0 < rext_mv < supply_mv:
            raise ValueError(f"rext at {rext_mv} mV lies outside the supply of {supply_mv} mV")
        return rext_mv / (REPLICA_OHM * (supply_mv - rext_mv))

    low, high = conductance(rext7_mv), conductance(rext8_mv)
    if high <= low:
        raise ValueError("the replica does not get stronger from code 7 to code 8")
    return 7 + (1 / REPLICA_OHM - low) / (high - low)


def pull_down_code(ohms):
    """Unquantised pull-down code at which the leg meets 50 ohm, from its resistance at codes 0 to 15."""
    if len(ohms) != TOP_CODE + 1:
        raise ValueError(f"{len(ohms)} pull-down resistances, not {TOP_CODE + 1}")
    conductances = [1 / ohm for ohm in ohms]
    if any(later <= earlier for earlier, later in zip(conductances, conductances[1:])):
        raise ValueError("the pull-down does not get stronger with every code")
    target = 1 / LEG_OHM

    # linear in conductance, extrapolated from the end pair when 50 ohm is out of range
    index = 0
    while index < TOP_CODE - 1 and conductances[index + 1] < target:
        index += 1
    low, high = conductances[index], conductances[index + 1]
    return index + (target - low) / (high - low)


def rail_margin(code):
    return min(code, TOP_CODE - code)


def judge_startup(found):
    start, restart, high, low, delay = need(found, "start_cycles", "restart_cycles", "held_high_cycles",
                                            "held_low_cycles", "start_delay_ps")
    counts = (("start", start), ("restart", restart), ("held high", high), ("held low", low))
    failures = [f"{name} {value:g}, not {START_CYCLES}" for name, value in counts if value != START_CYCLES]
    return Result({"start, restart, held high, held low cycles": f"{start:g}, {restart:g}, {high:g}, {low:g}",
                   "delay": f"{delay:.0f} ps"}, failures)


def judge_ser16to4(found):
    errors, settle, early = need(found, "lane_errors", "lane_settle_ps", "lane_early_ps")
    failures = [f"{errors:g} lane errors"] if errors else []
    return Result({"lane errors": f"{errors:g}", "lane edges after ck0": f"{early:.0f} to {settle:.0f} ps"},
                  failures)


def judge_ffemux(found):
    errors = need(found, "main_errors", "pre_errors", "post_errors")
    bits, slot_min, slot_max = need(found, "bits_compared", "slot_min_ps", "slot_max_ps")
    setups = need(found, *(f"setup_{latch}_ps" for latch in FFEMUX_LATCHES))
    holds = need(found, *(f"hold_{latch}_ps" for latch in FFEMUX_LATCHES))
    setup, hold = min(setups), min(holds)
    setup_at = FFEMUX_LATCHES[setups.index(setup)]
    hold_at = FFEMUX_LATCHES[holds.index(hold)]
    failures = []
    if sum(errors):
        failures.append(f"{sum(errors):g} stream errors")
    if bits < MIN_BITS:
        failures.append(f"only {bits:g} bits compared")
    if setup <= 0 or hold <= 0:
        failures.append(f"setup {setup:.1f} ps at {setup_at}, hold {hold:.1f} ps at {hold_at}")
    figures = {"errors (main, pre, post)": ", ".join(f"{value:g}" for value in errors),
               "bits": f"{bits:g}",
               "setup, hold": f"{setup:.1f} ps ({setup_at}), {hold:.1f} ps ({hold_at})",
               "single bits": f"{slot_min:.1f} to {slot_max:.1f} ps"}
    return Result(figures, failures)


def judge_driver(found):
    swing, edge, pull_up, pull_down = need(found, "vppd_mv", "edge_ps", "z_pu_ohm", "z_pd_ohm")
    failures = []
    if swing < MIN_SWING_MV:
        failures.append(f"swing {swing:.0f} mVppd")
    if edge >= MAX_EDGE_PS:
        failures.append(f"edge {edge:.1f} ps")
    figures = {"swing": f"{swing:.0f} mVppd", "edge": f"{edge:.1f} ps",
               "legs at code 7": f"{pull_up:.1f}, {pull_down:.1f} ohm"}
    return Result(figures, failures)


def judge_pdstep(found):
    ohms = need(found, *(f"r_pd{code}_ohm" for code in range(TOP_CODE + 1)))
    pull_up, pu_change, pd_change = need(found, "r_pu7_ohm", "pu_change_pct", "pd_change_pct")
    failures = []
    if abs(pu_change) > 0.1:
        failures.append(f"pull-up moved {pu_change:.2f}%")
    try:
        code = pull_down_code(ohms)
    except ValueError as error:
        return Result({"pull-down change": f"{pd_change:.1f}%"}, failures + [str(error)])
    if not 0 <= code <= TOP_CODE:
        failures.append(f"pull-down needs code {code:.1f}")
    figures = {"pull-up change": f"{pu_change:.2f}%", "pull-down change": f"{pd_change:.1f}%",
               "pull-up at code 7": f"{pull_up:.1f} ohm",
               "pull-down code for 50 ohm": f"{code:.1f} ({rail_margin(code):.1f} from a rail)"}
    return Result(figures, failures)


def judge_zcal(found):
    decisions, lone = need(found, "cmp_decisions_ok", "lone_1mv_ok")
    step, span, low = need(found, "trim_step_mv", "trim_span_mv", "trim_low_mv")
    rext7, rext8, supply = need(found, "rext_code7_mv", "rext_code8_mv", "half_supply_mv")
    failures = []
    if decisions != 4:
        failures.append(f"{decisions:g} of 4 trimmed decisions right")
    if lone != 4:
        failures.append(f"{lone:g} of 4 decisions at 1 mV right")
    high = low + span
    if low > -TRIM_REACH_MV or high < TRIM_REACH_MV:
        failures.append(f"trim reaches {low:.0f} to {high:.0f} mV")
    try:
        code = pull_up_code(rext7, rext8, 2 * supply)
    except ValueError as error:
        failures.append(str(error))
        code = None
    if code is not None and not 0 <= code <= TOP_CODE:
        failures.append(f"pull-up needs code {code:.1f}")
    figures = {"decisions (trim, 1 mV)": f"{decisions:g}/4, {lone:g}/4",
               "trim": f"{step:.3f} mV a step, {low:.0f} to {high:.0f} mV"}
    if code is not None:
        figures["pull-up code for 50 ohm"] = f"{code:.1f} ({rail_margin(code):.1f} from a rail)"
    return Result(figures, failures)


BENCHES = {
    "startup": ("startup.sp", judge_startup),
    "ser16to4": ("ser16to4.sp", judge_ser16to4),
    "ffemux": ("ffemux.sp", judge_ffemux),
    "driver": ("driver.sp", judge_driver),
    "pdstep": ("pdstep.sp", judge_pdstep),
    "zcal": ("zcal.sp", judge_zcal),
}


def corner_entry(case):
    if case in CASES:
        process, changes = CASES[case]
        return spice.corner(process, **changes)
    if case in LOCKED:
        return spice.corner(case)
    raise spice.SpiceError(f"no case {case!r}; the cases are {', '.join(list(CASES) + list(LOCKED))}")


def deck_text(bench, entry):
    name, _ = BENCHES[bench]
    path = Path(__file__).resolve().parent / name
    lines = path.read_text().split("\n")
    body = spice.absolute_includes("\n".join(lines[1:]), path.parent)
    return f"{lines[0]}\n{spice.header(entry)}{body}"


def run_one(bench, case, out):
    entry = corner_entry(case)
    folder = Path(out) / f"{bench}.{case}"
    began = time.time()
    try:
        log = spice.run(deck_text(bench, entry), folder, bench)
        result = BENCHES[bench][1](spice.measures(log))
    except spice.SpiceError as error:
        result = Result({}, [f"did not run: {error}"])
    return bench, case, entry, folder, result, time.time() - began


def condition(entry):
    return (f"{entry['process']} {entry['vdd']:g} V {entry['temp']:g} C "
            f"rspread {entry['params'].get('rspread', 1.0):g}")


def row(bench, case, entry, folder, result, seconds):
    figures = "; ".join(f"{name} {value}" for name, value in result.figures.items())
    verdict = "pass" if result.passed else "FAIL: " + "; ".join(result.failures)
    return (f"| {bench} | {case} | {condition(entry)} | {figures} | {verdict} | "
            f"{folder.relative_to(spice.ROOT) if folder.is_relative_to(spice.ROOT) else folder} | {seconds:.0f} s |")


def main(argv=None):
    parser = argparse.ArgumentParser(description="block benches at the crossed corners")
    parser.add_argument("--bench", action="append", choices=list(BENCHES))
    parser.add_argument("--case", action="append", help=f"{', '.join(CASES)} (default all) or a locked corner")
    parser.add_argument("--jobs", type=int, default=1, help="runs at a time (each ngspice run takes one core)")
    parser.add_argument("--out", default=str(spice.ROOT / "build" / "crossed"))
    args = parser.parse_args(argv)
    benches = args.bench or list(BENCHES)
    cases = args.case or list(CASES)
    try:
        for case in cases:
            corner_entry(case)
    except spice.SpiceError as error:
        parser.error(str(error))
    if args.jobs < 1:
        parser.error("--jobs takes 1 or more")

    print("| Bench | Case | Corner | Figures | Result | Run folder | Wall |")
    print("|---|---|---|---|---|---|---|")
    failed = 0
    jobs = [(bench, case) for case in cases for bench in benches]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for done in pool.map(lambda job: run_one(*job, args.out), jobs):
            print(row(*done), flush=True)
            failed += not done[4].passed
    print(f"{len(jobs)} runs, {failed} failed, {spice.child_cpu_seconds() / 60:.1f} CPU minutes in ngspice")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
