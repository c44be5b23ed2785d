import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

from model import channel, measure

from model.stateye import Receiver

from . import calibrate, deckparts, plots, pulses, spice
from .clocking import CK0_DELAY, CK_PERIOD, DATA_OHM, DATA_WIRE, OPTIONS, RAMP, UI, WORD_BITS, clocks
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
# ser_d and the code lines follow clk_ser through a lossless line, so that each word leaves on its own
# clk_ser edge as it does from the logic's flops. The line is matched at both ends and sensed by a
# controlled source, which leaves clk_ser's load as it was.
LINE_OHM = 1000
# ser_d crosses mid-supply about this long after its source, behind the port's 500 ohm and the latch pin
PIN_DELAY = 1.1e-12
# each change follows the delayed clk_ser within a quarter word of its nominal launch, where the delayed
# clock rises once and is settled low at the start and high at the end
LAUNCH_WINDOW = CK_PERIOD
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
# the pulse of the slot that carries the first compared bit gives the cursors and the drive delay
PULSE_SLOT = SKIP_BITS % 4
SUPPLIES = ("drv", "pre", "mux", "clk", "ser", "cal")
# nets that the lane writes after the pads, clk_ser and the supply currents
PROBES = (("ck0", "xtx.ck0_local", "xtx.xser.ck_div2", "xtx.xser.ck_ser", "xtx.xffe.c0", "xtx.xffe.main0",
           "xtx.xffe.main3", "xtx.main") + tuple(f"ser_d{lane}" for lane in range(16))
          + ("pu3", "pu2", "pu1", "pu0", "pd3", "pd2", "pd1", "pd0", "launch"))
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


def pulse_figures(pulses, slot=PULSE_SLOT):
    """(far-end cursors, drive delay) of a slot in the pulses of a model file.

    The cursors run from two bits before the main cursor, taken at the phase of the peak, to ten
    after it, and the drive delay from the middle of the bit at the driver input to that main cursor."""
    receiver = Receiver.from_dict(pulses)
    middle = pulses["slots"][slot].get("main_middle_ps")
    if middle is None:
        raise measure.MeasureError("the pulses hold no middle of the bit at the driver input")
    times = np.arange(receiver.starts[slot] - 4 * UI, receiver.ends[slot] + UI, receiver.step)
    phase, cursors = measure.pulse_cursors(times, receiver.pulse(slot, times), times[0], UI, before=2, after=10)
    return cursors, phase - float(middle) * 1e-12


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
    found = receiver.worst_case_eye(pre, post)
    return [f"model_worst_case_eye_height_mv = {found['height_mv']:.4g}",
            f"model_worst_case_eye_width_ui = {found['width_ui']:.4g}"]


def first_clock_edge():
    """Nominal first clk_ser rising edge: START_CYCLES ck0 edges after the first one past the reset release.

    The eye search starts here; the launches follow the edges that the clock deck measures."""
    first = CK0_DELAY + CK_PERIOD * np.ceil((RESET_RELEASE + 40e-12 - CK0_DELAY) / CK_PERIOD)
    return first + START_CYCLES * CK_PERIOD + CLK_SER_DELAY


def reset_source():
    return (f"vrst rst_src 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + 20e-12:.4e} {{vdd}})\n"
            f"rrst rst_src rst_n 1k\ncrst rst_n 0 {DATA_WIRE}\n")


def line_source(delay):
    """clk_ser delayed by delay on net launch."""
    # rel=10 as on the channel's lines. With the default the line set a breakpoint after every ripple on
    # clk_ser and held the lane's step near 1.3 ps, 5,059 time points at tt against 2,067.
    return (f"ecopy copy 0 clk_ser 0 2\nrcopy copy line_in {LINE_OHM}\n"
            f"tlaunch line_in 0 launch 0 z0={LINE_OHM} td={delay:.4e} rel=10\nrlaunch launch 0 {LINE_OHM}\n")


