import json
import math
from pathlib import Path

import numpy as np
import pytest

from benches import plant as bench
from model.plant import Plant, PlantError

CASES = Path(__file__).parent / "cases" / "plant_tt.json"
VDD = 0.7
STEP = 2.5e-3


def replica_ohm(code, temp_scale):
    return 200.0 * temp_scale * (1 + 0.034 * (7 - code))


def ideal(offset=0.0, memory_trim=0.0, after_one=0.0, after_zero=0.0, hot=1.2, pd_scale=1.0):
    """A plant of ideal resistors: 200 ohm at code 7 and 0 C, hot times that at 100 C."""
    temps, vdds, drops = [0.0, 100.0], [0.665, 0.7, 0.735], [step / 8 for step in range(1, 9)]
    pu = [[[[replica_ohm(code, scale)] * len(drops) for code in range(16)] for _ in vdds] for scale in (1.0, hot)]
    pd = [[[[replica_ohm(code, scale) * pd_scale] * len(drops) for code in range(16)] for _ in vdds] for scale in (1.0, hot)]
    trimref = [[[vdd / 2 + (trim - 32) * STEP * vdd / VDD for trim in range(64)] for vdd in vdds] for _ in temps]
    return {"corner": "tt", "nominal_vdd": VDD, "nominal_temp": 25.0, "temps_c": temps, "vdds": vdds,
            "drops": drops, "replica_pu_ohm": pu, "replica_pd_ohm": pd,
            "ref_v": [[vdd / 2 for vdd in vdds] for _ in temps], "trimref_v": trimref,
            "offset_v": [offset, offset], "memory_trim_v": [memory_trim, memory_trim],
            "loop_after_one_v": [after_one, after_one], "loop_after_zero_v": [after_zero, after_zero]}


def test_round_trip_keeps_every_field():
    data = ideal(offset=1e-4, memory_trim=2e-5, after_one=3e-4, after_zero=-1e-4)
    again = Plant.from_dict(json.loads(json.dumps(Plant.from_dict(data).to_dict()))).to_dict()
    assert again.keys() == data.keys()
    for key, value in data.items():
        assert np.allclose(again[key], value) if key != "corner" else again[key] == value


@pytest.mark.parametrize("field", ["replica_pu_ohm", "trimref_v", "offset_v", "loop_after_zero_v", "drops"])
def test_a_missing_field_fails(field):
    data = ideal()
    del data[field]
    with pytest.raises(PlantError, match=field):
        Plant.from_dict(data)


def test_garbled_tables_fail():
    data = ideal()
    data["replica_pd_ohm"][0][0] = data["replica_pd_ohm"][0][0][:15]
    with pytest.raises(PlantError, match="replica_pd_ohm"):
        Plant.from_dict(data)
    data = ideal()
    data["trimref_v"][1][2][40] = float("nan")
    with pytest.raises(PlantError, match="trimref_v"):
        Plant.from_dict(data)
    data = ideal()
    data["temps_c"] = [100.0, 0.0]
    with pytest.raises(PlantError, match="temps_c"):
        Plant.from_dict(data)
    data = ideal()
    data["replica_pu_ohm"][0][0][3][0] = -5.0
    with pytest.raises(PlantError, match="positive"):
        Plant.from_dict(data)


def test_replica_nodes_follow_the_dividers():
    plant = Plant.from_dict(ideal(pd_scale=1.3))
    for pu in (0, 7, 15):
        resistance = replica_ohm(pu, 1.0)
        for rext in (50.0, 200.0, 1000.0):
            assert plant.rext_v(pu, 0.0, VDD, rext) == pytest.approx(VDD * rext / (rext + resistance), abs=1e-9)
        for pd in (2, 12):
            down = replica_ohm(pd, 1.0) * 1.3
            assert plant.pdmid_v(pu, pd, 0.0, VDD) == pytest.approx(VDD * down / (resistance + down), abs=1e-9)
    assert plant.rext_v(7, 0.0, VDD, math.inf) == VDD
    assert plant.rext_v(7, 0.0, VDD, None) == VDD
    assert plant.rext_v(7, 0.0, VDD, 0.0) == pytest.approx(0.0, abs=1e-9)


