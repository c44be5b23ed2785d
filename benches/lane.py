import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

from model import channel, measure

from model.stateye import Receiver

from . import calibrate, deckparts, plots, spice
from .clocking import CK0_DELAY, CK_PERIOD, DATA_EDGE, DATA_OHM, DATA_WIRE, OPTIONS, RAMP, UI, WORD_BITS, clocks
from .handoff import CLK_SER_LOAD, launch_delay

WORDS = 9
SKIP_BITS = 8
COMPARED = 127
# serialiser, retiming, driver and channel together (the first compared bit is read about 59 UI after
# clk_ser, of which the channel takes about 1.3 ns), with over 10 UI of margin for the lag search
LATENCY = 2.4e-9
WINDOW_BITS = 8192
# ck0 rising edges from the first one that sees rst_n high to the one that launches clk_ser
START_CYCLES = 9
CLK_SER_DELAY = 100e-12
RESET_RELEASE = 130e-12
# every ser_d edge must land within this of the flow's arrival after its clk_ser edge
LAUNCH_TOLERANCE = 2e-12
# the ser_d pulse of the clock deck, after the supply ramp and over before the serialiser starts
PROBE_TIME = 1.0e-9
PROBE_WIDTH = 200e-12
# the code lines come from the logic's outputs
CODE_OHM = 1000
# with clock sources that set no breakpoints, a 5 ps limit moved the pad edges by 1.8 ps on average, and by
# 0.4 ps at most about that average, against trapezoidal clocks at 3 ps, in half the time; 10 ps started the
# serialiser a word late (doc/notes/lane_runtime.md)
MAX_STEP = "5p"
LAGS = range(0, 120)
# ck0 periods from the ck0 edge behind a clk_ser edge to the c0 edge that opens the slot of bit 0 of the
# word launched on it. The first stage captures on the falling ck_ser edge two periods on, the 8:4 stage
# puts the first nibble on the lanes at the falling ck_div2 edge a period later, bank a takes it on c90
# falling and the slot 0 latch hands it to mux4 for the next c0 edge.
SLOT_CYCLES = 4
LATENCY_BOUND = 0.5
# the codes step from the clk_ser edge that launches this word, near the middle of the compared bits
STEP_WORD = 5
# the step must fall this many bits inside either end of the compared bits
STEP_MARGIN = 16
PULSE_START = 200e-12
SUPPLIES = ("drv", "pre", "mux", "clk", "ser", "cal")
# nets that the lane writes after the pads, clk_ser and the supply currents
PROBES = (("ck0", "xtx.ck0_local", "xtx.xser.ck_div2", "xtx.xser.ck_ser", "xtx.xffe.c0", "xtx.xffe.main0",
           "xtx.xffe.main3", "xtx.main") + tuple(f"ser_d{lane}" for lane in range(16))
          + ("pu3", "pu2", "pu1", "pu0", "pd3", "pd2", "pd1", "pd0"))
COLUMNS = 6 + len(SUPPLIES) + len(PROBES)


def rx_load():
    return ("rrx rxp rxn 100\n"
            "crxp rxp 0 150f\n"
            "crxn rxn 0 150f\n")


def supplies():
    # the supplies ramp up from zero, so the operating point is the trivial one and the latch loops settle in transient
    return "".join(f"vdd_{name} vdd_{name} 0 pwl(0 0 {RAMP:.3e} {{vdd}})\n" for name in SUPPLIES)


def read_columns(path, count):
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] < count or data.shape[0] < 10:
        raise spice.SpiceError(f"{path} holds no usable waveform")
    keep = np.concatenate(([True], np.diff(data[:, 0]) > 0))
    return data[keep]


def latest_before(edges, time):
    earlier = np.asarray(edges)[np.asarray(edges) < time]
    if earlier.size == 0:
        raise measure.MeasureError(f"no edge ahead of {time * 1e12:.1f} ps")
    return float(earlier[-1])


def launching_edge(chain, edge):
    """The ck0 edge behind a clk_ser edge, followed back through the rising edges of each stage.

    chain lists the rising edges of the stages from ck0 to the one ahead of clk_ser, each taken as the
    latest of its stage before the edge that it drives."""
    for edges in reversed(chain):
        edge = latest_before(edges, edge)
    return edge