def nominal_launches(delay):
    """Nominal launch of each word: delay after its clk_ser edge on the nominal word grid."""
    return [first_clock_edge() + word * WORD_BITS * UI + delay for word in range(WORDS)]


def launched(centre):
    """0 before the launch window about centre, 1 after it, and inside it the delayed clk_ser, clipped to
    10 and 90% of the supply and scaled to 0 and 1, so that it crosses one half with the clock."""
    return (f"(time < {centre - LAUNCH_WINDOW:.4e} ? 0 : time > {centre + LAUNCH_WINDOW:.4e} ? 1 : "
            f"min(1, max(0, (v(launch) - 0.1 * {{vdd}}) / (0.8 * {{vdd}}))))")


def launch_source(net, steps, ohms=DATA_OHM):
    """A net behind its source resistance and wire that starts at the level of steps[0] and takes each
    later (centre, level) at the delayed clk_ser edge about centre."""
    level = steps[0][1]
    terms = [str(level)]
    for centre, new in steps[1:]:
        if new != level:
            terms.append(("+ " if new else "- ") + launched(centre))
            level = new
    return (f"b{net} {net}_src 0 v = {{vdd}} * ({' '.join(terms)})\n"
            f"r{net} {net}_src {net} {ohms}\nc{net} {net} 0 {DATA_WIRE}\n")


def word_steps(sent, centres, lane):
    return [(0, 0)] + [(centre, int(sent[word * WORD_BITS + lane])) for word, centre in enumerate(centres)]


def predicted_edges(edges):
    """clk_ser edges of the words: the first as measured, the later ones a word period after the second."""
    return [edges[0]] + [edges[1] + word * WORD_BITS * UI for word in range(WORDS)]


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


def line_edges(times, line, clock_edges, delay, level):
    """Rising edges of the delayed clk_ser, one for each word's clk_ser edge and within a UI of it plus delay."""
    edges = measure.crossings(times, line, level)
    found = []
    for edge in clock_edges[:WORDS]:
        near = edges[np.abs(edges - edge - delay) < UI]
        if near.size != 1:
            raise measure.MeasureError(f"the delayed clk_ser shows {near.size} edges near {(edge + delay) * 1e12:.1f} ps")
        found.append(near[0])
    return np.array(found)


def code_levels(codes):
    return deckparts.bits("pu", codes[0], 4) + deckparts.bits("pd", codes[1], 4)


def code_sources(before, after, centre):
    """The pull-up and pull-down lines, each from its level before the step to the one after, launched
    about centre."""
    text = ""
    for (net, old), (_, new) in zip(code_levels(before), code_levels(after)):
        text += launch_source(net, [(0, old), (centre, new)], CODE_OHM)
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


