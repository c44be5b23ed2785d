import math

import numpy as np

CODES = 16
TRIMS = 64
REPLICA_LEGS = 4
DRIVER_LEGS = 16
LOAD_OHM = 100.0
SIDES = ("pu", "pd")


class PlantError(ValueError):
    pass


def _table(value, shape, name):
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise PlantError(f"plant field {name} is not a table of numbers") from None
    if array.shape != shape:
        raise PlantError(f"plant field {name} has the shape {array.shape}, not {shape}")
    if not np.all(np.isfinite(array)):
        raise PlantError(f"plant field {name} holds a value that is not a finite number")
    return array


def _weights(points, value):
    # linear between neighbours, held at the end points outside the characterised range
    points = np.asarray(points, dtype=float)
    weights = np.zeros(len(points))
    if len(points) == 1 or value <= points[0]:
        weights[0] = 1.0
    elif value >= points[-1]:
        weights[-1] = 1.0
    else:
        upper = int(np.searchsorted(points, value, side="right"))
        share = (value - points[upper - 1]) / (points[upper] - points[upper - 1])
        weights[upper - 1] = 1.0 - share
        weights[upper] = share
    return weights


def _code(value, top, name):
    if isinstance(value, bool) or int(value) != value or not 0 <= value <= top:
        raise PlantError(f"{name} takes a code from 0 to {top}, not {value!r}")
    return int(value)


