import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

from tb import runner

from . import spice

ROOT = runner.ROOT
MODEL = ROOT / "tests" / "cases" / "model_tt.json"
SYNTHESIS = ("read_slang rtl/*.sv --top thrisk_digital; synth -top thrisk_digital; check -assert; "
             "select -assert-none t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH_* t:$_DLATCHSR_* t:$_SR_*")
RESET_TOP = "reset_tb"
RESET_PASSED = "reset test passed"


class LogicError(RuntimeError):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not on the PATH")
    return path


def synthesis(folder):
    """True when Yosys finds no latch, no multiple driver and no other problem in the logic."""
    log = folder / "yosys.log"
    result = subprocess.run([tool("yosys"), "-p", SYNTHESIS], cwd=ROOT, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 and "ERROR" not in result.stdout + result.stderr:
        raise LogicError(f"yosys stopped with code {result.returncode} and no error message, see {log}")
    return result.returncode == 0


def reset_test(folder):
    """True when the Icarus reset test sees no unknown output after reset."""
    bench = ROOT / "tb" / "reset" / f"{RESET_TOP}.sv"
    if not bench.is_file():
        raise LogicError(f"the reset test {bench} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset.vvp"

    # the bench goes first, because the logic inherits its timescale
    build = subprocess.run([tool("iverilog"), "-g2012", "-o", str(image), "-s", RESET_TOP, str(bench),
                            *map(str, runner.sources())], cwd=ROOT, capture_output=True, text=True)
    (folder / "build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        return False
    result = subprocess.run([tool("vvp"), "-n", str(image)], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "reset.log").write_text(output)
    if result.returncode != 0 or "reset test failed" in output:
        return False
    if RESET_PASSED in output:
        return True
    raise LogicError(f"the reset test printed neither a pass nor a failure, see {folder / 'reset.log'}")


def run(folder, model):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if not Path(model).is_file():
        raise LogicError(f"model file {model} is missing")
    failed = []
    if not synthesis(folder):
        failed.append("synthesis")
    if not reset_test(folder / "reset"):
        failed.append("reset_test")
    summary = runner.run_cases(model, folder / "cocotb")
    failed += summary["failed"]
    tests = 2 + summary["tests"]
    print(f"tests = {tests}")
    print(f"failures = {len(failed)}")
    for name in failed:
        print(f"failed case: {name}")
    return tests, failed


def main(argv=None):
    parser = argparse.ArgumentParser(description="synthesis, reset test and cocotb cases of thrisk_digital")
    parser.add_argument("--model", default=str(MODEL), help="model file (JSON) that the cocotb cases close around")
    parser.add_argument("--out")
    args = parser.parse_args(argv)
    folder = args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic"
    try:
        run(folder, args.model)
    except (LogicError, runner.RunnerError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(spice.with_cpu(main()))
