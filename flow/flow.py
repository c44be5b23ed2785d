#!/usr/bin/env python3
import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
# signoff gives the bench one core
THREADS = 1
DERATE_PCT = 5
CLOCK = "clk_ser"
TIMING_CORNERS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}
CONSTRAINTS_CORNER = "slow"
POWER_CORNER = ("typical", "TC_NLDM_LIB_FILES")
VCD_SCOPE = "power_tb/dut"
CELL_MODELS = "platforms/asap7/verilog/stdcell"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(RuntimeError):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise FlowError(f"{name} is not on the PATH")
    return path


def read(path, what):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"the {what} {path} is missing")
    return path.read_text(errors="replace")


def tail(path, lines=15):
    try:
        return "\n".join(Path(path).read_text(errors="replace").splitlines()[-lines:])
    except OSError:
        return "(no log)"


# report parsing

def single(text, pattern, corner, what):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise FlowError(f"the {corner} timing report has {len(found)} lines of {what}, not one")
    return found[0]


def parse_derate(text, corner):
    """Early and late factors of the derate that STA holds for every cell and net delay."""
    sections = re.findall(r"^timing derate\n(.*?)^end timing derate\s*$", text, re.M | re.S)
    if len(sections) != 1:
        raise FlowError(f"the {corner} timing report has {len(sections)} sections of the timing derate, not one")
    factors = {}
    for line in sections[0].splitlines():
        match = re.fullmatch(rf"set_timing_derate -(early|late) ({NUMBER})", line.strip())
        if not match:
            raise FlowError(f"the {corner} timing report holds a derate that is not the whole design's: {line.strip()!r}")
        if match[1] in factors:
            raise FlowError(f"the {corner} timing report gives the {match[1]} derate twice")
        factors[match[1]] = float(match[2])
    missing = [side for side in ("early", "late") if side not in factors]
    if missing:
        raise FlowError(f"the {corner} timing report gives no {' or '.join(missing)} derate")
    return factors["early"], factors["late"]


def parse_constraints(text, corner):
    """Period and derate of one corner's report, as STA read them."""
    header = text.splitlines()[:1]
    if header != [f"corner {corner}"]:
        raise FlowError(f"the timing report does not start with 'corner {corner}'")
    period = float(single(text, rf"^clock {CLOCK} period ({NUMBER})\s*$", corner, f"the {CLOCK} period"))
    if period <= 0:
        raise FlowError(f"the {corner} timing report gives a {CLOCK} period of {period}")
    early, late = parse_derate(text, corner)
    return {"corner": corner, "period_ps": period, "early": early, "late": late}


def parse_timing(text, corner):
    """Period, derate and worst setup and hold slack (ps) of one corner's timing report."""
    result = parse_constraints(text, corner)
    result["setup_ps"] = float(single(text, rf"^worst slack max ({NUMBER})\s*$", corner, "worst setup slack"))
    result["hold_ps"] = float(single(text, rf"^worst slack min ({NUMBER})\s*$", corner, "worst hold slack"))
    return result


def parse_ser_d(text, corner, kind):
    """The latest or earliest ser_d arrival (ps) from the clk_ser port edge, and the port it reaches."""
    found = re.findall(rf"^ser_d {kind} ({NUMBER}) (ser_d\[\d+\])\s*$", text, re.M)
    if len(found) != 1:
        raise FlowError(f"the {corner} timing report has {len(found)} lines of the {kind} ser_d arrival, not one")
    return float(found[0][0]), found[0][1]


def parse_clock_load(text, corner):
    """Pin and wire capacitance (fF) of the clk_ser net, the larger end of each range that report_net gives."""
    load = {}
    for part in ("Pin", "Wire"):
        found = re.findall(rf"^\s*{part} capacitance:\s*({NUMBER})(?:-({NUMBER}))?\s*$", text, re.M)
        if len(found) != 1:
            raise FlowError(f"the {corner} timing report gives {len(found)} {part.lower()} capacitances of {CLOCK}, not one")
        load[part.lower()] = max(float(value) for value in found[0] if value)
    if load["pin"] <= 0 or load["wire"] < 0:
        raise FlowError(f"the {corner} timing report gives {CLOCK} a load of {load}")
    return load


def parse_checks(text, corner):
    """check_setup prints nothing for a fully constrained design."""
    problems = [line for line in text.splitlines() if line.strip()]
    if problems:
        shown = "; ".join(problems[:5])
        raise FlowError(f"check_setup at the {corner} corner: {shown}")


