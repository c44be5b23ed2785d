import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

from model import channel, measure

from model.stateye import Receiver

from . import calibrate, deckparts, spice

UI = 40e-12
CK_PERIOD = 160e-12
WORD_BITS = 16
WORDS = 9
SKIP_BITS = 8
COMPARED = 127
# serialiser, retiming, driver and channel together (the first compared bit is read about 59 UI after
# clk_ser, of which the channel takes about 1.3 ns), with about 10 UI of margin for the lag search
LATENCY = 2.4e-9
WINDOW_BITS = 8192
# ck0 rising edges from the first one that sees rst_n high to the one that launches clk_ser
START_CYCLES = 9
CLK_SER_DELAY = 100e-12
CK0_DELAY = 50e-12
RESET_RELEASE = 130e-12
LAUNCH_AFTER_CLK = 100e-12
RAMP = 100e-12
# routes from the phase generator and the logic; without them the inputs are stiff nodes that stall ngspice at ff
CLOCK_WIRE = "5f"
DATA_WIRE = "2f"
# klu is several times faster than the default solver on a few thousand devices
OPTIONS = ".options klu rshunt=1e9"
# with clock sources that set no breakpoints, a 5 ps limit moved the pad edges by 1.8 ps on average, and by
# 0.4 ps at most about that average, against trapezoidal clocks at 3 ps, in half the time; 10 ps started the
# serialiser a word late (doc/notes/lane_runtime.md)
MAX_STEP = "5p"
# a sine through a limiter, as a CML clock distribution delivers it: edges of about 12 ps from 10 to 90%
CLOCK_LIMIT = 4.66
LAGS = range(0, 120)
# bit 0 of a word reaches main this long after the clk_ser edge that launched it: the latch-mux stages,
# retiming and mux4 with their clock buffers, read off the lane at tt with the driver and channel delay taken out
PIPELINE_UI = 15.2
PULSE_START = 200e-12
SUPPLIES = ("drv", "pre", "mux", "clk", "ser", "cal")


def rx_load():
    return ("rrx rxp rxn 100\n"
            "crxp rxp 0 150f\n"
            "crxn rxn 0 150f\n")


def clocks():
    """Four phases, each a limited sine behind its source resistance and wire.

    A pulse source sets two breakpoints an edge, so four phases cut the solver's step after a corner
    every 10 ps; the limited sine sets none and its edges are smooth. Each phase crosses mid-supply
    rising where a 15 ps pulse edge starting at its delay would, and is held at zero until its first
    trough, so no phase has an edge before its delay."""
    lines = []
    for index, phase in enumerate((0, 90, 180, 270)):
        delay = CK0_DELAY + index * CK_PERIOD / 4
        rising = delay + 7.5e-12
        trough = rising - CK_PERIOD / 4
        lines.append(f"bck{phase} ck{phase}_src 0 v = time < {trough:.4e} ? 0 : "
                     f"{{vdd}} / 2 * (1 + tanh({CLOCK_LIMIT} * sin({2 * np.pi / CK_PERIOD:.6e} * (time - {rising:.4e}))))")
        lines.append(f"rck{phase} ck{phase}_src ck{phase} 100")
        lines.append(f"cck{phase} ck{phase} 0 {CLOCK_WIRE}")
    return "\n".join(lines) + "\n"


def supplies():
    # the supplies ramp up from zero, so the operating point is the trivial one and the latch loops settle in transient
    return "".join(f"vdd_{name} vdd_{name} 0 pwl(0 0 {RAMP:.3e} {{vdd}})\n" for name in SUPPLIES)


def read_columns(path, count):
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] < count or data.shape[0] < 10:
        raise spice.SpiceError(f"{path} holds no usable waveform")
    keep = np.concatenate(([True], np.diff(data[:, 0]) > 0))
    return data[keep]