def test_decisions_carry_the_signs_of_the_calibration_table():
    plant = Plant.from_dict(ideal())
    # offset: a trim below the reference asks for a higher trim
    assert plant.decision(0, 31, 7, 7, 0.0, VDD)
    assert not plant.decision(0, 33, 7, 7, 0.0, VDD)
    # pull-up: a strong code lifts rext above VS/2
    assert plant.decision(1, 32, 9, 7, 0.0, VDD)
    assert not plant.decision(1, 32, 5, 7, 0.0, VDD)
    # pull-down: a weak code leaves pdmid above VS/2
    assert plant.decision(2, 32, 7, 5, 0.0, VDD)
    assert not plant.decision(2, 32, 7, 9, 0.0, VDD)
    assert plant.decision(3, 32, 7, 5, 0.0, VDD)
    # an open resistor reads as a strong pull-up, a short as a weak one
    assert plant.decision(1, 32, 0, 7, 0.0, VDD, rext_ohm=math.inf)
    assert not plant.decision(1, 32, 15, 7, 0.0, VDD, rext_ohm=0.0)


def test_replicas_off_leave_rext_low_and_pdmid_high():
    plant = Plant.from_dict(ideal())
    assert not plant.decision(1, 32, 15, 7, 0.0, VDD, rep_en=False)
    assert plant.decision(2, 32, 7, 15, 0.0, VDD, rep_en=False)
    assert plant.decision(0, 31, 7, 7, 0.0, VDD, rep_en=False)


def test_offset_moves_the_threshold_in_volts():
    # half a trim step of offset flips the decision at trim 32 only
    plant = Plant.from_dict(ideal(offset=-STEP / 2))
    assert plant.decision(0, 32, 7, 7, 0.0, VDD)
    assert not plant.decision(0, 33, 7, 7, 0.0, VDD)
    plant = Plant.from_dict(ideal(offset=STEP / 2))
    assert not plant.decision(0, 32, 7, 7, 0.0, VDD)
    assert plant.decision(0, 31, 7, 7, 0.0, VDD)


def test_memory_pulls_the_threshold_toward_the_previous_decision():
    # trim 32 sits 1 mV below the offset; a memory of 1.5 mV at word/8 lets a 1 repeat
    plant = Plant.from_dict(ideal(offset=1e-3, memory_trim=1.5e-3))
    assert not plant.decision(0, 32, 7, 7, 0.0, VDD)
    assert plant.decision(0, 32, 7, 7, 0.0, VDD, previous=True)
    assert not plant.decision(0, 32, 7, 7, 0.0, VDD, previous=False)
    plant = Plant.from_dict(ideal(offset=-1e-3, memory_trim=1.5e-3))
    assert plant.decision(0, 32, 7, 7, 0.0, VDD)
    assert not plant.decision(0, 32, 7, 7, 0.0, VDD, previous=False)


def test_loop_decisions_take_their_own_thresholds():
    plant = Plant.from_dict(ideal(after_one=5e-3, after_zero=-5e-3))
    # pu 7 against 200 ohm puts rext exactly at the reference
    assert not plant.decision(1, 32, 7, 7, 0.0, VDD)
    assert plant.decision(1, 32, 7, 7, 0.0, VDD, previous=False)
    assert not plant.decision(1, 32, 7, 7, 0.0, VDD, previous=True)
    assert plant.memory(1, 0.0) == pytest.approx(-5e-3)
    plant = Plant.from_dict(ideal(after_one=-5e-3, after_zero=5e-3))
    assert plant.decision(1, 32, 7, 7, 0.0, VDD, previous=True)
    assert plant.memory(1, 0.0) == pytest.approx(5e-3)


def test_temperature_is_linear_and_clamped():
    plant = Plant.from_dict(ideal(hot=1.2))
    cold, hot = plant.resistance("pu", 7, 0.0, VDD, VDD / 2), plant.resistance("pu", 7, 100.0, VDD, VDD / 2)
    assert (cold, hot) == (pytest.approx(200.0), pytest.approx(240.0))
    assert plant.resistance("pu", 7, 25.0, VDD, VDD / 2) == pytest.approx(210.0)
    assert plant.resistance("pu", 7, -40.0, VDD, VDD / 2) == pytest.approx(200.0)
    assert plant.resistance("pu", 7, 125.0, VDD, VDD / 2) == pytest.approx(240.0)


def test_supply_is_piecewise_linear_and_clamped():
    data = ideal()
    for temp in data["trimref_v"]:
        temp[0][40], temp[1][40], temp[2][40] = 0.30, 0.32, 0.40
    plant = Plant.from_dict(data)
    assert plant.trimref_v(40, 0.0, 0.6825) == pytest.approx(0.31)
    assert plant.trimref_v(40, 0.0, 0.7175) == pytest.approx(0.36)
    assert plant.trimref_v(40, 0.0, 0.60) == pytest.approx(0.30)
    assert plant.trimref_v(40, 0.0, 0.80) == pytest.approx(0.40)