def shared(corners):
    """The one period and derate of all corners."""
    if not corners:
        raise FlowError("no corner was timed")
    for field in ("period_ps", "early", "late"):
        values = {result[field] for result in corners}
        if len(values) != 1:
            raise FlowError(f"the corners disagree on {field}: {sorted(values)}")
    first = corners[0]
    early_pct = round((1 - first["early"]) * 100, 6)
    late_pct = round((first["late"] - 1) * 100, 6)
    if early_pct != late_pct:
        raise FlowError(f"the early derate ({first['early']}) and the late one ({first['late']}) differ")
    return {"derate_pct": early_pct, "ser_period_ps": first["period_ps"]}


def combine(corners):
    """Worst slacks of all corners, with the one period and derate that they share."""
    figures = shared(corners)
    figures["setup_slack_ps"] = min(result["setup_ps"] for result in corners)
    figures["hold_slack_ps"] = min(result["hold_ps"] for result in corners)
    return figures


def parse_route(drc_report, route_log):
    """Violations left by the detailed router: its final count, checked against its report."""
    counts = re.findall(r"Number of violations = (\d+)", route_log)
    if not counts:
        raise FlowError("the detailed-route log gives no count of violations")
    if "Design has unrouted nets" in route_log:
        raise FlowError("the detailed-route log reports unrouted nets")
    final = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.M))
    if listed != final:
        raise FlowError(f"the detailed router counted {final} violations but its report lists {listed}")
    return final


def parse_power(text):
    """Total power in uW from the table of report_power."""
    if "(Watts)" not in text:
        raise FlowError("the power report has no table in watts")
    totals = re.findall(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})(?:\s+{NUMBER}%)?\s*$",
                        text, re.M)
    if len(totals) != 1:
        raise FlowError(f"the power report has {len(totals)} lines of totals, not one")
    internal, switching, leakage, total = map(float, totals[0])
    if total <= 0 or abs(internal + switching + leakage - total) > 0.02 * total:
        raise FlowError(f"the power report's total {total} W is not the sum of its parts")
    return total * 1e6


def parse_annotation(text):
    """Pins annotated from the VCD against all pins, from report_activity_annotation."""
    found = re.findall(r"^vcd\s+(\d+)\s*$", text, re.M)
    unannotated = re.findall(r"^unannotated\s+(\d+)\s*$", text, re.M)
    if len(found) != 1 or len(unannotated) != 1:
        raise FlowError("the activity report gives no count of pins annotated from the VCD")
    annotated = int(found[0])
    pins = annotated + int(unannotated[0])
    if annotated < 0.95 * pins:
        raise FlowError(f"the VCD annotated {annotated} of {pins} pins of the routed design")
    return annotated, pins


# tools

