import bisect
import json
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, First, ReadOnly, RisingEdge, Timer

from model.plant import Plant
from model.stateye import Receiver
from tb import figures

SER_PS = 640
WORD_PS = 2 * SER_PS
CK0_PS = 160
START_EDGES = 9
COMPARATOR_PS = 100
COMPARATOR_INPUTS = ("cal_sel", "cmp_trim", "pu_code", "pd_code", "rep_en")
TRACED = ("pu_code", "pd_code", "cmp_trim", "slice_sel", "link_ready")
TRACE_FIELDS = ("pu_code", "pd_code", "cmp_trim", "pre", "post", "link_ready", "temp_c")
SCAN_WORDS = 64
UPDATE_WORDS = 256
MAX_ERRORS = 0xFFFF
WEAK = str.maketrans("LH", "01")


class BoardError(RuntimeError):
    pass


def load_model(path=None):
    path = path or os.environ.get("THRISK_MODEL")
    if not path:
        raise BoardError("THRISK_MODEL names no model file")
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise BoardError(f"cannot read the model file {path}: {error}") from None
    missing = [part for part in ("corner", "plant", "pulses") if part not in data]
    if missing:
        raise BoardError(f"model file {path} has no part {', '.join(missing)}")
    return Plant.from_dict(data["plant"]), Receiver.from_dict(data["pulses"]), data["corner"]


def now():
    return int(get_sim_time("ps"))


def value(signal):
    """The signal as an unsigned integer, or None while any bit is X or Z."""
    # from the text of the value, because resolving a LogicArray bit by bit cost more than the plant
    try:
        return int(str(signal.value).translate(WEAK), 2)
    except ValueError:
        return None


class Conditions:
    """Die temperature, supply and the resistor on rext against time, as set points that hold until the next."""

    def __init__(self, temp_c, vdd, rext_ohm=200.0, time=0):
        self.applied = {"temp": [(time, temp_c)], "vdd": [(time, vdd)]}
        self.rext_ohm = rext_ohm

    def apply(self, name, time, level):
        points = self.applied[name]
        if time < points[-1][0]:
            raise BoardError(f"a {name} set point at {time} ps comes before the last one at {points[-1][0]} ps")
        points.append((time, level))

    def held(self, name, time):
        points = self.applied[name]
        index = bisect.bisect_right(points, time, key=lambda point: point[0]) - 1
        return points[max(index, 0)][1]

    def temp_at(self, time):
        return self.held("temp", time)

    def vdd_at(self, time):
        return self.held("vdd", time)