def slot_edge(ck0_edge, c0_edges):
    """The c0 edge that opens the slot of bit 0 of the word launched from this ck0 edge."""
    target = ck0_edge + SLOT_CYCLES * CK_PERIOD
    after = np.asarray(c0_edges)[np.asarray(c0_edges) > target]
    if after.size == 0 or after[0] - target > CK_PERIOD / 2:
        raise measure.MeasureError(f"no c0 edge within half a period after {target * 1e12:.1f} ps")
    return float(after[0])


def slot_delay(times, stream, slot_input, previous_input, opens, level):
    """Mean delay from the edges that open slot 0 to the stream's crossings that they cause.

    A slot 0 edge moves the stream where its input differs from the slot 3 input before it. The
    crossing is the first one in that direction after the edge, as no later slot turns the stream
    the same way within two slots."""
    delays = []
    for edge in opens:
        if edge - UI < times[0] or edge + 3 * UI > times[-1]:
            continue
        new = np.interp(edge + UI / 2, times, slot_input) > level
        old = np.interp(edge - UI / 2, times, previous_input) > level
        if new == old:
            continue
        after = measure.crossings(times, stream, level, rising=new)
        after = after[after > edge]
        if after.size == 0 or after[0] - edge > 2 * UI:
            raise measure.MeasureError(f"the stream does not follow the slot opened at {edge * 1e12:.1f} ps")
        delays.append(after[0] - edge)
    if len(delays) < 4:
        raise measure.MeasureError(f"only {len(delays)} slot 0 edges move the stream")
    delays = np.array(delays)
    if np.ptp(delays) > UI / 4:
        raise measure.MeasureError(f"the slot 0 delays spread from {delays.min() * 1e12:.1f} to {delays.max() * 1e12:.1f} ps")
    return float(np.mean(delays))


def pulse_delay(times, drive, far, start, level):
    """(far-end phase, cursors, delay from the middle of the bit at the driver input to its far-end main cursor)."""
    phase, cursors = measure.pulse_cursors(times, far, start, UI, before=2, after=10)
    rises, falls = measure.crossings(times, drive, level), measure.crossings(times, drive, level, rising=False)
    if rises.size != 1 or falls.size != 1 or not rises[0] < falls[0] < phase:
        raise measure.MeasureError("the driver input shows no single pulse ahead of the far-end peak")
    return phase, cursors, phase - (rises[0] + falls[0]) / 2


def pulse_response(header, netlist, folder, codes, level):
    """Far-end differential response of the transistor driver to one main bit, all slices on main."""
    start = PULSE_START
    stop = start + 2.2e-9
    pulse = deckparts.pwl([(0, 0), (start, 1), (start + UI, 0)], 12e-12)
    inverted = deckparts.pwl([(0, 1), (start, 0), (start + UI, 1)], 12e-12)
    text = "\n".join([
        "* driver pulse response through the channel",
        header, netlist, deckparts.blocks("driver"),
        f'.include "{folder / "channel.sp"}"',
        "vdd_drv vdd_drv 0 {vdd}", "vdd_pre vdd_pre 0 {vdd}",
        f"vmain main_src 0 {pulse}", "rmain main_src main 200",
        f"vmainb mainb_src 0 {inverted}", "rmainb mainb_src mainb 200",
        "vpre pre_src 0 0", "rpre pre_src pre 200",
        "vpreb preb_src 0 {vdd}", "rpreb preb_src preb 200",
        "vpost post_src 0 0", "rpost post_src post 200",
        "vpostb postb_src 0 {vdd}", "rpostb postb_src postb 200",
        deckparts.static_sources(deckparts.slice_select(0, 0) + deckparts.bits("pu", codes["pu_code"], 4) + deckparts.bits("pd", codes["pd_code"], 4)),
        deckparts.driver_instance(),
        "xch txp txn rxp rxn channel", rx_load(),
        OPTIONS, f".tran 1p {stop:.4e} 0 {MAX_STEP}",
        ".control", "set wr_singlescale", "set wr_vecnames", "run",
        "wrdata pulse.txt v(rxp) v(rxn) v(main)", ".endc", ".end"])
    spice.run(text, folder, "pulse")
    data = read_columns(folder / "pulse.txt", 4)
    times, volts = data[:, 0], data[:, 1] - data[:, 2]
    phase, cursors, delay = pulse_delay(times, data[:, 3], volts, start, level)
    return phase, cursors, delay