class Run:
    def __init__(self, work, threads=THREADS):
        self.work = Path(work).resolve()
        self.threads = threads
        self.design = self.work / "design"
        self.orfs = self.work / "orfs"
        self.config = self.design / "config.mk"
        self.cpu = {}
        self.reports = {}

    def prepare(self):
        sources = sorted((ROOT / "rtl").glob("*.sv"))
        if not sources:
            raise FlowError(f"no SystemVerilog in {ROOT / 'rtl'}")
        for folder in (self.design, self.orfs, self.work / "sta", self.work / "power"):
            if folder.exists():
                shutil.rmtree(folder)
        (self.design / "rtl").mkdir(parents=True)
        (self.work / "sta").mkdir()
        (self.work / "power").mkdir()
        for name in ("config.mk", "constraint.sdc", "post_cts.tcl"):
            shutil.copy2(FLOW / name, self.design / name)
        for source in sources:
            shutil.copy2(source, self.design / "rtl" / source.name)

    def command(self, step, args, log, env=None, cwd=None):
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(log, "w") as output:
            result = subprocess.run(args, cwd=cwd or self.work, env=env, stdout=output,
                                    stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        spent = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        self.cpu[step] = self.cpu.get(step, 0.0) + spent
        if result.returncode != 0:
            raise FlowError(f"{step} stopped with code {result.returncode}, see {log}:\n{tail(log)}")

    def make(self, targets, log):
        args = [tool("make"), f"--file={FLOW_HOME / 'Makefile'}", f"DESIGN_CONFIG={self.config}",
                f"WORK_HOME={self.orfs}", f"NUM_CORES={self.threads}", *targets]
        env = dict(os.environ, FLOW_HOME=str(FLOW_HOME))
        self.command("orfs", args, log, env=env)

    def variables(self, names):
        log = self.work / "variables.log"
        self.make([f"print-{name}" for name in names], log)
        found = {}
        for line in read(log, "variable listing").splitlines():
            name, separator, value = line.partition(": ")
            if separator and name in names:
                found[name] = value.strip()
        missing = [name for name in names if not found.get(name)]
        if missing:
            raise FlowError(f"ORFS gives no value for {', '.join(missing)}")
        return found

    def openroad(self, step, mode, corner, libs, log, **extra):
        env = dict(os.environ, THRISK_MODE=mode, THRISK_CORNER=corner, THRISK_LIBS=libs,
                   THRISK_ODB=str(self.design_db), THRISK_SDC=str(self.design / "constraint.sdc"),
                   THRISK_SPEF=str(self.work / "sta" / f"{corner}.spef"),
                   PLATFORM_DIR=self.platform, RCX_RULES=self.rcx_rules, **extra)
        args = [tool("openroad"), "-no_init", "-no_splash", "-threads", str(self.threads), "-exit",
                str(FLOW / "sta.tcl")]
        self.command(step, args, log, env=env)

    def flow(self, target="route", result="5_route.odb"):
        self.make([target], self.work / "orfs.log")
        names = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "PLATFORM_DIR", "RCX_RULES",
                 *TIMING_CORNERS.values(), POWER_CORNER[1]]
        self.vars = self.variables(names)
        self.platform = self.vars["PLATFORM_DIR"]
        self.rcx_rules = self.vars["RCX_RULES"]
        self.design_db = Path(self.vars["RESULTS_DIR"]) / result
        if not self.design_db.is_file():
            raise FlowError(f"ORFS finished without the design {self.design_db}")

    def violations(self):
        report = read(Path(self.vars["REPORTS_DIR"]) / "5_route_drc.rpt", "detailed-route report")
        log = read(Path(self.vars["LOG_DIR"]) / "5_2_route.log", "detailed-route log")
        return parse_route(report, log)

    def timing(self):
        results = []
        for corner, variable in TIMING_CORNERS.items():
            folder = self.work / "sta"
            report, checks = folder / f"timing_{corner}.rpt", folder / f"check_{corner}.rpt"
            extra = {"THRISK_REPORT": str(report), "THRISK_CHECKS": str(checks),
                     "THRISK_DERATE_PCT": str(DERATE_PCT), "THRISK_STA_SDC": str(folder / f"{corner}.sdc")}
            if corner == "slow":
                extra["THRISK_NETLIST"] = str(self.work / "power" / "routed.v")
            self.openroad("timing", "timing", corner, self.vars[variable], folder / f"{corner}.log", **extra)
            parse_checks(read(checks, f"{corner} check_setup report"), corner)
            self.reports[corner] = read(report, f"{corner} timing report")
            results.append(parse_timing(self.reports[corner], corner))
        return results

    def constraints(self):
        folder = self.work / "sta"
        corner = CONSTRAINTS_CORNER
        report = folder / f"constraints_{corner}.rpt"
        self.openroad("constraints", "constraints", corner, self.vars[TIMING_CORNERS[corner]],
                      folder / f"constraints_{corner}.log", THRISK_REPORT=str(report),
                      THRISK_DERATE_PCT=str(DERATE_PCT), THRISK_STA_SDC=str(folder / f"constraints_{corner}.sdc"))
        return parse_constraints(read(report, f"{corner} constraints report"), corner)

    def power(self):
        folder = self.work / "power"
        netlist = folder / "routed.v"
        read(netlist, "routed netlist")
        models = sorted((FLOW_HOME / CELL_MODELS).glob("asap7sc7p5t_*_RVT_*.v"))
        empty = FLOW_HOME / CELL_MODELS / "empty.v"
        if not models or not empty.is_file():
            raise FlowError(f"the cell models under {FLOW_HOME / CELL_MODELS} are missing")

        # the bench goes first, so the netlist takes its time unit
        image = folder / "power.vvp"
        self.command("power", [tool("iverilog"), "-g2012", "-o", str(image), "-s", "power_tb",
                               str(FLOW / "power_tb.sv"), str(netlist), str(empty), *map(str, models)],
                     folder / "build.log")
        self.command("power", [tool("vvp"), "-n", str(image)], folder / "simulation.log", cwd=folder)
        if "power window:" not in read(folder / "simulation.log", "simulation log"):
            raise FlowError(f"the power bench did not reach its window, see {folder / 'simulation.log'}")
        vcd = folder / "power.vcd"
        if not vcd.is_file() or vcd.stat().st_size == 0:
            raise FlowError(f"the power bench wrote no VCD {vcd}")

        report = folder / "power_typical.rpt"
        corner, variable = POWER_CORNER
        self.openroad("power", "power", corner, self.vars[variable], folder / "openroad.log",
                      THRISK_REPORT=str(report), THRISK_VCD=str(vcd), THRISK_VCD_SCOPE=VCD_SCOPE)
        text = read(report, "power report")
        annotated, pins = parse_annotation(text)
        return parse_power(text), annotated, pins


