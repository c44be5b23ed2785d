import random

import cocotb
from cocotb.triggers import FallingEdge, Timer

from tb import figures, regmap
from tb.board import SER_PS, UPDATE_WORDS, WORD_PS, Board, now, value, write_figures, write_trace

US = 1_000_000
UPDATE_PS = UPDATE_WORDS * WORD_PS
ERR_COMPARATOR, ERR_TIMEOUT, ERR_RAIL, ERR_SILENT, ERR_EYE = (1 << bit for bit in range(5))

# the write lands, then one word goes through the 32:16 stage
START_BITS = 64


def check(failures, condition, text):
    if not condition:
        failures.append(text)


def finish(board, failures, name=None, values=None):
    if name is not None:
        write_figures(name, values or {})
    failures = board.problems + failures
    assert not failures, "\n".join(failures)


async def bring_up(board, failures, limit_us=150):
    await board.reset()
    ready = await board.wait_ready(limit_us)
    check(failures, ready is not None, f"link_ready did not rise within {limit_us} us of the reset release "
                                       f"(err {value(board.dut.err)} after {(now() - board.released) / US:.2f} us)")
    return ready


def check_ready_state(board, failures):
    dut = board.dut
    err = value(dut.err)
    check(failures, err == 0, f"err is {err} at link_ready")
    trim, pu, pd = value(dut.cmp_trim), value(dut.pu_code), value(dut.pd_code)
    pairs = board.settled(trim, pu)
    for name, code, pair in (("cmp_trim", trim, [pairs["trim"]]), ("pu_code", pu, [pairs["pu"]]), ("pd_code", pd, pairs["pd_any"])):
        try:
            steps = figures.steps_from_pairs(code, pair)
        except figures.FigureError as error:
            failures.append(f"{name}: {error}")
            continue
        check(failures, steps <= 1, f"{name} is {code}, {steps} steps from the plant's settled pair {pair}")
    best = board.best_taps()
    try:
        taps = figures.decode_taps(value(dut.slice_sel))
    except (figures.FigureError, TypeError) as error:
        failures.append(f"slice_sel at link_ready: {error}")
        taps = None
    check(failures, best is not None and taps == best[:2],
          f"taps (pre, post) {taps} against the receiver model's best setting {best}")


def check_tracking(board, failures, when, temp_c=None, vdd=None):
    """Both codes within a step of the plant's own pairs under the present conditions."""
    dut = board.dut
    pu, pd = value(dut.pu_code), value(dut.pd_code)
    pairs = board.settled(value(dut.cmp_trim), pu, temp_c=temp_c, vdd=vdd)
    for name, code, found in (("pu", pu, [pairs["pu"]]), ("pd", pd, pairs["pd_any"])):
        try:
            steps = figures.steps_from_pairs(code, found)
        except figures.FigureError as error:
            failures.append(f"{name}_code {when}: {error}")
            continue
        check(failures, steps <= 1, f"{name}_code is {code} {when}, {steps} steps from the plant's pairs {found}")


async def expect_flags(board, failures, flags, limit_us, name, every=True):
    """Run from reset until the flags are set (every one, or any one), then hold a while longer with link_ready low."""
    def raised(err):
        return err & flags == flags if every else err & flags != 0

    await board.reset()
    start = board.released
    seen = await board.wait_for(board.dut.err, raised, limit_us * US)
    check(failures, seen is not None, f"{name}: err never held {'all' if every else 'any'} of {flags:#07b} "
                                      f"within {limit_us} us (last {value(board.dut.err)})")
    await Timer(4 * UPDATE_PS, "ps")
    check(failures, not any(level == 1 for time, level in board.edges["link_ready"] if time >= start),
          f"{name}: link_ready rose")
    err = value(board.dut.err)
    check(failures, err is not None and raised(err), f"{name}: err is {err} at the end")
    return err


@cocotb.test()
async def bringup(dut):
    board = Board(dut)
    failures = []
    ready = await bring_up(board, failures)
    values = {}
    if ready is not None:
        values["reset_to_ready_us"] = (ready - board.released) / US
        check_ready_state(board, failures)
        check(failures, len(board.scans) == 15 * 32, f"{len(board.scans)} scans answered, not 480")

        # the loop keeps dithering inside the settled pairs
        await board.wait_updates(4)
        check_tracking(board, failures, "four updates after link_ready")
        check(failures, value(dut.link_ready) == 1 and value(dut.err) == 0, "link_ready fell after bring-up")
    write_trace("bringup", board.trace_record("bringup"))
    finish(board, failures, "bringup", values)


