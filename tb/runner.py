import argparse
import json
import shutil
import sys
from pathlib import Path
from xml.etree import ElementTree

ROOT = Path(__file__).resolve().parent.parent
TOP = "thrisk_digital"
MODULE = "tb.test_thrisk"
SEED = 20261219
CASES = ("bringup", "ramp", "supply_step", "rext_open", "rext_short", "comparator_stuck_high",
         "comparator_stuck_low", "receiver_silent", "closed_eye", "swapped_pads", "rep_en_schedule",
         "reset_in_traffic", "prbs7", "prbs31", "bit_order", "registers")
TRAINED = ("cmp_trim", "pu_code", "pd_code", "pu_dither", "pd_dither", "pre", "post", "reset_to_ready_us")


class RunnerError(RuntimeError):
    pass


def sources():
    found = sorted((ROOT / "rtl").glob("*.sv"))
    if not any(path.stem == TOP for path in found):
        raise RunnerError(f"rtl/{TOP}.sv is missing")
    return found


def read_results(path):
    """{case: passed} from cocotb's results.xml."""
    path = Path(path)
    if not path.is_file():
        raise RunnerError(f"the simulation left no results file {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise RunnerError(f"results file {path} is unreadable: {error}") from None
    results = {}
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise RunnerError(f"results file {path} has a test case with no name")
        results[name] = case.find("failure") is None and case.find("error") is None and case.find("skipped") is None
    return results


def check_model(path):
    """Load the model once here, so that a bad file stops the run instead of failing every case."""
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    from model.plant import PlantError
    from model.stateye import StateyeError
    from tb.board import BoardError, load_model

    try:
        load_model(path)
    except (BoardError, PlantError, StateyeError) as error:
        raise RunnerError(f"model file {path}: {error}") from None


def simulate(model_path, folder, cases):
    """Build the logic, run the named cocotb cases in one simulation, and return their results and figures."""
    from cocotb_tools.runner import get_runner

    model_path = Path(model_path).resolve()
    check_model(model_path)
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise RunnerError("Icarus Verilog (iverilog, vvp) is not on the PATH")
    folder = Path(folder).resolve()
    build, run, results_figures = folder / "build", folder / "test", folder / "test" / "figures"
    shutil.rmtree(results_figures, ignore_errors=True)
    run.mkdir(parents=True, exist_ok=True)

    runner = get_runner("icarus")
    try:
        runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=build, timescale=("1ps", "1ps"),
                     always=True, log_file=folder / "build.log")
    except (RuntimeError, SystemExit) as error:
        raise RunnerError(f"Icarus could not build rtl/ ({error}), see {folder / 'build.log'}") from None

    # a results file left by an earlier run would count cases that this run never finished
    results_path = run / "results.xml"
    results_path.unlink(missing_ok=True)
    environment = {"THRISK_MODEL": str(model_path), "THRISK_FIGURES": str(results_figures),
                   "COCOTB_RANDOM_SEED": str(SEED), "COCOTB_ANSI_OUTPUT": "0"}
    names = "|".join(cases)
    try:
        runner.test(test_module=MODULE, hdl_toplevel=TOP, build_dir=build, test_dir=run,
                    test_filter=rf"\.({names})$", extra_env=environment, results_xml=str(results_path),
                    log_file=folder / "sim.log", seed=SEED)
    except (RuntimeError, SystemExit) as error:
        if not results_path.is_file():
            raise RunnerError(f"the simulation stopped ({error}), see {folder / 'sim.log'}") from None
    results = read_results(results_path)
    missing = [case for case in cases if case not in results]
    if missing:
        raise RunnerError(f"results file {results_path} has no result for {', '.join(missing)}, see {folder / 'sim.log'}")

    figures = {}
    for path in sorted(results_figures.glob("*.json")):
        try:
            figures.update(json.loads(path.read_text()))
        except ValueError as error:
            raise RunnerError(f"figures file {path} is unreadable: {error}") from None
    return results, figures


def run_cases(model_path, folder, cases=None):
    cases = list(CASES if cases is None else cases)
    unknown = [case for case in cases if case not in CASES]
    if not cases or unknown:
        raise RunnerError(f"no case named {', '.join(unknown) or 'at all'}; the cases are {', '.join(CASES)}")
    results, figures = simulate(model_path, folder, cases)
    failed = [case for case in cases if not results[case]]
    return {"tests": len(cases), "failures": len(failed), "figures": figures, "failed": failed}


def train(model_path, folder):
    results, figures = simulate(model_path, folder, ["train"])
    if not results["train"]:
        raise RunnerError(f"bring-up on {model_path} failed, see {Path(folder) / 'sim.log'}")
    missing = [name for name in TRAINED if name not in figures]
    if missing:
        raise RunnerError(f"bring-up on {model_path} gave no {', '.join(missing)}")
    return {name: figures[name] for name in TRAINED}


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m tb.runner")
    parser.add_argument("model", help="model file (JSON)")
    parser.add_argument("--folder", default=str(ROOT / "build" / "tb"))
    parser.add_argument("--case", action="append", help="case to run (every case by default)")
    parser.add_argument("--train", action="store_true", help="bring-up alone, printing what the logic found")
    options = parser.parse_args(arguments)
    try:
        if options.train:
            found = train(options.model, options.folder)
            for name, figure in found.items():
                print(f"{name} = {figure}")
            return 0
        summary = run_cases(options.model, options.folder, options.case)
    except RunnerError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for name, figure in sorted(summary["figures"].items()):
        print(f"{name} = {figure}")
    print(f"tests = {summary['tests']}")
    print(f"failures = {summary['failures']}")
    for case in summary["failed"]:
        print(f"failed: {case}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