def predicted_sample(slot, slot_delay, drive_delay):
    """Far-end sampling instant of the first compared bit: from the c0 edge that opens the slot of bit 0,
    through mux4, SKIP_BITS bits and half a bit on, and through the driver and channel."""
    return slot + slot_delay + (SKIP_BITS + 0.5) * UI + drive_delay


def check_latency(measured, predicted):
    # a stream shifted by a bit still gives 0 errors at the wrong lag, so the lag is held to the prediction
    if not np.isfinite(measured) or not np.isfinite(predicted):
        raise measure.MeasureError(f"no latency can be checked from {measured} and {predicted}")
    error = (measured - predicted) / UI
    if abs(error) > LATENCY_BOUND:
        raise measure.MeasureError(f"the compared bits arrive {error:+.2f} UI from the predicted latency")
    return error


def agreement_pct(model_mv, transistor_mv):
    # a closed transistor eye gives a large figure against an open model eye, which fails the row as it should
    if not np.isfinite(model_mv) or not np.isfinite(transistor_mv) or transistor_mv == 0:
        raise measure.MeasureError(f"no agreement can be taken between {model_mv} mV and {transistor_mv} mV")
    return abs(model_mv - transistor_mv) / abs(transistor_mv) * 100


def worst_case_lines(receiver, pre, post):
    """Figure lines of the worst-case linear eye of the run's own pulses at the lane's taps."""
    if receiver is None:
        # another run's pulses would not describe this lane, so nothing is printed in their place
        return ["no model or worst-case eye: the codes and taps were given, so this run characterised no pulses"]
    found = receiver.worst_case_eye(pre, post)
    return [f"model_worst_case_eye_height_mv = {found['height_mv']:.4g}",
            f"model_worst_case_eye_width_ui = {found['width_ui']:.4g}"]


def first_clock_edge():
    """Nominal first clk_ser rising edge: START_CYCLES ck0 edges after the first one past the reset release.

    The eye search starts here; the launches follow the edges that the clock deck measures."""
    first = CK0_DELAY + CK_PERIOD * np.ceil((RESET_RELEASE + 40e-12 - CK0_DELAY) / CK_PERIOD)
    return first + START_CYCLES * CK_PERIOD + CLK_SER_DELAY


def launch_times(clock_edges, delay, drive_offset):
    """Start of each word's ser_d source edge, so that ser_d crosses mid-supply delay after its clk_ser edge."""
    if len(clock_edges) < WORDS:
        raise measure.MeasureError(f"{len(clock_edges)} clk_ser edges for {WORDS} words")
    return [edge + delay - drive_offset for edge in clock_edges[:WORDS]]


def reset_source():
    return (f"vrst rst_src 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + 20e-12:.4e} {{vdd}})\n"
            f"rrst rst_src rst_n 1k\ncrst rst_n 0 {DATA_WIRE}\n")


def data_source(net, steps, ohms=DATA_OHM):
    return (f"v{net} {net}_src 0 {deckparts.pwl(steps, DATA_EDGE)}\n"
            f"r{net} {net}_src {net} {ohms}\nc{net} {net} 0 {DATA_WIRE}\n")


def probe_steps():
    """A ser_d pulse from PROBE_TIME, back at zero well before clk_ser starts, as in the lane."""
    return [(0, 0), (PROBE_TIME, 1), (PROBE_TIME + PROBE_WIDTH, 0)]


def word_steps(sent, launches, lane):
    return [(0, 0)] + [(time, int(sent[word * WORD_BITS + lane])) for word, time in enumerate(launches)]


def clock_deck(header, netlist, stop, steps):
    """ser16to4 and ffemux from the lane's clocks and reset, every ser_d stepping as steps(lane) gives.

    The driver is left out, as it loads no clock."""
    supplies = "".join(f"vdd_{name} vdd_{name} 0 pwl(0 0 {RAMP:.3e} {{vdd}})\n" for name in ("ser", "mux", "clk"))
    lines = ["* serialiser and retiming clocks of the lane", header, netlist, deckparts.blocks("ser16to4", "ffemux"),
             supplies, clocks(), reset_source()]
    for lane in range(WORD_BITS):
        lines.append(data_source(f"ser_d{lane}", steps(lane)))
    lines += ["xser " + " ".join(f"ser_d{index}" for index in range(15, -1, -1))
              + " ck0_local rst_n clk_ser lane3 lane2 lane1 lane0 vdd_ser 0 ser16to4",
              deckparts.ffemux_instance(),
              f"cclk clk_ser 0 {CLK_SER_LOAD}", "cck0_local ck0_local 0 {cwire}"]
    lines += [f"c{net} {net} 0 {{cwire}}" for net in ("lane3", "lane2", "lane1", "lane0")]
    lines += deckparts.stream_wires()
    lines += [OPTIONS, f".tran 1p {stop:.4e} 0 {MAX_STEP}",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              "wrdata clock.txt v(clk_ser) v(ser_d0)", ".endc", ".end"]
    return "\n".join(lines)