def pulse_response(header, netlist, folder, codes):
    """Far-end differential response of the transistor driver to one main bit, all slices on main."""
    start = PULSE_START
    stop = start + 2.2e-9
    pulse = deckparts.pwl([(0, 0), (start, 1), (start + UI, 0)], 12e-12)
    text = "\n".join([
        "* driver pulse response through the channel",
        header, netlist, deckparts.blocks("driver"),
        f'.include "{folder / "channel.sp"}"',
        "vdd_drv vdd_drv 0 {vdd}", "vdd_pre vdd_pre 0 {vdd}",
        f"vmain main_src 0 {pulse}", "rmain main_src main 200",
        "vpre pre_src 0 0", "rpre pre_src pre 200",
        "vpost post_src 0 0", "rpost post_src post 200",
        deckparts.static_sources(deckparts.slice_select(0, 0) + deckparts.bits("pu", codes["pu_code"], 4) + deckparts.bits("pd", codes["pd_code"], 4)),
        "xdrv main pre post " + " ".join(f"sel{index}" for index in range(31, -1, -1))
        + " pu3 pu2 pu1 pu0 pd3 pd2 pd1 pd0 txp txn vdd_drv vdd_pre 0 driver",
        "xch txp txn rxp rxn channel", rx_load(),
        OPTIONS, f".tran 1p {stop:.4e} 0 {MAX_STEP}",
        ".control", "set wr_singlescale", "set wr_vecnames", "run",
        "wrdata pulse.txt v(rxp) v(rxn)", ".endc", ".end"])
    spice.run(text, folder, "pulse")
    data = read_columns(folder / "pulse.txt", 3)
    times, volts = data[:, 0], data[:, 1] - data[:, 2]
    phase, cursors = measure.pulse_cursors(times, volts, start, UI, before=2, after=10)
    return phase, cursors, (times, volts)


def predicted_sample(clock_edge, drive_delay):
    """Far-end sampling instant of the first compared bit that the pipeline predicts."""
    return clock_edge + (PIPELINE_UI + SKIP_BITS) * UI + drive_delay


def check_latency(measured, expected):
    # a stream shifted by a bit still gives 0 errors at the wrong lag, so the lag is held to the prediction
    error = (measured - expected) / UI
    if abs(error) > 1:
        raise measure.MeasureError(f"the compared bits arrive {error:+.2f} UI from the predicted latency")
    return error


def agreement_pct(model_mv, transistor_mv):
    # a closed transistor eye gives a large figure against an open model eye, which fails the row as it should
    if not np.isfinite(model_mv) or not np.isfinite(transistor_mv) or transistor_mv == 0:
        raise measure.MeasureError(f"no agreement can be taken between {model_mv} mV and {transistor_mv} mV")
    return abs(model_mv - transistor_mv) / abs(transistor_mv) * 100


def launch_times(first_clock):
    return [first_clock + LAUNCH_AFTER_CLK + word * WORD_BITS * UI for word in range(WORDS)]


def first_clock_edge():
    """Expected first clk_ser rising edge: START_CYCLES ck0 edges after the first one past the reset release."""
    first = CK0_DELAY + CK_PERIOD * np.ceil((RESET_RELEASE + 40e-12 - CK0_DELAY) / CK_PERIOD)
    return first + START_CYCLES * CK_PERIOD + CLK_SER_DELAY


def lane_deck(header, netlist, folder, codes, pre, post, sent, stop):
    first = first_clock_edge()
    lines = ["* thrisk_tx lane through the channel", header, netlist, deckparts.blocks("thrisk_tx"),
             f'.include "{folder / "channel.sp"}"', supplies(), clocks(),
             f"vrst rst_src 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + 20e-12:.4e} {{vdd}})", "rrst rst_src rst_n 1k",
             f"crst rst_n 0 {DATA_WIRE}"]
    for lane in range(WORD_BITS):
        steps = [(0, 0)] + [(time, int(sent[word * WORD_BITS + lane])) for word, time in enumerate(launch_times(first))]
        lines.append(f"vser{lane} ser{lane}_src 0 {deckparts.pwl(steps, 20e-12)}")
        lines.append(f"rser{lane} ser{lane}_src ser_d{lane} 500")
        lines.append(f"cser{lane} ser_d{lane} 0 {DATA_WIRE}")
    levels = (deckparts.bits("pu", codes["pu_code"], 4) + deckparts.bits("pd", codes["pd_code"], 4)
              + deckparts.slice_select(pre, post) + deckparts.bits("cmp_trim", codes["cmp_trim"], 6)
              + [("cal_sel1", 0), ("cal_sel0", 1), ("rep_en", 0)])
    lines.append(deckparts.static_sources(levels))
    lines += ["vcmp cmp_src 0 pulse(0 {vdd} 1n 20p 20p 5.1n 10.24n)", "rcmp cmp_src cmp_clk 1k", "rrext rext 0 200"]
    ports = (" ".join(f"ser_d{index}" for index in range(15, -1, -1)) + " ck0 ck90 ck180 ck270 rst_n clk_ser "
             + "pu3 pu2 pu1 pu0 pd3 pd2 pd1 pd0 " + " ".join(f"sel{index}" for index in range(31, -1, -1))
             + " cmp_trim5 cmp_trim4 cmp_trim3 cmp_trim2 cmp_trim1 cmp_trim0 cmp_clk cal_sel1 cal_sel0 rep_en cmp_out txp txn rext "
             + " ".join(f"vdd_{name}" for name in SUPPLIES) + " 0")
    lines += [f"xtx {ports} thrisk_tx", "cclk clk_ser 0 10f", "ccmp cmp_out 0 1f",
              "xch txp txn rxp rxn channel", rx_load(),
              OPTIONS, f".tran 1p {stop:.4e} 0 {MAX_STEP}",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              "wrdata lane.txt v(rxp) v(rxn) v(txp) v(txn) v(clk_ser) " + " ".join(f"i(vdd_{name})" for name in SUPPLIES),
              ".endc", ".end"]
    return "\n".join(lines)