def lane_deck(header, netlist, folder, codes, pre, post, sent, delay, stop):
    centres = nominal_launches(delay)
    lines = ["* thrisk_tx lane through the channel", header, netlist, deckparts.blocks("thrisk_tx"),
             f'.include "{folder / "channel.sp"}"', supplies(), clocks(), reset_source(), line_source(delay - PIN_DELAY)]
    for lane in range(WORD_BITS):
        lines.append(launch_source(f"ser_d{lane}", word_steps(sent, centres, lane)))
    # the code lines leave flops on the same tree as ser_d, so they step at ser_d's launch
    lines.append(code_sources((codes["pu_code"], codes["pd_code"]), (codes["pu_dither"], codes["pd_dither"]), centres[STEP_WORD]))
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
    if given:
        codes = dict(zip(("cmp_trim", "pu_code", "pd_code", "pu_dither", "pd_dither", "pre", "post"), given))
        print("codes and taps given, not trained")
        pulse_data = pulses.characterise(header, netlist, folder / "pulses", codes["pu_code"], codes["pd_code"])
    else:
        codes = train.train(header, netlist, folder / "train", entry)
        pulse_data = json.loads(Path(codes["model_path"]).read_text())["pulses"]
    receiver = Receiver.from_dict(pulse_data)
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

    # cursors and drive delay from the pulses of this run, which the loop's codes were trained on
    cursors, drive_delay = pulse_figures(pulse_data)
    bench_pre, bench_post, predicted = measure.choose_taps(cursors, 2)
    print(f"pulse_pu_code = {pulse_data['pu_code']}")
    print(f"pulse_pd_code = {pulse_data['pd_code']}")
    print(f"bench_pre_taps = {bench_pre}")
    print(f"bench_post_taps = {bench_post}")
    print(f"pulse_main_mv = {cursors[2] * 1e3:.4g}")
    print(f"predicted_eye_mv = {predicted * 1e3:.4g}")
    print(f"drive_delay_ps = {drive_delay * 1e12:.4g}")

    sent = measure.prbs(7, WORDS * WORD_BITS)
    stop = nominal_launches(delay)[0] + (SKIP_BITS + COMPARED) * UI + LATENCY
    spice.run(lane_deck(header, netlist, folder, codes, pre, post, sent, delay, stop), folder, "lane")
    data = read_columns(folder / "lane.txt", COLUMNS)
    times = data[:, 0]
    near = data[:, 3] - data[:, 4]
    probe = {net: data[:, 6 + len(SUPPLIES) + index] for index, net in enumerate(PROBES)}

    # each word's ser_d against the lane's own clk_ser edges and against the delayed clock that launched it
    lane_edges = measure.crossings(times, data[:, 5], level)
    lane_edges = lane_edges[lane_edges > RESET_RELEASE]
    if lane_edges.size < WORDS:
        raise measure.MeasureError(f"the lane shows {lane_edges.size} clk_ser edges for {WORDS} words")
    lanes = [probe[f"ser_d{lane}"] for lane in range(WORD_BITS)]
    offsets = launch_offsets(times, lanes, lane_edges, sent, level)
    launch_edges = line_edges(times, probe["launch"], lane_edges, delay - PIN_DELAY, level)
    print(f"clk_ser_first_ps = {lane_edges[0] * 1e12:.5g}")
    print(f"clk_ser_pattern_ps = {np.ptp(lane_edges[:WORDS] - np.asarray(predicted_edges(lane_edges)[:WORDS])) * 1e12:.3g}")
    print(f"launch_line_error_ps = {np.max(np.abs(launch_edges - lane_edges[:WORDS] - delay + PIN_DELAY)) * 1e12:.3g}")
    print(f"ser_pin_delay_ps = {np.mean(launch_offsets(times, lanes, launch_edges, sent, level)) * 1e12:.3g}")
    print(f"ser_launch_ps = {check_launch(offsets, delay) * 1e12:.4g}")
    print(f"ser_launch_spread_ps = {np.ptp(offsets) * 1e12:.3g}")

    times, far, first_bit, window, found, lag = far_eye(data)
    received, errors, compared = checked_bits(times, far, first_bit, found["phase"], window)
    print(f"bit_errors = {errors}")
    print(f"bits_compared = {compared}")
    print(f"prbs_order = {measure.prbs_order(received)}")
    print(f"eye_height_mv = {found['height'] * 1e3:.4g}")
    print(f"eye_width_ui = {found['width']:.4g}")

    # the model on the same 127 bits, and the worst pattern of its pulses, which those bits miss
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


def checked_bits(times, volts, first, phase, sent):
    """(received bits, bit errors, bits compared) of a waveform from the first compared bit: only the bits
    whose sampling instants it holds are received and compared with as many sent bits."""
    compared = measure.held_bits(times, volts, first, UI, len(sent), phase)
    if compared == 0:
        raise measure.MeasureError("the waveform holds none of the compared bits")
    received = (measure.sample(times, volts, first, UI, compared, phase) > 0).astype(np.int8)
    return received, measure.compare(received, sent[:compared]), compared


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
    except (spice.SpiceError, measure.MeasureError, pulses.PulseError, ValueError) as error:
        print(f"lane failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(spice.with_cpu(main()))