def test_clocked_decisions_record_the_supply_and_the_temperature_evaluated():
    plant = Plant.from_dict(ideal(hot=1.2))
    inputs = [(1000, 1, 32, 7, 7, 25.0, VDD), (3560, 1, 32, 7, 7, 25.0, VDD), (6120, 2, 32, 7, 7, 25.0, 0.665),
              (8680, 1, 32, 9, 7, 125.0, VDD), (11240, 1, 32, 9, 7, -40.0, 0.735)]
    for time, cal_sel, trim, pu, pd, temp, vdd in inputs:
        answer = plant.decision_at(time, cal_sel, trim, pu, pd, temp, vdd, previous=True)
        assert answer == plant.decision(cal_sel, trim, pu, pd, temp, vdd, previous=True)
    # a repeated decision is recorded again, and the temperature is the one the tables were read at
    assert plant.evaluated == [(1000, VDD, 25.0), (3560, VDD, 25.0), (6120, 0.665, 25.0), (8680, VDD, 100.0),
                               (11240, 0.735, 0.0)]
    assert len(plant.answers) == 4
    assert plant.table_temp(-40.0) == 0.0 and plant.table_temp(62.5) == 62.5


def test_driver_leg_is_a_quarter_of_the_replica():
    plant = Plant.from_dict(ideal(pd_scale=1.1))
    txp, txn, current = plant.driver_levels(7, 7, 0.0, VDD)
    assert current == pytest.approx(VDD / (50.0 + 100.0 + 55.0), rel=1e-6)
    assert txp == pytest.approx(VDD - 50.0 * current, abs=1e-6)
    assert txn == pytest.approx(55.0 * current, abs=1e-6)
    assert plant.leg_ohm("pu", 7, 7, 0.0, VDD) == pytest.approx(50.0, rel=1e-6)
    assert plant.leg_ohm("pd", 7, 7, 0.0, VDD) == pytest.approx(55.0, rel=1e-6)
    assert plant.leg_resistance("pd", 7, 7, 0.0, VDD) == pytest.approx(55.0, rel=1e-6)


def test_leg_of_a_nonlinear_switch_is_its_slope():
    # current = g * drop * (1 - drop / (2 * vdd)): large-signal and small-signal differ
    data = ideal()
    drops = np.array(data["drops"]) * VDD
    data["drops"] = [step / 64 for step in range(1, 65)]
    drops = np.array(data["drops"]) * VDD
    conductance = 1 / 200.0
    table = (drops / (conductance * drops * (1 - drops / (2 * VDD)))).tolist()
    for side in ("replica_pu_ohm", "replica_pd_ohm"):
        data[side] = [[[table for _ in range(16)] for _ in range(3)] for _ in range(2)]
    plant = Plant.from_dict(data)
    txp, txn, _ = plant.driver_levels(3, 3, 0.0, VDD)
    drop = VDD - txp
    slope = 4 * conductance * (1 - drop / VDD)
    assert plant.leg_ohm("pu", 3, 3, 0.0, VDD) == pytest.approx(1 / slope, rel=2e-3)
    assert plant.leg_resistance("pu", 3, 3, 0.0, VDD) == pytest.approx(1 / (4 * conductance * (1 - drop / (2 * VDD))), rel=1e-3)


def test_settled_codes_find_the_flip_from_either_side():
    plant = Plant.from_dict(ideal())
    codes = plant.settled_codes(32, 0.0, VDD)
    # code 7 lands exactly on VS/2 and decides 0, so the pull-up pair is (7, 8)
    assert codes["pu"] == (6, 7) or codes["pu"] == (7, 8)
    plant = Plant.from_dict(ideal(hot=1.2))
    cold, hot = plant.settled_codes(32, 0.0, VDD), plant.settled_codes(32, 100.0, VDD)
    assert hot["pu"][0] > cold["pu"][0]
    assert Plant.from_dict(ideal(hot=0.9)).settled_codes(32, 100.0, VDD)["pu"][0] < cold["pu"][0]
    assert plant.settled_codes(32, 0.0, VDD, rext_ohm=math.inf)["pu"] is None


def test_trim_lands_beside_the_offset():
    assert Plant.from_dict(ideal(offset=0.4e-3)).trim(0.0, VDD) == 31
    assert Plant.from_dict(ideal(offset=-0.4e-3)).trim(0.0, VDD) == 32
    assert Plant.from_dict(ideal(offset=-5.5e-3)).trim(0.0, VDD) == 34