class Plant:
    """The analog side of the calibration at one corner, from block simulations on its transistors.

    The dict (the "plant" part of the model file) holds, with T temperatures, S supplies and D drops:

    | key | shape | meaning |
    |---|---|---|
    | corner | string | corner name |
    | nominal_vdd, nominal_temp | number | the corner's supply (V) and temperature (C) |
    | temps_c | T | characterised temperatures, rising (0 and 100) |
    | vdds | S | characterised supplies, rising (0.95, 1.0 and 1.05 of nominal) |
    | drops | D | voltage across a leg as a fraction of the supply, rising, above 0 and up to 1 |
    | replica_pu_ohm | T x S x 16 x D | four pull-up legs (one replica) against pu_code, large-signal drop/current |
    | replica_pd_ohm | T x S x 16 x D | four pull-down legs against pd_code, the same |
    | ref_v | T x S | VS/2 reference (refdiv and ladder middle) |
    | trimref_v | T x S x 64 | trimmed reference against cmp_trim |
    | offset_v | T | comparator threshold of a first decision, cmp_out = 1 when v(cmp_in) - v(trimref) > offset_v |
    | memory_trim_v | T | threshold shift toward the previous decision at word/8 (cal_sel 00) |
    | loop_after_one_v, loop_after_zero_v | T | threshold at word/2 (cal_sel 01 and 1x) after a 1 and after a 0 |

    The driver's leg is the replica table scaled from four legs to sixteen.
    """

    def __init__(self, data):
        self.corner = str(data.get("corner", ""))
        try:
            self.nominal_vdd = float(data["nominal_vdd"])
            self.nominal_temp = float(data["nominal_temp"])
            self.temps = np.asarray(data["temps_c"], dtype=float)
            self.vdds = np.asarray(data["vdds"], dtype=float)
            self.drops = np.asarray(data["drops"], dtype=float)
            temps, vdds, drops = len(self.temps), len(self.vdds), len(self.drops)
            self.replica = {
                "pu": _table(data["replica_pu_ohm"], (temps, vdds, CODES, drops), "replica_pu_ohm"),
                "pd": _table(data["replica_pd_ohm"], (temps, vdds, CODES, drops), "replica_pd_ohm"),
            }
            self.ref = _table(data["ref_v"], (temps, vdds), "ref_v")
            self.trimref = _table(data["trimref_v"], (temps, vdds, TRIMS), "trimref_v")
            self.offset = _table(data["offset_v"], (temps,), "offset_v")
            self.memory_trim = _table(data["memory_trim_v"], (temps,), "memory_trim_v")
            self.loop_after_one = _table(data["loop_after_one_v"], (temps,), "loop_after_one_v")
            self.loop_after_zero = _table(data["loop_after_zero_v"], (temps,), "loop_after_zero_v")
        except KeyError as missing:
            raise PlantError(f"plant dict has no field {missing}") from None
        except (TypeError, ValueError) as error:
            if isinstance(error, PlantError):
                raise
            raise PlantError(f"plant dict has a malformed field: {error}") from None
        for name, points in (("temps_c", self.temps), ("vdds", self.vdds), ("drops", self.drops)):
            if points.ndim != 1 or len(points) == 0 or np.any(np.diff(points) <= 0):
                raise PlantError(f"plant field {name} must be a rising list of numbers")
        if self.drops[0] <= 0 or self.drops[-1] > 1:
            raise PlantError("plant drops lie above 0 and up to 1 of the supply")
        if np.any(self.replica["pu"] <= 0) or np.any(self.replica["pd"] <= 0):
            raise PlantError("plant replica resistances must be positive")
        self.evaluated = []
        self.answers = {}

    @classmethod
    def from_dict(cls, data):
        return cls(data)

    def to_dict(self):
        return {
            "corner": self.corner,
            "nominal_vdd": self.nominal_vdd,
            "nominal_temp": self.nominal_temp,
            "temps_c": self.temps.tolist(),
            "vdds": self.vdds.tolist(),
            "drops": self.drops.tolist(),
            "replica_pu_ohm": self.replica["pu"].tolist(),
            "replica_pd_ohm": self.replica["pd"].tolist(),
            "ref_v": self.ref.tolist(),
            "trimref_v": self.trimref.tolist(),
            "offset_v": self.offset.tolist(),
            "memory_trim_v": self.memory_trim.tolist(),
            "loop_after_one_v": self.loop_after_one.tolist(),
            "loop_after_zero_v": self.loop_after_zero.tolist(),
        }

    # interpolation over temperature and supply
    def _at(self, table, temp_c, vdd):
        by_temp = _weights(self.temps, temp_c)
        by_vdd = _weights(self.vdds, vdd)
        return np.tensordot(by_vdd, np.tensordot(by_temp, table, axes=1), axes=1)

    def _temp(self, table, temp_c):
        return float(_weights(self.temps, temp_c) @ table)

    def _currents(self, side, code, temp_c, vdd, legs):
        # current of the given number of legs at each tabulated drop, with the origin added
        ohm = self._at(self.replica[side][:, :, code, :], temp_c, vdd) * REPLICA_LEGS / legs
        drops = np.concatenate(([0.0], self.drops * vdd))
        return drops, np.concatenate(([0.0], self.drops * vdd / ohm))

    def resistance(self, side, code, temp_c, vdd, drop_v, legs=REPLICA_LEGS):
        """Large-signal resistance drop/current (ohm) of the given number of legs at a drop in volts."""
        drops, currents = self._currents(side, code, temp_c, vdd, legs)
        drop_v = min(max(drop_v, drops[1]), drops[-1])
        return drop_v / float(np.interp(drop_v, drops, currents))

    # replica nodes
    def rext_v(self, pu, temp_c, vdd, rext_ohm=200.0):
        pu = _code(pu, CODES - 1, "pu_code")
        if rext_ohm is None or math.isinf(rext_ohm):
            return float(vdd)
        if rext_ohm < 0:
            raise PlantError(f"rext takes a resistance of 0 or more, not {rext_ohm}")
        drops, currents = self._currents("pu", pu, temp_c, vdd, REPLICA_LEGS)
        # the pull-up current falls and the resistor current rises with v(rext)
        return _balance(lambda v: np.interp(vdd - v, drops, currents) - v / max(rext_ohm, 1e-12), vdd)

    def pdmid_v(self, pu, pd, temp_c, vdd):
        pu = _code(pu, CODES - 1, "pu_code")
        pd = _code(pd, CODES - 1, "pd_code")
        up_drops, up_currents = self._currents("pu", pu, temp_c, vdd, REPLICA_LEGS)
        down_drops, down_currents = self._currents("pd", pd, temp_c, vdd, REPLICA_LEGS)
        return _balance(lambda v: np.interp(vdd - v, up_drops, up_currents) - np.interp(v, down_drops, down_currents), vdd)

    def trimref_v(self, trim, temp_c, vdd):
        trim = _code(trim, TRIMS - 1, "cmp_trim")
        return float(self._at(self.trimref[:, :, trim], temp_c, vdd))

    def ref_v(self, temp_c, vdd):
        return float(self._at(self.ref, temp_c, vdd))

    def offset_v(self, temp_c, vdd=None):
        """Threshold of a first decision, with no decision in the last few nanoseconds."""
        return self._temp(self.offset, temp_c)

    def memory(self, cal_sel, temp_c):
        """Shift of the threshold toward the previous decision at the logic's rate for cal_sel."""
        if cal_sel == 0:
            return self._temp(self.memory_trim, temp_c)
        return (self._temp(self.loop_after_zero, temp_c) - self._temp(self.loop_after_one, temp_c)) / 2

    def threshold_v(self, cal_sel, temp_c, previous=None):
        """cmp_out is 1 when v(cmp_in) - v(trimref) lies above this threshold."""
        if previous is None:
            return self.offset_v(temp_c)
        if cal_sel == 0:
            shift = self._temp(self.memory_trim, temp_c)
            return self.offset_v(temp_c) - (shift if previous else -shift)
        return self._temp(self.loop_after_one if previous else self.loop_after_zero, temp_c)

    def input_v(self, cal_sel, pu, pd, temp_c, vdd, rext_ohm=200.0, rep_en=True):
        cal_sel = _code(cal_sel, 3, "cal_sel")
        if cal_sel == 0:
            return self.ref_v(temp_c, vdd)
        # a replica with no current leaves rext at ground and pdmid at the supply
        if cal_sel == 1:
            return self.rext_v(pu, temp_c, vdd, rext_ohm) if rep_en else 0.0
        return self.pdmid_v(pu, pd, temp_c, vdd) if rep_en else float(vdd)

    def decision(self, cal_sel, trim, pu, pd, temp_c, vdd, rext_ohm=200.0, previous=None, rep_en=True):
        """cmp_out after one comparator clock, with the meaning of the calibration table.

        previous is the decision before this one at the logic's rate for cal_sel (word/8 for the
        offset trim, word/2 for the loop), or None for the first decision after a pause.
        """
        _code(pu, CODES - 1, "pu_code")
        _code(pd, CODES - 1, "pd_code")
        difference = self.input_v(cal_sel, pu, pd, temp_c, vdd, rext_ohm, rep_en) - self.trimref_v(trim, temp_c, vdd)
        return bool(difference > self.threshold_v(cal_sel, temp_c, previous))

    def table_temp(self, temp_c):
        """Temperature (C) at which the tables are read, held at the ends of the characterised range."""
        return min(max(float(temp_c), float(self.temps[0])), float(self.temps[-1]))

    def decision_at(self, time, cal_sel, trim, pu, pd, temp_c, vdd, rext_ohm=200.0, previous=None, rep_en=True):
        """decision() on a comparator clock at time (ps), with (time, supply, temperature) added to evaluated.

        The temperature is the one the tables were read at. An answer is a function of the inputs alone and
        a loop window repeats a few of them, so each is computed once."""
        inputs = (cal_sel, trim, pu, pd, temp_c, vdd, rext_ohm, previous, rep_en)
        if inputs not in self.answers:
            self.answers[inputs] = self.decision(cal_sel, trim, pu, pd, temp_c, vdd, rext_ohm=rext_ohm,
                                                 previous=previous, rep_en=rep_en)
        self.evaluated.append((time, float(vdd), self.table_temp(temp_c)))
        return self.answers[inputs]

    # driver
    def driver_levels(self, pu, pd, temp_c, vdd):
        """txp and txn (V) and the load current (A) with a steady 1 into 100 ohm differential."""
        pu = _code(pu, CODES - 1, "pu_code")
        pd = _code(pd, CODES - 1, "pd_code")
        up_drops, up_currents = self._currents("pu", pu, temp_c, vdd, DRIVER_LEGS)
        down_drops, down_currents = self._currents("pd", pd, temp_c, vdd, DRIVER_LEGS)
        top = min(up_currents[-1], down_currents[-1], vdd / LOAD_OHM)

        # both legs and the load carry one current, whose drops add up to the supply
        def excess(current):
            return (np.interp(current, up_currents, up_drops) + np.interp(current, down_currents, down_drops)
                    + current * LOAD_OHM - vdd)

        current = _balance(lambda value: -excess(value), top)
        txp = vdd - float(np.interp(current, up_currents, up_drops))
        txn = float(np.interp(current, down_currents, down_drops))
        return txp, txn, current

    def leg_ohm(self, side, pu, pd, temp_c, vdd):
        """Small-signal output impedance (ohm) of one leg of the 16-slice driver at its bench operating point."""
        if side not in SIDES:
            raise PlantError(f"side is 'pu' or 'pd', not {side!r}")
        txp, txn, _ = self.driver_levels(pu, pd, temp_c, vdd)
        code, drop = (pu, vdd - txp) if side == "pu" else (pd, txn)
        drops, currents = self._currents(side, code, temp_c, vdd, DRIVER_LEGS)
        slope = np.gradient(currents, drops)
        return 1.0 / float(np.interp(drop, drops, slope))

    def leg_resistance(self, side, pu, pd, temp_c, vdd):
        """Large-signal drop/current (ohm) of one leg of the driver at the same operating point."""
        if side not in SIDES:
            raise PlantError(f"side is 'pu' or 'pd', not {side!r}")
        txp, txn, current = self.driver_levels(pu, pd, temp_c, vdd)
        return (vdd - txp if side == "pu" else txn) / current

    # settled state of the trim and the loop
    def trim(self, temp_c, vdd):
        """The 6-bit successive approximation of the offset trim, one settled decision a step."""
        code = 0
        for bit in reversed(range(6)):
            trial = code | 1 << bit
            if self.decision(0, trial, 7, 7, temp_c, vdd):
                code = trial
        return code

    def settled_codes(self, trim, temp_c, vdd, rext_ohm=200.0):
        """Dither pairs (low, high) of pu_code and pd_code, or None for a code held at a rail."""
        def pair(must_rise):
            for low in range(CODES - 1):
                if must_rise(low) and not must_rise(low + 1):
                    return low, low + 1
            return None

        pu_pair = pair(lambda code: not self.decision(1, trim, code, 7, temp_c, vdd, rext_ohm))
        pu = pu_pair[0] if pu_pair else 7
        pd_pair = pair(lambda code: self.decision(2, trim, pu, code, temp_c, vdd, rext_ohm))
        return {"pu": pu_pair, "pd": pd_pair}


def _balance(falling, top):
    # bisection on a function that falls through zero between 0 and top
    low, high = 0.0, float(top)
    if falling(low) <= 0:
        return low
    if falling(high) >= 0:
        return high
    for _ in range(60):
        middle = 0.5 * (low + high)
        if falling(middle) > 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)