def clock_timing(times, clock, lane, level):
    """(clk_ser rising edges after the reset release, delay from the start of a ser_d source edge to its
    mid-supply crossing, rising and falling averaged) of the clock deck."""
    edges = measure.crossings(times, clock, level)
    edges = edges[edges > RESET_RELEASE]
    rises, falls = measure.crossings(times, lane, level), measure.crossings(times, lane, level, rising=False)
    if rises.size != 1 or falls.size != 1:
        raise measure.MeasureError("the clock deck's ser_d pulse does not cross mid-supply once each way")
    drive = [rises[0] - PROBE_TIME, falls[0] - PROBE_TIME - PROBE_WIDTH]
    if not all(0 < value < 2 * DATA_EDGE for value in drive):
        raise measure.MeasureError("the clock deck's ser_d crossings lie outside their source edges")
    if edges.size < 2 or edges[0] < PROBE_TIME + PROBE_WIDTH + 2 * DATA_EDGE:
        raise measure.MeasureError(f"the clock deck shows {edges.size} clk_ser edges, not two after the ser_d pulse")
    if abs(edges[1] - edges[0] - WORD_BITS * UI) > UI / 4:
        raise measure.MeasureError(f"clk_ser edges {(edges[1] - edges[0]) * 1e12:.1f} ps apart, not a word")
    return edges, float(np.mean(drive))


def predicted_edges(edges):
    """clk_ser edges of the words: the first as measured, the later ones a word period after the second."""
    return [edges[0]] + [edges[1] + word * WORD_BITS * UI for word in range(WORDS)]


def word_edges(times, clock, level, grid):
    """clk_ser rising edges of the clock deck that carries the words, one a word, each near its place on grid."""
    edges = measure.crossings(times, clock, level)
    edges = edges[edges > RESET_RELEASE]
    if edges.size < WORDS:
        raise measure.MeasureError(f"the clock deck shows {edges.size} clk_ser edges for {WORDS} words")
    edges = edges[:WORDS]
    if np.max(np.abs(edges - np.asarray(grid[:WORDS]))) > UI / 4:
        raise measure.MeasureError("the clk_ser edges of the words leave the word grid")
    return edges


def launch_offsets(times, lanes, clock_edges, sent, level):
    """Delay of every ser_d edge after the clk_ser edge that launches it; an edge out of its word fails."""
    offsets = []
    for lane, volts in enumerate(lanes):
        levels = np.concatenate(([0], sent[lane::WORD_BITS]))
        changes = np.flatnonzero(np.diff(levels))
        found = np.sort(np.concatenate((measure.crossings(times, volts, level), measure.crossings(times, volts, level, rising=False))))
        if found.size != changes.size:
            raise measure.MeasureError(f"ser_d{lane} crosses mid-supply {found.size} times for {changes.size} changes")
        for word, time in zip(changes, found):
            if not clock_edges[word] < time < clock_edges[word] + WORD_BITS * UI:
                raise measure.MeasureError(f"ser_d{lane} of word {word} changes outside the word of its clk_ser edge")
            offsets.append(time - clock_edges[word])
    if not offsets:
        raise measure.MeasureError("no ser_d edge to check")
    return np.array(offsets)


def check_launch(offsets, delay):
    worst = float(np.max(np.abs(np.asarray(offsets) - delay)))
    if not np.isfinite(worst) or worst > LAUNCH_TOLERANCE:
        raise measure.MeasureError(f"a ser_d edge lies {worst * 1e12:.2f} ps from its launch at {delay * 1e12:.1f} ps")
    return float(np.mean(offsets))