class Board:
    """thrisk_digital closed around the plant and the bench receiver of a model."""

    def __init__(self, dut, model=None, temp_c=None, vdd=None, rext_ohm=200.0):
        self.dut = dut
        self.plant, self.receiver, self.corner = model or load_model()
        self.conditions = Conditions(self.plant.nominal_temp if temp_c is None else temp_c,
                                     self.plant.nominal_vdd if vdd is None else vdd, rext_ohm, now())
        self.ramp = None
        self.stuck = None
        self.receiver_mode = "normal"
        self.clock = None
        self.released = None
        self.previous = None
        self.problems = []
        self.decisions = []
        self.scans = []
        self.requests = 0
        self.trajectory = figures.Trajectory()
        self.updates = []
        self.trace = []
        self.edges = {name: [] for name in (*COMPARATOR_INPUTS, "link_ready", "err")}

        dut.rst_n.value = 0
        dut.clk_ser.value = 0
        self.idle_inputs()
        for task in (self.comparator(), self.bench_receiver(), self.codes(), self.update_starts(), self.trace_outputs()):
            cocotb.start_soon(task)
        for name in self.edges:
            cocotb.start_soon(self.watch(name))

    def idle_inputs(self):
        dut = self.dut
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.reg_we.value = 0
        dut.reg_re.value = 0
        dut.tx_word.value = 0
        dut.cmp_out.value = 0
        dut.scan_done.value = 0
        dut.scan_errors.value = 0

    def problem(self, text):
        self.problems.append(f"{now()} ps: {text}")

    # clock and reset as the analog top gives them
    def stop_clock(self):
        if self.clock is not None:
            self.clock.stop()
            self.clock = None
        self.dut.clk_ser.value = 0

    async def reset(self, hold_ps=4 * WORD_PS):
        if self.clock is not None:
            await FallingEdge(self.dut.clk_ser)
        self.dut.rst_n.value = 0
        self.stop_clock()
        self.idle_inputs()
        self.previous = None
        await Timer(hold_ps, "ps")
        await self.release()

    async def release(self):
        self.dut.rst_n.value = 1
        self.released = now()

        # the dividers start 9 ck0 periods after the release, so clk_ser has no edge before then
        await Timer(START_EDGES * CK0_PS, "ps")
        self.clock = Clock(self.dut.clk_ser, SER_PS, unit="ps", impl="gpi")
        self.clock.start(start_high=True)

    async def assert_reset(self):
        await FallingEdge(self.dut.clk_ser)
        self.dut.rst_n.value = 0
        self.stop_clock()
        self.previous = None

    # register port
    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.clk_ser)
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        dut.reg_we.value = 1
        await FallingEdge(dut.clk_ser)
        dut.reg_we.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.clk_ser)
        dut.reg_addr.value = address
        dut.reg_re.value = 1
        await FallingEdge(dut.clk_ser)
        dut.reg_re.value = 0
        data = value(dut.reg_rdata)
        if data is None:
            raise BoardError(f"reg_rdata has an unknown bit after a read of address {address:#x}")
        return data

    # waiting
    async def wait_for(self, signal, predicate, limit_ps):
        """Time at which predicate(signal) holds, or None after limit_ps.

        After a wait it returns in the read-only phase, so that every other output of the same edge has settled."""
        deadline = now() + limit_ps
        waited = False
        while True:
            current = value(signal)
            if current is not None and predicate(current):
                if waited:
                    await ReadOnly()
                return now()
            if now() >= deadline:
                return None
            await First(signal.value_change, Timer(deadline - now(), "ps"))
            waited = True

    async def wait_ready(self, limit_us=150):
        """Time at which link_ready rises, or None once an err bit is set or after limit_us."""
        dut = self.dut
        deadline = now() + limit_us * 1_000_000
        while now() < deadline:
            await First(dut.link_ready.value_change, dut.err.value_change, Timer(deadline - now(), "ps"))
            await ReadOnly()
            if value(dut.link_ready) == 1:
                return now()
            if value(dut.err):
                return None
        return None

    async def wait_updates(self, count, limit_us=50):
        target = len(self.updates) + count
        deadline = now() + limit_us * 1_000_000
        while len(self.updates) < target and now() < deadline:
            await First(RisingEdge(self.dut.rep_en), Timer(deadline - now(), "ps"))
        return len(self.updates) >= target

    # comparator of the plant
    async def comparator(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.cmp_clk)
            await ReadOnly()
            time = now()
            inputs = {name: value(getattr(dut, name)) for name in COMPARATOR_INPUTS}
            if None in inputs.values():
                self.problem("cmp_clk rose with an unknown input of the comparator: "
                             + ", ".join(name for name, level in inputs.items() if level is None))
                continue

            # an input that moves on the clock edge itself has not settled at the comparator
            moved = [name for name in COMPARATOR_INPUTS if self.edges[name] and self.edges[name][-1][0] == time]
            if moved:
                self.problem(f"{', '.join(moved)} changed on the cmp_clk edge")
            if self.stuck is not None:
                answer = bool(self.stuck)
            else:
                answer = self.plant.decision_at(time, inputs["cal_sel"], inputs["cmp_trim"], inputs["pu_code"],
                                                inputs["pd_code"], self.conditions.temp_at(time),
                                                self.conditions.vdd_at(time), rext_ohm=self.conditions.rext_ohm,
                                                previous=self.previous, rep_en=bool(inputs["rep_en"]))
            self.previous = answer
            self.decisions.append((time, inputs["cal_sel"], inputs["rep_en"], answer))
            await Timer(COMPARATOR_PS, "ps")
            dut.cmp_out.value = int(answer)

    # die temperature
    async def ramp_temperature(self, last, duration_ps, hold_ps=UPDATE_WORDS * WORD_PS, step_ps=100_000):
        """Move the die temperature to last within duration_ps in a straight line, with a set point every
        step_ps or less, holding each end for hold_ps."""
        # an update period at each end makes the loop decide at both end temperatures inside the ramp,
        # whose figures are read from those decisions
        conditions = self.conditions
        start, first = now(), conditions.temp_at(now())
        moving = duration_ps - 2 * hold_ps
        if moving <= 0:
            raise BoardError(f"a ramp of {duration_ps} ps cannot hold each end for {hold_ps} ps")
        conditions.apply("temp", start, first)
        await Timer(hold_ps, "ps")

        begin = now()
        steps = -(-moving // step_ps)
        for index in range(1, steps + 1):
            await Timer(begin + moving * index // steps - now(), "ps")
            conditions.apply("temp", now(), first + (last - first) * index / steps)
        await Timer(hold_ps, "ps")
        self.ramp = (start, now())

    # bench receiver
    def scan_result(self, pre, post, step):
        if self.receiver_mode == "swapped":
            return self.receiver.scan_errors(pre, post, step, swapped=True)
        count = self.receiver.scan_errors(pre, post, step)
        if self.receiver_mode == "closed":
            return max(count, 1)
        return count

    async def bench_receiver(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.scan_req)
            await ReadOnly()
            self.requests += 1
            step, select = value(dut.scan_thr), value(dut.slice_sel)
            if step is None or select is None or step > 31:
                self.problem(f"scan request with scan_thr {step} and slice_sel {select}")
                continue
            try:
                pre, post = figures.decode_taps(select)
            except figures.FigureError as error:
                self.problem(str(error))
                continue
            if self.receiver_mode == "silent":
                continue
            count = min(int(self.scan_result(pre, post, step)), MAX_ERRORS)
            self.scans.append((now(), pre, post, step, count))

            # the count is ready 64 word clocks after the request, handed over on a falling edge
            await Timer(SCAN_WORDS * WORD_PS, "ps")
            await FallingEdge(dut.clk_ser)
            dut.scan_errors.value = count
            dut.scan_done.value = 1
            await FallingEdge(dut.clk_ser)
            dut.scan_done.value = 0

    # monitors
    async def codes(self):
        dut = self.dut
        while True:
            pu, pd = value(dut.pu_code), value(dut.pd_code)
            if pu is not None and pd is not None and (not self.trajectory.codes or self.trajectory.codes[-1] != (pu, pd)):
                self.trajectory.add(now(), pu, pd)
            await First(dut.pu_code.value_change, dut.pd_code.value_change)
            await ReadOnly()

    async def update_starts(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.rep_en)
            await ReadOnly()
            self.updates.append((now(), value(dut.pu_code), value(dut.pd_code)))

    async def trace_outputs(self):
        """Codes, taps and link_ready at every change of them and at every update start."""
        dut = self.dut
        while True:
            time = now()
            try:
                taps = figures.decode_taps(value(dut.slice_sel))
            except (figures.FigureError, TypeError):
                taps = (None, None)
            self.trace.append((time, value(dut.pu_code), value(dut.pd_code), value(dut.cmp_trim), *taps,
                               value(dut.link_ready), self.conditions.temp_at(time)))
            await First(*(getattr(dut, name).value_change for name in TRACED), RisingEdge(dut.rep_en))
            await ReadOnly()

    def trace_record(self, case):
        ramp = None
        if self.ramp is not None:
            start, stop = self.ramp
            ramp = (start, stop - start, self.conditions.temp_at(start), self.conditions.temp_at(stop))
        return trace_columns(case, self.trace, self.released, self.corner, os.environ.get("THRISK_MODEL"), ramp)

    async def watch(self, name):
        signal = getattr(self.dut, name)
        while True:
            self.edges[name].append((now(), value(signal)))
            await signal.value_change

    def fell(self, name, start, stop=None):
        """True if the signal left a high level between start and stop."""
        return any(start < time and (stop is None or time <= stop) and level != 1 for time, level in self.edges[name])

    def set_since(self, name, start):
        """Every value the signal took after start, or-ed."""
        total = 0
        for time, level in self.edges[name]:
            if time > start:
                total |= level if level is not None else 0
        return total

    # model answers
    def settled(self, trim, pu, temp_c=None, vdd=None):
        """Dither pairs of the plant's own trim, pull-up and pull-down codes."""
        plant = self.plant
        temp_c = self.conditions.temp_at(now()) if temp_c is None else temp_c
        vdd = self.conditions.vdd_at(now()) if vdd is None else vdd
        rext = self.conditions.rext_ohm
        def pd_pair(pull_up):
            return figures.dither_pair([plant.decision(2, trim, pull_up, code, temp_c, vdd, rext_ohm=rext) for code in range(16)])

        pu_pair = figures.dither_pair([not plant.decision(1, trim, code, 7, temp_c, vdd, rext_ohm=rext) for code in range(16)])
        # the pull-down follows a pull-up replica that dithers, so either pull-up code of its pair sets a target
        pull_ups = sorted({pu} | set(pu_pair or ()))
        return {
            "trim": figures.dither_pair([plant.decision(0, code, 7, 7, temp_c, vdd) for code in range(64)]),
            "pu": pu_pair,
            "pd": pd_pair(pu),
            "pd_any": [pd_pair(code) for code in pull_ups],
        }

    def best_taps(self):
        return figures.best_setting(self.receiver.scan_errors)


def write_figures(name, values):
    folder = os.environ.get("THRISK_FIGURES")
    if not folder:
        raise BoardError("THRISK_FIGURES names no folder for the figures")
    Path(folder).mkdir(parents=True, exist_ok=True)
    Path(folder, f"{name}.json").write_text(json.dumps(values, indent=1) + "\n")


def trace_columns(case, rows, released_ps, corner, model=None, ramp=None):
    """The trace as the plots read it: one list a field, times in us from the reset release."""
    if released_ps is None:
        raise BoardError(f"{case}: no reset release to count the trace from")
    if not rows:
        raise BoardError(f"{case}: the trace is empty")
    if any(len(row) != len(TRACE_FIELDS) + 1 for row in rows):
        raise BoardError(f"{case}: a trace row does not hold time and {', '.join(TRACE_FIELDS)}")
    record = {"case": case, "corner": corner.get("name") if isinstance(corner, dict) else corner, "model": model,
              "time_us": [(row[0] - released_ps) / 1e6 for row in rows]}
    for index, name in enumerate(TRACE_FIELDS, 1):
        record[name] = [row[index] for row in rows]
    if ramp is not None:
        start, duration, first, last = ramp
        record["ramp"] = {"start_us": (start - released_ps) / 1e6, "stop_us": (start + duration - released_ps) / 1e6,
                          "first_c": first, "last_c": last}
    return record


def write_trace(name, record):
    # a subfolder, because the runner reads every JSON file beside the figures as figures
    folder = os.environ.get("THRISK_FIGURES")
    if not folder:
        raise BoardError("THRISK_FIGURES names no folder for the trace")
    path = Path(folder, "trace", f"{name}.json")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record) + "\n")
    return path