@pytest.mark.parametrize("bad", [dict(cal_sel=4), dict(trim=64), dict(pu=16), dict(pd=-1), dict(trim=3.5)])
def test_bad_codes_fail(bad):
    arguments = dict(cal_sel=1, trim=32, pu=7, pd=7, temp_c=0.0, vdd=VDD) | bad
    with pytest.raises(PlantError):
        Plant.from_dict(ideal()).decision(**arguments)


def test_bad_side_fails():
    with pytest.raises(PlantError, match="side"):
        Plant.from_dict(ideal()).leg_ohm("up", 7, 7, 0.0, VDD)


def test_recorded_transistor_decisions():
    recorded = json.loads(CASES.read_text())
    plant = Plant.from_dict(recorded["plant"])
    rows = recorded["decisions"]
    for select in (0, 1, 2):
        answers = {row["transistor"] for row in rows if row["cal_sel"] == select}
        assert answers == {True, False}, f"cal_sel {select} needs a 1 and a 0"
    for row in rows:
        decided = plant.decision(row["cal_sel"], row["trim"], row["pu"], row["pd"], row["temp_c"], row["vdd"])
        assert decided == row["transistor"], row


def test_table_reader_rejects_garbled_and_missing_files(tmp_path):
    with pytest.raises(bench.PlantBenchError, match="no table"):
        bench.read_table(tmp_path / "none.txt", 3)
    path = tmp_path / "bad.txt"
    path.write_text("x a b\n0 1 2\n1 2 oops\n")
    with pytest.raises(bench.PlantBenchError, match="unreadable"):
        bench.read_table(path, 3)
    path.write_text("x a b\n0 1 2\n1 2 3\n")
    assert bench.read_table(path, 3).shape == (2, 3)
    with pytest.raises(bench.PlantBenchError, match="columns"):
        bench.read_table(path, 4)


def test_header_parsing():
    header = ".include /pdk/7nm_SS.pm\n.temp 100\n.param vdd=0.665\n"
    assert bench.supply(header) == 0.665
    assert bench.temperature(header) == 100.0
    assert bench.process(header) == "ss"
    with pytest.raises(bench.PlantBenchError, match="vdd"):
        bench.supply(".temp 25\n")
    with pytest.raises(bench.PlantBenchError, match="temp"):
        bench.temperature(".param vdd=0.7\n")