@cocotb.test()
async def ramp(dut):
    duration_ps, first, last = 200 * US, 0.0, 100.0
    board = Board(dut, temp_c=first)
    conditions = board.conditions
    failures = []
    ready = await bring_up(board, failures)
    values = {}
    if ready is not None:
        await board.write(regmap.CONTROL, regmap.control(prbs=regmap.PRBS7))
        start = now()
        await board.ramp_temperature(last, duration_ps)
        stop = now()

        updates = [time for time, _, _ in board.updates if start <= time <= stop]
        worst = figures.worst_leg_error(board.trajectory, start, stop, board.plant.leg_ohm, conditions.temp_at,
                                        conditions.vdd_at, extra=updates)
        samples = [(pu, pd) for time, pu, pd in board.updates if start <= time <= stop]
        held = [codes for time, codes in zip(board.trajectory.times, board.trajectory.codes) if start <= time <= stop]
        held.append(board.trajectory.at(start)[0])
        values = {"ramp_z_error_pct": round(worst[0], 3), "ramp_max_step": figures.max_step(samples)}
        try:
            values["ramp_us"], values["ramp_span_c"] = figures.ramp_extent(board.plant.evaluated, start, stop)
        except figures.FigureError as error:
            failures.append(f"ramp: {error}")
        check(failures, values["ramp_max_step"] <= 1, f"a code moved {values['ramp_max_step']} steps in one update")
        check(failures, all(0 < code < 15 for pair in held for code in pair), "a code reached a rail in the ramp")
        check(failures, not board.fell("link_ready", start, stop), "link_ready fell during the ramp")
        check(failures, board.set_since("err", start) == 0, "an err bit was set during the ramp")
        check(failures, len(samples) >= (stop - start) // UPDATE_PS - 1, f"only {len(samples)} updates in the ramp")
        check_tracking(board, failures, "at the end of the ramp", temp_c=conditions.temp_at(stop))

        # the generator still runs
        cycles = await capture(dut, 12)
        try:
            figures.align_prbs(figures.word_bits(cycles, 16), 7, 160, window=127)
        except (figures.FigureError, TypeError) as error:
            failures.append(f"no PRBS7 on ser_d at the end of the ramp: {error}")
        dut._log.info("worst leg error %.2f %% on %s at %.1f us", worst[0], worst[2], (worst[1] - start) / US)
    write_trace("ramp", board.trace_record("ramp"))
    finish(board, failures, "ramp", values)


@cocotb.test()
async def supply_step(dut):
    board = Board(dut)
    failures = []
    ready = await bring_up(board, failures)
    values = {}
    if ready is not None:
        nominal = board.plant.nominal_vdd
        await board.wait_updates(8)
        recoveries, errors, steps = [], [], []
        for level in (0.95 * nominal, nominal):
            step = now()
            steps.append(step)
            board.conditions.apply("vdd", step, level)
            await Timer(20 * UPDATE_PS, "ps")
            stop = now()
            updates = [time for time, _, _ in board.updates if step <= time <= stop]
            recovery = figures.recovery_time(board.trajectory, step, stop, board.plant.leg_ohm,
                                             board.conditions.temp_at, board.conditions.vdd_at, extra=updates)
            check(failures, recovery is not None, f"legs not back within 15% by {(stop - step) / US} us after "
                                                  f"the step to {level:.4f} V")
            recoveries.append((stop - step) if recovery is None else recovery)
            errors.append(figures.worst_leg_error(board.trajectory, step, stop, board.plant.leg_ohm,
                                                  board.conditions.temp_at, board.conditions.vdd_at, extra=updates)[0])
            check_tracking(board, failures, f"after the step to {level:.4f} V", vdd=board.conditions.vdd_at(stop))
        values = {"supply_recovery_us": max(recoveries) / US, "supply_z_error_pct": round(max(errors), 3)}
        try:
            values["supply_step_pct"] = figures.supply_step_pct(board.plant.evaluated, steps)
        except figures.FigureError as error:
            failures.append(f"supply step: {error}")
        check(failures, not board.fell("link_ready", ready), "link_ready fell after a supply step")
        check(failures, board.set_since("err", ready) == 0, "an err bit was set after a supply step")
    finish(board, failures, "supply_step", values)


@cocotb.test()
async def rext_open(dut):
    board = Board(dut, rext_ohm=1e9)
    failures = []
    err = await expect_flags(board, failures, ERR_TIMEOUT | ERR_RAIL, 25, "open rext", every=False)
    check(failures, err is None or err & (ERR_COMPARATOR | ERR_SILENT | ERR_EYE) == 0, f"open rext: err is {err}")
    finish(board, failures)


@cocotb.test()
async def rext_short(dut):
    board = Board(dut, rext_ohm=0.0)
    failures = []
    err = await expect_flags(board, failures, ERR_TIMEOUT | ERR_RAIL, 25, "shorted rext", every=False)
    check(failures, err is None or err & (ERR_COMPARATOR | ERR_SILENT | ERR_EYE) == 0, f"shorted rext: err is {err}")
    finish(board, failures)


@cocotb.test()
async def comparator_stuck_high(dut):
    board = Board(dut)
    board.stuck = 1
    failures = []
    await expect_flags(board, failures, ERR_COMPARATOR, 10, "comparator stuck high")
    finish(board, failures)


@cocotb.test()
async def comparator_stuck_low(dut):
    board = Board(dut)
    board.stuck = 0
    failures = []
    await expect_flags(board, failures, ERR_COMPARATOR, 10, "comparator stuck low")

    # a 1 written to an err bit of the status register clears it
    await board.write(regmap.STATUS, ERR_COMPARATOR << regmap.ERR_SHIFT)
    await Timer(4 * SER_PS, "ps")
    check(failures, value(dut.err) == 0, f"err is {value(dut.err)} after the clear")
    check(failures, value(dut.link_ready) == 0, "link_ready rose after the clear")
    finish(board, failures)


@cocotb.test()
async def receiver_silent(dut):
    board = Board(dut)
    board.receiver_mode = "silent"
    failures = []
    err = await expect_flags(board, failures, ERR_SILENT, 40, "silent receiver")
    check(failures, board.requests >= 1, "no scan was requested")
    check(failures, err is None or err & (ERR_COMPARATOR | ERR_TIMEOUT | ERR_RAIL) == 0, f"silent receiver: err is {err}")
    finish(board, failures)


@cocotb.test()
async def closed_eye(dut):
    board = Board(dut)
    board.receiver_mode = "closed"
    failures = []
    await expect_flags(board, failures, ERR_EYE, 120, "closed eye")
    check(failures, len(board.scans) == 15 * 32, f"{len(board.scans)} scans answered, not 480")
    finish(board, failures)


@cocotb.test()
async def swapped_pads(dut):
    board = Board(dut)
    board.receiver_mode = "swapped"
    failures = []
    await expect_flags(board, failures, ERR_EYE, 120, "swapped pads")
    check(failures, len(board.scans) == 15 * 32, f"{len(board.scans)} scans answered, not 480")
    finish(board, failures)


@cocotb.test()
async def rep_en_schedule(dut):
    board = Board(dut)
    failures = []
    await board.reset()
    reached = await board.wait_updates(4, limit_us=20)
    check(failures, reached, "fewer than four update windows within 20 us")
    await Timer(UPDATE_PS // 2, "ps")

    # the trim decides before the first window, the loop inside the windows
    first_window = board.updates[0][0] if board.updates else now()
    trim = [time for time, cal_sel, rep_en, _ in board.decisions if time < first_window]
    loop = [(time, cal_sel, rep_en) for time, cal_sel, rep_en, _ in board.decisions if time >= first_window]
    check(failures, len(trim) == 6 * 15, f"{len(trim)} trim decisions, not 90")
    check(failures, all(cal_sel == 0 and rep_en == 0 for time, cal_sel, rep_en, _ in board.decisions
                        if time < first_window), "a trim decision without cal_sel 00 and rep_en low")
    trim_period = min(b - a for a, b in zip(trim, trim[1:])) if len(trim) > 1 else None
    check(failures, trim_period == 8 * WORD_PS, f"trim decisions {trim_period} ps apart, not word/8")

    halves = {}
    for time, cal_sel, rep_en in loop:
        window = sum(1 for start, _, _ in board.updates if start <= time) - 1
        halves.setdefault((window, min(cal_sel, 2)), []).append(time)
        check(failures, cal_sel in (1, 2, 3), f"loop decision at {time} ps with cal_sel {cal_sel}")
        rise = [(edge, level) for edge, level in board.edges["rep_en"] if edge <= time]
        check(failures, rise and rise[-1][1] == 1 and time - rise[-1][0] >= 2 * WORD_PS,
              f"rep_en not high for 2 word clocks before the loop decision at {time} ps")
        select = [edge for edge, _ in board.edges["cal_sel"] if edge <= time]
        check(failures, select and time - select[-1] >= 2 * WORD_PS,
              f"cal_sel changed less than 2 word clocks before the loop decision at {time} ps")
    complete = {key: times for key, times in halves.items() if key[0] < len(board.updates) - 1}
    check(failures, len(complete) >= 6, f"only {len(complete)} complete loop halves seen")
    for (window, side), times in complete.items():
        check(failures, len(times) == 15, f"window {window} cal_sel {side}: {len(times)} decisions, not 15")
    loop_period = min((b - a for times in complete.values() for a, b in zip(times, times[1:])), default=None)
    check(failures, loop_period == 2 * WORD_PS, f"loop decisions {loop_period} ps apart, not word/2")
    finish(board, failures, "rep_en_schedule", {"trim_period_ns": (trim_period or 0) / 1000,
                                                "loop_period_ns": (loop_period or 0) / 1000})


@cocotb.test()
async def reset_in_traffic(dut):
    board = Board(dut)
    failures = []
    ready = await bring_up(board, failures)
    if ready is not None:
        await board.write(regmap.CONTROL, regmap.control(prbs=regmap.PRBS7))
        await Timer(4 * UPDATE_PS, "ps")
        await board.assert_reset()
        await Timer(WORD_PS, "ps")
        outputs = {name: value(getattr(dut, name)) for name in ("link_ready", "err", "pu_code", "pd_code", "cmp_trim",
                                                                "cmp_clk", "rep_en")}
        expected = {"link_ready": 0, "err": 0, "pu_code": 7, "pd_code": 7, "cmp_trim": 32, "cmp_clk": 0, "rep_en": 0}
        check(failures, outputs == expected, f"outputs in reset {outputs}, expected {expected}")
        await Timer(4 * WORD_PS, "ps")
        board.scans.clear()
        await board.release()
        again = await board.wait_ready(150)
        check(failures, again is not None, "link_ready did not rise again after the reset")
        if again is not None:
            check_ready_state(board, failures)
            check(failures, len(board.scans) == 15 * 32, f"{len(board.scans)} scans answered after the reset, not 480")
    finish(board, failures)


async def capture(dut, cycles):
    """ser_d of consecutive clk_ser cycles, read on the falling edges."""
    found = []
    for _ in range(cycles):
        await FallingEdge(dut.clk_ser)
        found.append(value(dut.ser_d))
    return found


async def prbs_case(dut, order, mode):
    board = Board(dut)
    failures = []
    await board.reset()
    dut.tx_word.value = 0xFFFFFFFF
    await Timer(20 * SER_PS, "ps")
    await board.write(regmap.CONTROL, regmap.control(prbs=mode))
    cycles = await capture(dut, 40)
    if None in cycles:
        failures.append("ser_d has an unknown bit")
    else:
        bits = figures.word_bits(cycles, 16)
        try:
            offset, shift = figures.align_prbs(bits, order, 8 * 32)
            dut._log.info("PRBS%d found at bit %d of the capture, %d bits into the sequence", order, offset, shift)
            check(failures, offset <= START_BITS, f"PRBS{order} starts {offset} bits after the write")
        except figures.FigureError as error:
            failures.append(str(error))
    finish(board, failures)


@cocotb.test()
async def prbs7(dut):
    await prbs_case(dut, 7, regmap.PRBS7)


@cocotb.test()
async def prbs31(dut):
    await prbs_case(dut, 31, regmap.PRBS31)


@cocotb.test()
async def bit_order(dut):
    board = Board(dut)
    failures = []
    await board.reset()
    await Timer(20 * SER_PS, "ps")
    generator = random.Random(11)
    words = [generator.getrandbits(32) for _ in range(8)]

    # a new word in every word_clk high cycle, so it is stable through the word phase
    cycles = []
    queue = list(words) + [0] * 4
    for _ in range(2 * len(queue) + 8):
        await FallingEdge(dut.clk_ser)
        cycles.append(value(dut.ser_d))
        if value(dut.word_clk) == 1 and queue:
            dut.tx_word.value = queue.pop(0)
    if None in cycles:
        failures.append("ser_d has an unknown bit")
    else:
        try:
            figures.halves_in_order(cycles, words)
        except figures.FigureError as error:
            failures.append(f"{error}: sent {[f'{word:08x}' for word in words]}, "
                            f"saw {[f'{cycle:04x}' for cycle in cycles]}")
    finish(board, failures)


@cocotb.test()
async def registers(dut):
    board = Board(dut)
    failures = []
    await board.reset()
    await Timer(10 * SER_PS, "ps")
    failures += await regmap.check_registers(board)
    finish(board, failures)


@cocotb.test()
async def train(dut):
    board = Board(dut)
    failures = []
    ready = await bring_up(board, failures)
    # the codes and taps that the logic holds are read whether or not the link came up, so that the
    # eye at a failed bring-up's taps can be measured; the case fails all the same
    values = await regmap.read_state(board)
    values["link_ready"] = int(ready is not None)
    if ready is not None:
        values["reset_to_ready_us"] = (ready - board.released) / US

        # the dither partner is the code that the next updates move to
        partners = {"pu": values["pu_code"], "pd": values["pd_code"]}
        for _ in range(4):
            await board.wait_updates(1)
            await Timer(UPDATE_PS // 2, "ps")
            for side in partners:
                code = value(getattr(dut, f"{side}_code"))
                if partners[side] == values[f"{side}_code"] and code != values[f"{side}_code"]:
                    partners[side] = code
        values["pu_dither"], values["pd_dither"] = partners["pu"], partners["pd"]
        check(failures, value(dut.err) == 0, f"err is {value(dut.err)} after link_ready")
    finish(board, failures, "train", values)