def handoff(reports):
    """ser_d's arrivals at the serialiser from the clk_ser port, and the port's load."""
    latest, late_port = parse_ser_d(reports["slow"], "slow", "latest")
    earliest, early_port = parse_ser_d(reports["fast"], "fast", "earliest")
    load = parse_clock_load(reports["slow"], "slow")
    print(f"flow: latest ser_d at {late_port} (slow corner), earliest at {early_port} (fast corner)", file=sys.stderr)
    return {"ser_d_latest_ps": latest, "ser_d_earliest_ps": earliest,
            "clk_ser_pin_ff": load["pin"], "clk_ser_wire_ff": load["wire"]}


FIGURES = ("setup_slack_ps", "hold_slack_ps", "route_violations", "derate_pct", "ser_period_ps",
           "ser_d_latest_ps", "ser_d_earliest_ps", "clk_ser_pin_ff", "clk_ser_wire_ff", "logic_power_uw")


def show(figures):
    for name in FIGURES:
        if name in figures:
            value = figures[name]
            print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")


def spent(flow, started):
    steps = ", ".join(f"{step} {seconds:.0f} s" for step, seconds in flow.cpu.items())
    threads = "1 thread" if flow.threads == 1 else f"{flow.threads} threads"
    print(f"flow: CPU {sum(flow.cpu.values()):.0f} s ({steps}), wall {time.monotonic() - started:.0f} s, "
          f"{threads}, in {flow.work}", file=sys.stderr)


def run(work, power=True, threads=THREADS):
    started = time.monotonic()
    flow = Run(work, threads)
    flow.work.mkdir(parents=True, exist_ok=True)
    flow.prepare()
    flow.flow()
    corners = flow.timing()
    figures = combine(corners)
    figures["route_violations"] = flow.violations()
    figures.update(handoff(flow.reports))
    if power:
        figures["logic_power_uw"], annotated, pins = flow.power()
    show(figures)
    for result in corners:
        print(f"flow: {result['corner']} corner, setup slack {result['setup_ps']:g} ps, "
              f"hold slack {result['hold_ps']:g} ps", file=sys.stderr)
    spent(flow, started)
    if power:
        print(f"flow: logic_power_uw at typical from {pins} pins, {annotated} annotated from the VCD",
              file=sys.stderr)
    return figures


def synthesis(work, threads=THREADS):
    started = time.monotonic()
    flow = Run(work, threads)
    flow.work.mkdir(parents=True, exist_ok=True)
    flow.prepare()
    flow.flow("synth", "1_synth.odb")
    figures = shared([flow.constraints()])
    show(figures)
    spent(flow, started)
    return figures


def cpu_seconds():
    return sum(resource.getrusage(who).ru_utime + resource.getrusage(who).ru_stime
               for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))


def main(argv=None):
    parser = argparse.ArgumentParser(description="ORFS flow of thrisk_digital on asap7, timed at slow and fast")
    parser.add_argument("--out", help="work folder (default $SIGNOFF_DIR, else build/flow)")
    parser.add_argument("--stage", choices=("route", "synth"), default="route",
                        help="route: the whole flow; synth: synthesis and the constraints as STA reads them")
    parser.add_argument("--no-power", action="store_true", help="leave out the typical power from PRBS7 traffic")
    parser.add_argument("--threads", type=int, default=THREADS, help=f"threads of ORFS and OpenROAD (default {THREADS})")
    args = parser.parse_args(argv)
    work = args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow"
    status = 0
    try:
        if args.stage == "synth":
            figures = synthesis(work, threads=args.threads)
        else:
            figures = run(work, power=not args.no_power, threads=args.threads)
    except (FlowError, OSError) as error:
        print(f"flow failed: {error}", file=sys.stderr)
        status = 1
    print(f"bench_cpu_s = {cpu_seconds():.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