def find_bits(times, volts, start, sent, lags, steps=20):
    """(lag, phase) of the sent bits in a waveform: the middle of the sampling offsets that give the fewest errors."""
    count = len(sent)
    found = []
    for step in range(steps):
        phase = UI * step / steps
        span = int((times[-1] - start - phase) / UI) - 1
        usable = [lag for lag in lags if lag + count <= span]
        if not usable:
            continue
        received = (measure.sample(times, volts, start, UI, span, phase) > 0).astype(np.int8)
        lag, errors = measure.align(received, sent, usable)
        found.append((errors, lag * UI + phase))
    if not found:
        raise spice.SpiceError("the run is too short to hold the compared bits")
    fewest = min(errors for errors, _ in found)
    offsets = sorted(offset for errors, offset in found if errors == fewest)
    offset = offsets[len(offsets) // 2]
    lag = int(np.floor(offset / UI + 1e-9))
    return lag, offset - lag * UI


def run(corner_name, changes, folder, plot=None, given=None, cross_check=False):
    # train imports the pulse bench, which builds on this module
    from . import train

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    entry = train.corner_entry(corner_name, changes)
    header = spice.signoff_header() or spice.header(entry)
    netlist = spice.cell_netlist()
    channel.write_ladder(folder / "channel.sp")

    # trim, codes and taps from the logic on the corner's model
    receiver = None
    if given:
        codes = dict(zip(("cmp_trim", "pu_code", "pd_code", "pre", "post"), given))
        print("codes and taps given, not trained")
    else:
        codes = train.train(header, netlist, folder / "train", entry)
        receiver = Receiver.from_dict(json.loads(Path(codes["model_path"]).read_text())["pulses"])
    pre, post = codes["pre"], codes["post"]
    for name in ("cmp_trim", "pu_code", "pd_code"):
        print(f"{name} = {codes[name]}")
    print(f"pre_taps = {pre}")
    print(f"post_taps = {post}")

    # the bench's own searches on the transistors, as a cross-check while designing; signoff leaves them
    # out, as the replica bench prints the unquantised codes and zout searches them on the transistors
    if cross_check:
        search = calibrate.calibrate(header, netlist, folder / "calibrate")
        for name in ("cmp_trim", "pu_code", "pd_code"):
            print(f"bench_{name} = {search[name]}")
    phase, cursors, _ = pulse_response(header, netlist, folder, codes)
    bench_pre, bench_post, predicted = measure.choose_taps(cursors, 2)
    print(f"bench_pre_taps = {bench_pre}")
    print(f"bench_post_taps = {bench_post}")
    print(f"pulse_main_mv = {cursors[2] * 1e3:.4g}")
    print(f"predicted_eye_mv = {predicted * 1e3:.4g}")

    sent = measure.prbs(7, WORDS * WORD_BITS)
    first = first_clock_edge()
    stop = launch_times(first)[0] + (SKIP_BITS + COMPARED) * UI + LATENCY
    spice.run(lane_deck(header, netlist, folder, codes, pre, post, sent, stop), folder, "lane")
    data = read_columns(folder / "lane.txt", 6 + len(SUPPLIES))
    times = data[:, 0]
    near, clock = data[:, 3] - data[:, 4], data[:, 5]

    rises = times[1:][(clock[:-1] < 0.5 * clock.max()) & (clock[1:] >= 0.5 * clock.max())]
    if rises.size == 0 or abs(rises[0] - first) > 150e-12:
        raise spice.SpiceError(f"clk_ser started at {rises[0] * 1e12 if rises.size else float('nan'):.0f} ps, "
                               f"not near {first * 1e12:.0f} ps where the bench launches ser_d")

    times, far, first_bit, window, found, lag = far_eye(data)
    received = (measure.sample(times, far, first_bit, UI, COMPARED, found["phase"]) > 0).astype(np.int8)
    print(f"bit_errors = {measure.compare(received, window)}")
    print(f"bits_compared = {COMPARED}")
    print(f"prbs_order = {measure.prbs_order(received)}")
    print(f"eye_height_mv = {found['height'] * 1e3:.4g}")
    print(f"eye_width_ui = {found['width']:.4g}")

    # latency against the pipeline, the clk_ser edge and the driver and channel delay
    measured = first_bit + found["phase"]
    expected = predicted_sample(rises[0], phase - PULSE_START)
    print(f"latency_ui = {(measured - rises[0]) / UI:.4g}")
    print(f"latency_predicted_ui = {(expected - rises[0]) / UI:.4g}")
    check_latency(measured, expected)

    if receiver is not None:
        model = receiver.lane_eye(sent, SKIP_BITS, COMPARED, pre, post)
        print(f"model_eye_height_mv = {model['height_mv']:.4g}")
        print(f"model_eye_width_ui = {model['width_ui']:.4g}")
        print(f"agreement_pct = {agreement_pct(model['height_mv'], found['height'] * 1e3):.4g}")

    start = launch_times(first)[0]
    near_lag, _ = find_bits(times, near, start, window, LAGS)
    begin = start + near_lag * UI
    volts = float(entry["vdd"])
    total = 0.0
    for index, name in enumerate(SUPPLIES):
        joules = measure.energy(times, -data[:, 6 + index], volts, begin, begin + COMPARED * UI)
        print(f"energy_{name}_pj_per_bit = {joules / COMPARED * 1e12:.4g}")
        total += joules / COMPARED
    window_pj = calibrate.window_energy(header, netlist, folder / "window", codes["cmp_trim"], codes["pu_code"], codes["pd_code"])
    print(f"energy_zcal_window_pj = {window_pj:.4g}")
    total_pj = total * 1e12 + window_pj / WINDOW_BITS
    print(f"energy_pj_per_bit = {total_pj:.4g}")

    if plot:
        plot_eye(times, far, first_bit, window, found, plot, corner_name)
    return found


def far_eye(data):
    """(times, far-end volts, time of the first compared bit, compared bits, eye, latency in bits) of a lane waveform."""
    times, far = data[:, 0], data[:, 1] - data[:, 2]
    window = measure.prbs(7, WORDS * WORD_BITS)[SKIP_BITS:SKIP_BITS + COMPARED]
    start = launch_times(first_clock_edge())[0]
    lag, phase = find_bits(times, far, start, window, LAGS)
    first_bit = start + lag * UI + phase - UI / 2
    return times, far, first_bit, window, measure.eye(times, far, first_bit, UI, window), lag


def plot_eye(times, volts, first, window, found, path, corner_name):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    grid = np.linspace(0, 2 * UI, 161)
    centre = found["phase"] - UI
    for index in range(1, len(window) - 2):
        at = first + centre + index * UI + grid
        axes.plot((grid) * 1e12, np.interp(at, times, volts) * 1e3, color="tab:blue", alpha=0.25, linewidth=0.8)
    axes.set_xlabel("time (ps)")
    axes.set_ylabel("far-end differential (mV)")
    axes.set_title(f"lane at {corner_name}, schematic, {len(window)} PRBS7 bits: "
                   f"{found['height'] * 1e3:.0f} mV, {found['width']:.2f} UI", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=80, pil_kwargs={"optimize": True})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="lane of thrisk_tx through the channel")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE")
    parser.add_argument("--out")
    parser.add_argument("--plot")
    parser.add_argument("--codes", help="TRIM,PU,PD,PRE,POST to rerun the lane without training")
    parser.add_argument("--cross-check", action="store_true",
                        help="also run the bench's own trim and code searches on the transistor zcal block")
    parser.add_argument("--replot", metavar="DIR", help="plot the eye of the lane run in DIR (its lane.txt) and simulate nothing")
    args = parser.parse_args(argv)
    try:
        changes = spice.parse_changes(args.set)
    except spice.SpiceError as error:
        parser.error(str(error))
    folder = args.out or os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "lane" / args.corner
    if args.replot:
        if not args.plot:
            parser.error("--replot needs --plot PATH")
        times, far, first_bit, window, found, _ = far_eye(read_columns(Path(args.replot) / "lane.txt", 6 + len(SUPPLIES)))
        plot_eye(times, far, first_bit, window, found, args.plot, args.corner)
        return 0
    try:
        given = [int(word) for word in args.codes.split(",")] if args.codes else None
        if given and len(given) != 5:
            parser.error("--codes takes TRIM,PU,PD,PRE,POST")
        run(args.corner, changes, folder, args.plot, given, args.cross_check)
    except (spice.SpiceError, measure.MeasureError, ValueError) as error:
        print(f"lane failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(spice.with_cpu(main()))
