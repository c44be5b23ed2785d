import argparse
import json
import os
import sys
from pathlib import Path

from model.plant import PlantError
from model.stateye import Receiver, StateyeError
from tb import runner
from tb.runner import RunnerError

from . import plots, spice, train

CASES = ["train", "bringup", "ramp", "supply_step"]
LOGIC_FIGURES = ("reset_to_ready_us", "ramp_z_error_pct", "ramp_max_step", "ramp_us", "ramp_span_c",
                 "supply_recovery_us", "supply_step_pct")


class ModelBenchError(RuntimeError):
    pass


def failed_cases(results):
    missing = [case for case in CASES if case not in results]
    if missing:
        raise ModelBenchError(f"the logic's run gave no result for {', '.join(missing)}")
    return [case for case in CASES if not results[case]]


def run(folder, entry, plot=None):
    folder = Path(folder).resolve()
    header = spice.signoff_header() or spice.header(entry)
    netlist = spice.cell_netlist()
    path = train.build_model(header, netlist, folder / "model", entry)

    # bring-up, ramp and supply step of the logic on the model
    results, figures = runner.simulate(path, folder / "logic", CASES)
    failed = failed_cases(results)
    print(f"failures = {len(failed)}")
    for case in failed:
        print(f"failed: {case}")
    # the held codes and taps are read even when bring-up fails; without them there is no eye to take
    missing = [name for name in ("pre", "post", "pu_code", "pd_code") if name not in figures]
    if missing:
        raise ModelBenchError(f"the logic's cases gave no {', '.join(missing)} (failed: {', '.join(failed) or 'none'})")
    # a figure of the logic may be missing only because its case failed: the bench then prints the eye at
    # the taps that the failed bring-up holds and leaves the figure out, so that its row fails with no value
    absent = [name for name in LOGIC_FIGURES if name not in figures]
    if absent and not failed:
        raise ModelBenchError(f"the logic's cases passed but gave no {', '.join(absent)}")
    for name in absent:
        print(f"no {name}: the logic's cases {', '.join(failed)} failed")

    # statistical eye at the taps that the logic chose
    receiver = Receiver.from_dict(json.loads(path.read_text())["pulses"])
    pre, post = int(figures["pre"]), int(figures["post"])
    title = (f"{entry['name']}: estimate from transistor pulses (benches.model_bench), pre {pre} post {post}, "
             f"1 mV and 0.6 ps rms")
    eye = receiver.statistical_eye(pre, post)
    plots.plot_bathtub(plot or folder / "bathtub.png", eye, title)

    print(f"pu_code = {figures['pu_code']}")
    print(f"pd_code = {figures['pd_code']}")
    print(f"pre_taps = {pre}")
    print(f"post_taps = {post}")
    for name in ("eye_height_mv", "eye_width_ui", "noise_mv", "rj_ps", "ber_log10"):
        print(f"{name} = {eye[name]:.4g}")
    print(f"link_ready = {int(figures.get('link_ready', 0))}")
    # six digits, so that a figure just past its limit does not print as the limit itself
    for name in LOGIC_FIGURES:
        if name in figures:
            print(f"{name} = {float(figures[name]):.6g}")
    return eye, figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="model of a corner and the logic closed around it")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE")
    parser.add_argument("--out")
    parser.add_argument("--plot", help="bathtub PNG")
    args = parser.parse_args(argv)
    try:
        entry = train.corner_entry(args.corner, spice.parse_changes(args.set))
    except spice.SpiceError as error:
        parser.error(str(error))
    folder = args.out or os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "model" / args.corner
    try:
        run(folder, entry, args.plot)
    except (spice.SpiceError, train.TrainingError, ModelBenchError, RunnerError, PlantError, StateyeError,
            OSError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(spice.with_cpu(main()))