def test_train_pattern_switches_after_each_falling_edge():
    text = bench.pattern_source(2.56, (1, -1, -1))
    values = [float(token.rstrip("n")) for token in text[4:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert levels[0] == pytest.approx(bench.FORCE_V)
    assert levels[-1] == pytest.approx(-bench.FORCE_V)
    assert times[1] == pytest.approx(0.05 + 1.28 + 0.05)
    assert all(later >= earlier for earlier, later in zip(times, times[1:]))


def bisect(threshold, low, high, count):
    """(level, forced, decided) of a bisection on a comparator that decides 1 above threshold, and the last bracket."""
    steps = []
    for _ in range(count):
        middle = (low + high) / 2
        one = middle > threshold
        steps.append((middle, 0.0, VDD if one else 0.0))
        low, high = (low, middle) if one else (middle, high)
    return steps, low, high


@pytest.mark.parametrize("shift", [0.0, 1e-5, -3e-5, 1.6e-4, -1.2e-4])
def test_narrow_search_after_a_zero_finds_the_whole_window_result(shift):
    window, steps, narrow = bench.TRAIN_WINDOW_V, bench.TRAIN_STEPS, bench.NARROW_STEPS
    grid = 2 * window / 2 ** steps
    after_one, after_zero = 4.1e-4, 4.1e-4 + shift
    _, low, high = bisect(after_one, -window, window, steps)
    whole, _, _ = bisect(after_zero, -window, window, steps)
    near, _, _ = bisect(after_zero, low - (2 ** (narrow - 1) - 1) * grid, high + 2 ** (narrow - 1) * grid, narrow)
    expected = bench.flip_level(whole, VDD, False, "test")
    assert abs(expected - after_zero) <= grid / 2
    assert bench.flip_level(near, VDD, False, "test") == pytest.approx(expected, abs=1e-12)


def test_narrow_search_beside_the_threshold_decides_alike():
    steps, _, _ = bisect(4.1e-4 - 1.6e-4, 4.1e-4 - 7 * 2.34375e-5, 4.1e-4 + 9 * 2.34375e-5, 4)
    assert bench.flip_level(steps, VDD, False, "test") is None
    steps, _, _ = bisect(1e-3, 0.0, 2e-4, 4)
    assert bench.flip_level(steps, VDD, False, "test") is None
    steps, _, _ = bisect(-1e-3, 0.0, 2e-4, 4)
    assert bench.flip_level(steps, VDD, False, "test") is None


def test_flip_level_takes_the_closest_pair_in_either_order():
    steps = [(2e-4, VDD, VDD), (1e-4, VDD, 0.0), (1.5e-4, VDD, VDD), (1.25e-4, VDD, 0.0)]
    assert bench.flip_level(steps, VDD, True, "test") == pytest.approx(1.375e-4)
    assert bench.flip_level(steps[::-1], VDD, True, "test") == pytest.approx(1.375e-4)
    with pytest.raises(bench.PlantBenchError):
        bench.flip_level(steps, VDD, False, "test")


def test_decisions_need_every_step_in_order():
    log = "one_0 = 0.001 0.7 0.7\none_0 = 0.0005 0.7 1e-9\nzero_0_wide = 0.001 0 0.7\n"
    assert bench.decisions(log, "one_0", 2, "test") == [(0.001, 0.7, 0.7), (0.0005, 0.7, 1e-9)]
    assert len(bench.decisions(log, "zero_0_wide", 1, "test")) == 1
    with pytest.raises(bench.PlantBenchError):
        bench.decisions(log, "one_0", 3, "test")
    with pytest.raises(bench.PlantBenchError):
        bench.decisions(log.replace("0.0005 0.7", "0.0005 x"), "one_0", 2, "test")
    with pytest.raises(bench.PlantBenchError):
        bench.decisions("", "zero_0", 4, "test")


def test_train_clock_rises_once_a_period_and_holds_its_high_level():
    text = bench.clock_source(2.56, 2, holds_ps=(5, 65))
    values = [float(token.rstrip("n")) for token in text[4:-1].split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    assert np.all(np.diff(times) >= 0)
    level = lambda time: np.interp(time, times, levels)
    for rise in (0.05, 0.05 + 2.56):
        assert level(rise) == 0 and level(rise + 0.0075) == pytest.approx(0.5) and level(rise + 0.015) == 1
        assert level(rise + 0.015 + 0.005) == 1 and level(rise + 1.28) == 1 and level(rise + 1.28 + 0.015) == 0
    assert list(times).count(0.05 + 0.015 + 0.065) == 1
    assert level(0.05 + 2.56 + 0.45) == 1


def test_searched_takes_the_whole_window_only_after_a_lopsided_narrow_search():
    narrow = "one_0 = 0.0004 0.7 0.7\none_0 = 0.0002 0.7 0.7\n"
    wide = "one_0_wide = 0.0 0.7 0.7\none_0_wide = -0.001 0.7 0.0\none_0_wide = -0.0005 0.7 0.0\n"
    assert bench.searched(narrow + wide, "one_0", 2, 3, VDD, True, "test") == pytest.approx(-0.00025)
    with pytest.raises(bench.PlantBenchError):
        bench.searched(narrow, "one_0", 2, 3, VDD, True, "test")
    flipped = "one_0 = 0.0004 0.7 0.7\none_0 = 0.0002 0.7 0.0\n"
    assert bench.searched(flipped, "one_0", 2, 3, VDD, True, "test") == pytest.approx(0.0003)
    with pytest.raises(bench.PlantBenchError):
        bench.searched(flipped + wide, "one_0", 2, 3, VDD, True, "test")


def test_first_search_after_a_one_lies_on_the_whole_window_grid():
    window, steps = bench.TRAIN_WINDOW_V, bench.TRAIN_STEPS
    grid = 2 * window / 2 ** steps
    below, above = bench.AFTER_ONE_CELLS
    count = int(np.log2(below + above))
    assert 2 ** count == below + above
    for threshold in (-2e-4, 1e-5, 4.1e-4, 8.2e-4):
        whole, _, _ = bisect(threshold, -window, window, steps)
        near, _, _ = bisect(threshold, -below * grid, above * grid, count)
        assert bench.flip_level(near, VDD, False, "test") == pytest.approx(bench.flip_level(whole, VDD, False, "test"), abs=1e-12)
    beyond, _, _ = bisect(1.2e-3, -below * grid, above * grid, count)
    assert bench.flip([(level, decided) for level, _, decided in beyond], VDD) is None
    offset_grid = 2 * bench.SEARCH_V / 2 ** bench.SEARCH_STEPS
    assert (bench.SEARCH_V - bench.OFFSET_CELLS * offset_grid) / offset_grid == pytest.approx(round((bench.SEARCH_V - bench.OFFSET_CELLS * offset_grid) / offset_grid))
