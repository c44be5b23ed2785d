import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from model import measure
from model.stateye import Receiver, StateyeError

from . import lane, plots, spice
from .plots import TRACE_FIELDS, PlotError

RUN = spice.ROOT / "build" / "signoff" / "thrisk"
OUT = spice.ROOT / "doc"
EYE_CORNERS = ("tt", "ss", "ff")
BATHTUB_CORNER = "ss"
TRACE_CORNER = "ss"
TRACE_CASES = ("bringup", "ramp")
ZOUT_CORNERS = ("tt", "ss", "ff")
ZOUT_TEMPS = (0, 100)
LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")


# bench logs
def read_log(path):
    """{name: number} of the name = value lines of a bench's command.log."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        match = LINE.match(line)
        if not match:
            continue
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            raise PlotError(f"{path}: {line.strip()!r} holds no number") from None
    if not found:
        raise PlotError(f"{path} holds no figure")
    return found


def need(figures, names, path):
    missing = [name for name in names if name not in figures]
    if missing:
        raise PlotError(f"{path} has no {', '.join(missing)}")
    return [figures[name] for name in names]


def agrees(computed, logged, digits=4):
    """True when a recomputed figure rounds to the one that the bench printed with .4g."""
    if not (math.isfinite(computed) and math.isfinite(logged)):
        return False
    if logged == 0:
        return abs(computed) < 1e-9
    scale = 10 ** (math.floor(math.log10(abs(logged))) - digits + 1)
    return abs(computed - logged) <= 0.5 * scale + 1e-12 * abs(logged)


def check_figure(name, computed, logged, path):
    if not agrees(computed, logged):
        raise PlotError(f"{name} recomputed from {path.parent} is {computed:.5g}, but the run printed {logged:.5g}")


# far-end eyes
def lane_eye(folder):
    folder = Path(folder)
    height, width = need(read_log(folder / "command.log"), ("eye_height_mv", "eye_width_ui"), folder / "command.log")
    try:
        data = lane.read_columns(folder / "lane.txt", 6 + len(lane.SUPPLIES))
        times, far, first, window, found, _ = lane.far_eye(data)
    except (OSError, ValueError, spice.SpiceError, measure.MeasureError) as error:
        raise PlotError(f"no eye from {folder / 'lane.txt'}: {error}") from None
    check_figure("eye_height_mv", found["height"] * 1e3, height, folder / "command.log")
    check_figure("eye_width_ui", found["width"], width, folder / "command.log")
    return times, far, first, window, found


def redraw_eyes(run, out, corners=EYE_CORNERS):
    written = []
    for corner in corners:
        times, far, first, window, found = lane_eye(Path(run) / "spec" / "lane" / corner)
        path = Path(out) / f"eye_{corner}.png"
        plots.plot_eye(times, far, first, window, found, path, corner)
        written.append(plots.shrink(path))
    return written


# statistical eye
def redraw_bathtub(run, out, corner=BATHTUB_CORNER):
    folder = Path(run) / "spec" / "model" / corner
    log = folder / "command.log"
    figures = read_log(log)
    pre, post, height, width, noise, jitter, rate = need(
        figures, ("pre_taps", "post_taps", "eye_height_mv", "eye_width_ui", "noise_mv", "rj_ps", "ber_log10"), log)
    model = folder / "model" / "model.json"
    try:
        receiver = Receiver.from_dict(json.loads(model.read_text())["pulses"])
    except (OSError, ValueError, KeyError, TypeError, StateyeError) as error:
        raise PlotError(f"no pulses from {model}: {error}") from None
    try:
        eye = receiver.statistical_eye(int(pre), int(post), noise_mv=noise, rj_ps=jitter, ber=10.0 ** rate)
    except StateyeError as error:
        raise PlotError(str(error)) from None

    # checked before drawing, so that a figure that no longer matches the run leaves no plot
    check_figure("eye_height_mv", eye["eye_height_mv"], height, log)
    check_figure("eye_width_ui", eye["eye_width_ui"], width, log)
    title = (f"{corner}, model on the transistor pulses, pre {int(pre)} post {int(post)}: {height:.1f} mV, "
             f"{width:.2f} UI at 1e{int(rate)}, {noise:g} mV and {jitter:g} ps rms")
    return plots.shrink(plots.plot_bathtub(Path(out) / f"bathtub_{corner}.png", eye, title), 128)


# training trace
def read_trace(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"trace {path} is missing")
    try:
        record = json.loads(path.read_text())
    except ValueError as error:
        raise PlotError(f"trace {path} is unreadable: {error}") from None
    if not isinstance(record, dict):
        raise PlotError(f"trace {path} is not a JSON object")
    missing = [name for name in TRACE_FIELDS if not isinstance(record.get(name), list)]
    if missing:
        raise PlotError(f"trace {path} has no list {', '.join(missing)}")
    count = len(record["time_us"])
    if count < 2 or any(len(record[name]) != count for name in TRACE_FIELDS):
        raise PlotError(f"trace {path} needs two or more rows and the same count in every field")
    columns = {}
    for name in TRACE_FIELDS:
        values = record[name]
        if any(value is not None and (isinstance(value, bool) or not isinstance(value, (int, float))) for value in values):
            raise PlotError(f"trace {path}: {name} holds a value that is not a number")
        columns[name] = np.array([np.nan if value is None else value for value in values], dtype=float)
    times = columns["time_us"]
    if np.isnan(times).any() or np.any(np.diff(times) < 0):
        raise PlotError(f"trace {path}: the times are missing or go backwards")
    if "temp_c" in record:
        columns["temp_c"] = np.array(record["temp_c"], dtype=float)
    columns["case"] = record.get("case")
    columns["corner"] = record.get("corner")
    columns["model"] = record.get("model")
    columns["ramp"] = record.get("ramp")
    return columns


def trace_summary(trace):
    """Time of link_ready after the reset release, codes and taps then, and the range of each code after it."""
    trace = plots.from_release(trace)
    ready = np.flatnonzero(trace["link_ready"] == 1)
    if ready.size == 0:
        return {"ready_us": None}
    first = int(ready[0])
    summary = {"ready_us": float(trace["time_us"][first])}
    for name in ("cmp_trim", "pu_code", "pd_code", "pre", "post"):
        held = trace[name][first]
        summary[name] = None if np.isnan(held) else int(held)
    for name in ("pu_code", "pd_code"):
        after = trace[name][first:]
        after = after[~np.isnan(after)]
        summary[f"{name}_range"] = (int(after.min()), int(after.max()))
    return summary


# impedance margins
def zout_legs(run, corners=ZOUT_CORNERS, temps=ZOUT_TEMPS):
    """{(corner, temp): (lowest, highest leg)} from the zout benches of a run."""
    legs = {}
    for corner in corners:
        for temp in temps:
            log = Path(run) / "spec" / "zout" / f"{corner}_temp_{temp}" / "command.log"
            low, high = need(read_log(log), ("leg_min_ohm", "leg_max_ohm"), log)
            if not 0 < low <= high:
                raise PlotError(f"{log}: lowest leg {low} ohm and highest {high} ohm")
            legs[(corner, temp)] = (low, high)
    return legs


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.replot",
                                     description="datasheet plots from the folders of finished runs, simulating nothing")
    parser.add_argument("run", nargs="?", default=str(RUN), help="signoff run folder (default build/signoff/thrisk)")
    parser.add_argument("--out", default=str(OUT), help="folder for the PNG files (default doc)")
    parser.add_argument("--trace", help="folder of the trace files of the bringup and ramp cases (default the "
                                        f"model bench's cocotb figures at {TRACE_CORNER} in the run)")
    parser.add_argument("--label", help="the run's name as the impedance plot gives it (default its folder)")
    args = parser.parse_args(argv)
    run, out = Path(args.run), Path(args.out)
    trace_folder = Path(args.trace) if args.trace else run / "spec" / "model" / TRACE_CORNER / "logic" / "test" / "figures" / "trace"
    try:
        if not (run / "spec").is_dir():
            raise PlotError(f"{run} holds no spec folder of a signoff run")
        out.mkdir(parents=True, exist_ok=True)
        written = redraw_eyes(run, out)
        written.append(redraw_bathtub(run, out))

        traces = [read_trace(trace_folder / f"{case}.json") for case in TRACE_CASES]
        model = traces[0]["model"] or "no model file named"
        written.append(plots.plot_trace(traces, out / f"trace_{traces[0]['corner']}.png", f"{traces[0]['corner']} model file {Path(model).name}"))
        for trace in traces:
            summary = trace_summary(trace)
            print(f"{trace['case']}: " + ", ".join(f"{name} {value}" for name, value in summary.items()))

        legs = zout_legs(run)
        written.append(plots.plot_zout(legs, out / "zout_margin.png", f"transistor schematic, zout bench, {args.label or run}"))
        margin, key, side = plots.worst_margin(legs)
        print(f"zout: least margin {margin:.3f} ohm at {key[0]} {key[1]} C ({side})")
    except PlotError as error:
        print(f"plots failed: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path} ({path.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