def code_levels(codes):
    return deckparts.bits("pu", codes[0], 4) + deckparts.bits("pd", codes[1], 4)


def code_sources(before, after, start):
    """The pull-up and pull-down lines, each from its level before the step to the one after, starting at start."""
    text = ""
    for (net, old), (_, new) in zip(code_levels(before), code_levels(after)):
        text += data_source(net, [(0, old), (start, new)], CODE_OHM)
    return text


def code_step(times, lines, before, after, level):
    """Mean mid-supply crossing of the code lines that change; each must change exactly once."""
    found = []
    for (net, old), (_, new), volts in zip(code_levels(before), code_levels(after), lines):
        rising = measure.crossings(times, volts, level)
        falling = measure.crossings(times, volts, level, rising=False)
        if old == new:
            if rising.size or falling.size:
                raise measure.MeasureError(f"{net} moves, although its level does not change")
            continue
        moved = rising if new else falling
        if moved.size != 1 or (falling if new else rising).size:
            raise measure.MeasureError(f"{net} does not step once from {old} to {new}")
        found.append(moved[0])
    if not found:
        raise measure.MeasureError("the codes do not step: the logic holds no dither pair")
    return float(np.mean(found))


def lane_deck(header, netlist, folder, codes, pre, post, sent, launches, step, stop):
    lines = ["* thrisk_tx lane through the channel", header, netlist, deckparts.blocks("thrisk_tx"),
             f'.include "{folder / "channel.sp"}"', supplies(), clocks(), reset_source()]
    for lane in range(WORD_BITS):
        lines.append(data_source(f"ser_d{lane}", word_steps(sent, launches, lane)))
    lines.append(code_sources((codes["pu_code"], codes["pd_code"]), (codes["pu_dither"], codes["pd_dither"]), step))
    levels = (deckparts.slice_select(pre, post) + deckparts.bits("cmp_trim", codes["cmp_trim"], 6)
              + [("cal_sel1", 0), ("cal_sel0", 1), ("rep_en", 0)])
    lines.append(deckparts.static_sources(levels))
    lines += ["vcmp cmp_src 0 pulse(0 {vdd} 1n 20p 20p 5.1n 10.24n)", "rcmp cmp_src cmp_clk 1k", "rrext rext 0 200"]
    ports = (" ".join(f"ser_d{index}" for index in range(15, -1, -1)) + " ck0 ck90 ck180 ck270 rst_n clk_ser "
             + "pu3 pu2 pu1 pu0 pd3 pd2 pd1 pd0 " + " ".join(f"sel{index}" for index in range(31, -1, -1))
             + " cmp_trim5 cmp_trim4 cmp_trim3 cmp_trim2 cmp_trim1 cmp_trim0 cmp_clk cal_sel1 cal_sel0 rep_en cmp_out txp txn rext "
             + " ".join(f"vdd_{name}" for name in SUPPLIES) + " 0")
    lines += [f"xtx {ports} thrisk_tx", f"cclk clk_ser 0 {CLK_SER_LOAD}", "ccmp cmp_out 0 1f",
              "xch txp txn rxp rxn channel", rx_load(),
              OPTIONS, f".tran 1p {stop:.4e} 0 {MAX_STEP}",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              "wrdata lane.txt v(rxp) v(rxn) v(txp) v(txn) v(clk_ser) " + " ".join(f"i(vdd_{name})" for name in SUPPLIES)
              + " " + " ".join(f"v({net})" for net in PROBES),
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
    level = float(entry["vdd"]) / 2
    delay = launch_delay(entry["name"])

    # trim, codes, dither partners and taps from the logic on the corner's model
    receiver = None
    if given:
        codes = dict(zip(("cmp_trim", "pu_code", "pd_code", "pu_dither", "pd_dither", "pre", "post"), given))
        print("codes and taps given, not trained")
    else:
        codes = train.train(header, netlist, folder / "train", entry)
        receiver = Receiver.from_dict(json.loads(Path(codes["model_path"]).read_text())["pulses"])
    pre, post = codes["pre"], codes["post"]
    for name in ("cmp_trim", "pu_code", "pd_code", "pu_dither", "pd_dither"):
        print(f"{name} = {codes[name]}")
    print(f"pre_taps = {pre}")
    print(f"post_taps = {post}")

    # the bench's own searches on the transistors, as a cross-check while designing; signoff leaves them
    # out, as the replica bench prints the unquantised codes and zout searches them on the transistors
    if cross_check:
        search = calibrate.calibrate(header, netlist, folder / "calibrate")
        for name in ("cmp_trim", "pu_code", "pd_code"):
            print(f"bench_{name} = {search[name]}")
    _, cursors, drive_delay = pulse_response(header, netlist, folder, codes, level)
    bench_pre, bench_post, predicted = measure.choose_taps(cursors, 2)
    print(f"bench_pre_taps = {bench_pre}")
    print(f"bench_post_taps = {bench_post}")
    print(f"pulse_main_mv = {cursors[2] * 1e3:.4g}")
    print(f"predicted_eye_mv = {predicted * 1e3:.4g}")
    print(f"drive_delay_ps = {drive_delay * 1e12:.4g}")

    # clk_ser edges and the ser_d drive from the serialiser and retiming alone, first with a ser_d pulse,
    # then with the lane's words on that grid. The edges move by a few ps with the words that the
    # serialiser carries, so each word is launched on the edge that the second run gives it.
    sent = measure.prbs(7, WORDS * WORD_BITS)
    spice.run(clock_deck(header, netlist, first_clock_edge() + WORD_BITS * UI + 200e-12, lambda lane: probe_steps()),
              folder / "clock", "clock")
    data = read_columns(folder / "clock" / "clock.txt", 3)
    edges, drive_offset = clock_timing(data[:, 0], data[:, 1], data[:, 2], level)
    grid = predicted_edges(edges)
    launches = launch_times(grid, delay, drive_offset)
    spice.run(clock_deck(header, netlist, grid[WORDS - 1] + 100e-12, lambda lane: word_steps(sent, launches, lane)),
              folder / "words", "clock")
    data = read_columns(folder / "words" / "clock.txt", 3)
    clock_edges = word_edges(data[:, 0], data[:, 1], level, grid)
    print(f"clk_ser_first_ps = {clock_edges[0] * 1e12:.5g}")
    print(f"clk_ser_pattern_ps = {np.ptp(clock_edges - np.asarray(grid[:WORDS])) * 1e12:.3g}")
    print(f"ser_drive_ps = {drive_offset * 1e12:.4g}")

    # the code lines leave flops on the same tree as ser_d, so they step at ser_d's launch
    launches = launch_times(clock_edges, delay, drive_offset)
    step = clock_edges[STEP_WORD] + delay - drive_offset
    stop = launches[0] + (SKIP_BITS + COMPARED) * UI + LATENCY
    spice.run(lane_deck(header, netlist, folder, codes, pre, post, sent, launches, step, stop), folder, "lane")
    data = read_columns(folder / "lane.txt", COLUMNS)
    times = data[:, 0]
    near = data[:, 3] - data[:, 4]
    probe = {net: data[:, 6 + len(SUPPLIES) + index] for index, net in enumerate(PROBES)}

    # each word's ser_d against the lane's own clk_ser edges
    lane_edges = measure.crossings(times, data[:, 5], level)
    lane_edges = lane_edges[lane_edges > RESET_RELEASE]
    if lane_edges.size < WORDS:
        raise measure.MeasureError(f"the lane shows {lane_edges.size} clk_ser edges for {WORDS} words")
    offsets = launch_offsets(times, [probe[f"ser_d{lane}"] for lane in range(WORD_BITS)], lane_edges, sent, level)
    print(f"ser_launch_ps = {check_launch(offsets, delay) * 1e12:.4g}")
    print(f"ser_launch_spread_ps = {np.ptp(offsets) * 1e12:.3g}")

    times, far, first_bit, window, found, lag = far_eye(data)
    received = (measure.sample(times, far, first_bit, UI, COMPARED, found["phase"]) > 0).astype(np.int8)
    errors, compared = checked_bits(received, window)
    print(f"bit_errors = {errors}")
    print(f"bits_compared = {compared}")
    print(f"prbs_order = {measure.prbs_order(received)}")
    print(f"eye_height_mv = {found['height'] * 1e3:.4g}")
    print(f"eye_width_ui = {found['width']:.4g}")

    # the model on the same 127 bits, and the worst pattern of its pulses, which those bits miss
    model = None
    if receiver is not None:
        model = receiver.lane_eye(sent, SKIP_BITS, COMPARED, pre, post)
        print(f"model_eye_height_mv = {model['height_mv']:.4g}")
        print(f"model_eye_width_ui = {model['width_ui']:.4g}")
    for line in worst_case_lines(receiver, pre, post):
        print(line)

    # latency against the stages: the clock path to the slot 0 edge, mux4, and the driver and channel
    clock = lane_edges[0]
    chain = [measure.crossings(times, probe[net], level) for net in ("ck0", "xtx.ck0_local", "xtx.xser.ck_div2", "xtx.xser.ck_ser")]
    opens = measure.crossings(times, probe["xtx.xffe.c0"], level)
    slot = slot_edge(launching_edge(chain, clock), opens)
    mux = slot_delay(times, probe["xtx.main"], probe["xtx.xffe.main0"], probe["xtx.xffe.main3"], opens[opens > slot], level)
    measured = first_bit + found["phase"]
    predicted_time = predicted_sample(slot, mux, drive_delay)
    print(f"clock_to_slot_ps = {(slot - clock) * 1e12:.4g}")
    print(f"slot_delay_ps = {mux * 1e12:.4g}")
    print(f"latency_ui = {(measured - clock) / UI:.4g}")
    print(f"latency_predicted_ui = {(predicted_time - clock) / UI:.4g}")
    print(f"latency_error_ui = {(measured - predicted_time) / UI:.3g}")

    # the codes step between the dither pair in traffic
    start = first_clock_edge()
    near_lag, near_phase = find_bits(times, near, start, window, LAGS)
    near_first = start + near_lag * UI + near_phase - UI / 2
    before, after = (codes["pu_code"], codes["pd_code"]), (codes["pu_dither"], codes["pd_dither"])
    stepped = code_step(times, [probe[net] for net, _ in code_levels(before)], before, after, level)
    step_bit = (stepped - near_first) / UI
    print(f"code_step_bit = {step_bit:.4g}")
    print(f"code_step_after_clk_ser_ps = {(stepped - latest_before(lane_edges, stepped)) * 1e12:.4g}")
    print(f"pu_code_before = {before[0]}")
    print(f"pd_code_before = {before[1]}")
    print(f"pu_code_after = {after[0]}")
    print(f"pd_code_after = {after[1]}")

    if model is not None:
        print(f"agreement_pct = {agreement_pct(model['height_mv'], found['height'] * 1e3):.4g}")

    begin = near_first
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
        plots.plot_eye(times, far, first_bit, window, found, plot, corner_name)

    # checked last, so that a failing run still prints every figure
    check_latency(measured, predicted_time)
    if not STEP_MARGIN <= step_bit <= COMPARED - STEP_MARGIN:
        raise measure.MeasureError(f"the codes step at compared bit {step_bit:.1f}, not inside the compared bits")
    return found


def checked_bits(received, sent):
    """(bit errors, bits compared) of the received bits against the sent ones."""
    return measure.compare(received, sent), len(received)


def far_eye(data):
    """(times, far-end volts, time of the first compared bit, compared bits, eye, latency in bits) of a lane waveform."""
    times, far = data[:, 0], data[:, 1] - data[:, 2]
    window = measure.prbs(7, WORDS * WORD_BITS)[SKIP_BITS:SKIP_BITS + COMPARED]
    start = first_clock_edge()
    lag, phase = find_bits(times, far, start, window, LAGS)
    first_bit = start + lag * UI + phase - UI / 2
    return times, far, first_bit, window, measure.eye(times, far, first_bit, UI, window), lag


def main(argv=None):
    parser = argparse.ArgumentParser(description="lane of thrisk_tx through the channel")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE")
    parser.add_argument("--out")
    parser.add_argument("--plot")
    parser.add_argument("--codes", help="TRIM,PU,PD,PU_DITHER,PD_DITHER,PRE,POST to rerun the lane without training")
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
        plots.plot_eye(times, far, first_bit, window, found, args.plot, args.corner)
        return 0
    try:
        given = [int(word) for word in args.codes.split(",")] if args.codes else None
        if given and len(given) != 7:
            parser.error("--codes takes TRIM,PU,PD,PU_DITHER,PD_DITHER,PRE,POST")
        run(args.corner, changes, folder, args.plot, given, args.cross_check)
    except (spice.SpiceError, measure.MeasureError, ValueError) as error:
        print(f"lane failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(spice.with_cpu(main()))
