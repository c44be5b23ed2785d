import tomllib
from pathlib import Path

import pytest
from cocotb.types import Logic, LogicArray

from model.measure import prbs
from tb import figures
from tb.board import BoardError, Conditions, value
from tb.figures import FigureError

ROOT = Path(__file__).resolve().parent.parent


def test_taps_round_trip_and_layout():
    assert figures.encode_taps(0, 0) == 0
    assert figures.encode_taps(1, 3) == 0xA800_0001
    for pre in range(3):
        for post in range(5):
            assert figures.decode_taps(figures.encode_taps(pre, post)) == (pre, post)


def test_taps_swapped_ends_and_gaps_fail():
    # pre slices at the top and post slices at the bottom
    with pytest.raises(FigureError):
        figures.decode_taps(0x4000_0002)
    # a main slice between two pre slices
    with pytest.raises(FigureError):
        figures.decode_taps(0b01_00_01)
    with pytest.raises(FigureError):
        figures.decode_taps(0b11)
    with pytest.raises(FigureError):
        figures.decode_taps(1 << 32)


def test_zero_run():
    assert figures.zero_run([3, 0, 0, 1, 0, 0, 0, 2]) == 3
    assert figures.zero_run([0, 0, 0, 0]) == 4
    assert figures.zero_run([1, 1]) == 0
    with pytest.raises(FigureError):
        figures.zero_run([0, -1])


def scans(spans):
    """A scan whose setting (pre, post) has a zero-error run of spans[(pre, post)] steps."""
    def scan(pre, post, step):
        return 0 if 10 <= step < 10 + spans.get((pre, post), 0) else 5
    return scan


def test_best_setting_widest_wins_in_both_orders():
    assert figures.best_setting(scans({(0, 1): 4, (2, 3): 6})) == (2, 3, 6)
    assert figures.best_setting(scans({(0, 1): 6, (2, 3): 4})) == (0, 1, 6)


def test_best_setting_tie_goes_to_the_first_in_scan_order():
    # post is the outer loop, so (2, 0) comes before (0, 1)
    assert figures.best_setting(scans({(0, 1): 5, (2, 0): 5})) == (2, 0, 5)


def test_best_setting_needs_a_span_of_two():
    assert figures.best_setting(scans({(1, 1): 1})) is None
    assert figures.best_setting(scans({(1, 1): 2})) == (1, 1, 2)


def test_dither_pair():
    assert figures.dither_pair([True] * 8 + [False] * 8) == (7, 8)
    assert figures.dither_pair([True] * 3 + [False] * 13) == (2, 3)
    assert figures.dither_pair([True] * 16) is None
    assert figures.dither_pair([False] * 16) is None
    assert figures.steps_from_pair(9, (7, 8)) == 1
    assert figures.steps_from_pair(5, (7, 8)) == 2
    with pytest.raises(FigureError):
        figures.steps_from_pair(5, None)


def test_leg_error():
    assert figures.leg_error_pct(57.5) == pytest.approx(15.0)
    assert figures.leg_error_pct(42.5) == pytest.approx(15.0)
    assert figures.leg_error_pct(100.0) == pytest.approx(100.0)
    with pytest.raises(FigureError):
        figures.leg_error_pct(float("nan"))


def test_trajectory_partner_is_the_code_before_the_last_change():
    track = figures.Trajectory()
    track.add(0, 7, 7)
    track.add(100, 8, 7)
    track.add(200, 8, 6)
    assert track.at(50) == ((7, 7), (7, 7))
    assert track.at(150) == ((8, 7), (7, 7))
    assert track.at(250) == ((8, 6), (7, 7))
    with pytest.raises(FigureError):
        track.at(-1)
    with pytest.raises(FigureError):
        track.add(150, 8, 6)


def linear_leg(side, pu, pd, temp_c, vdd):
    # 50 ohm at code 7 and 25 C, 2 ohm a code, the pull-down 1 ohm higher, rising with temperature
    code = pu if side == "pu" else pd
    return 50.0 + 2.0 * (code - 7) + (1.0 if side == "pd" else 0.0) + 0.1 * (temp_c - 25.0) + 0.0 * vdd


def test_worst_leg_error_takes_the_worse_dither_code():
    track = figures.Trajectory()
    track.add(0, 7, 7)
    track.add(100, 8, 7)
    worst = figures.worst_leg_error(track, 0, 300, linear_leg, lambda time: 25.0, lambda time: 0.7)
    # pd at code 7 is 51 ohm (2%) and pu dithers between 50 and 52 ohm (4%)
    assert worst[0] == pytest.approx(4.0)
    assert worst[2] == "pu"


def test_worst_leg_error_in_both_orders_of_the_legs():
    track = figures.Trajectory()
    track.add(0, 7, 10)
    worst = figures.worst_leg_error(track, 0, 100, linear_leg, lambda time: 25.0, lambda time: 0.7)
    assert worst[2] == "pd" and worst[0] == pytest.approx(14.0)
    track = figures.Trajectory()
    track.add(0, 11, 7)
    worst = figures.worst_leg_error(track, 0, 100, linear_leg, lambda time: 25.0, lambda time: 0.7)
    assert worst[2] == "pu" and worst[0] == pytest.approx(16.0)


def test_worst_leg_error_follows_the_temperature_at_extra_instants():
    track = figures.Trajectory()
    track.add(0, 5, 6)
    # pd at code 6 is 49 ohm at 25 C and 59 ohm at 125 C, pu at code 5 is 46 and 56 ohm
    worst = figures.worst_leg_error(track, 0, 1000, linear_leg, lambda time: 25.0 + time / 10, lambda time: 0.7,
                                    extra=[500])
    assert worst == (pytest.approx(18.0), 1000, "pd")


def test_max_step():
    assert figures.max_step([(7, 7), (8, 7), (8, 6), (7, 6)]) == 1
    assert figures.max_step([(7, 7), (7, 9)]) == 2
    assert figures.max_step([(9, 7), (7, 7)]) == 2
    with pytest.raises(FigureError):
        figures.max_step([(7, 7)])


def step_leg(step_time):
    # 60 ohm (20%) from the step until the code reaches 10, where it is back at 50 ohm
    def leg(side, pu, pd, temp_c, vdd):
        code = pu if side == "pu" else pd
        return 50.0 if vdd < 0.7 and code >= 10 or vdd >= 0.7 else 60.0 - (code - 7) * 2.0
    return leg


def test_recovery_time():
    track = figures.Trajectory()
    track.add(0, 10, 10)
    track.add(1000, 9, 10)
    track.add(2000, 10, 10)
    track.add(3000, 11, 10)
    track.add(4000, 10, 10)
    supply = lambda time: 0.7 if time < 500 else 0.665
    leg = step_leg(500)
    # pu 10 dithers with 9 (56 ohm, 12%) until 3000, then with 11, so the legs are inside from the step on
    assert figures.recovery_time(track, 500, 5000, leg, lambda time: 25.0, supply) == 0


def test_recovery_time_counts_until_the_last_excursion():
    track = figures.Trajectory()
    track.add(0, 7, 10)
    track.add(1500, 8, 10)
    track.add(2500, 9, 10)
    track.add(3500, 10, 10)
    supply = lambda time: 0.7 if time < 500 else 0.665
    # codes 7 and 8 are 60 and 58 ohm, code 9 is 56 ohm (12%) but dithers with 8 until code 10 comes at 3500
    assert figures.recovery_time(track, 500, 6000, step_leg(500), lambda time: 25.0, supply) == 3000


def test_recovery_time_never():
    track = figures.Trajectory()
    track.add(0, 7, 10)
    supply = lambda time: 0.665
    assert figures.recovery_time(track, 500, 6000, step_leg(500), lambda time: 25.0, supply) is None


def test_align_prbs_finds_a_shifted_sequence():
    for order in (7, 31):
        sequence = prbs(order, 300)
        stream = [1] * 21 + list(sequence[5:])
        assert figures.align_prbs(stream, order, 128) == (21, 5)


def test_align_prbs_rejects_a_flipped_bit_and_a_wrong_order():
    stream = [1] * 8 + list(prbs(7, 200))
    stream[60] ^= 1
    with pytest.raises(FigureError):
        figures.align_prbs(stream[:150], 7, 128)
    with pytest.raises(FigureError):
        figures.align_prbs([1] * 8 + list(prbs(31, 200)), 7, 128)
    with pytest.raises(FigureError):
        figures.align_prbs(prbs(7, 100), 7, 10)


def test_word_bits_bit_zero_first():
    assert list(figures.word_bits([0b0110], 4)) == [0, 1, 1, 0]
    assert list(figures.word_bits([1, 8], 4)) == [1, 0, 0, 0, 0, 0, 0, 1]


def test_halves_in_order():
    words = [0x1234_5678, 0x9ABC_DEF0]
    assert figures.halves_in_order([0, 0x5678, 0x1234, 0xDEF0, 0x9ABC, 0], words) == 1
    with pytest.raises(FigureError):
        figures.halves_in_order([0, 0x1234, 0x5678, 0x9ABC, 0xDEF0], words)
    with pytest.raises(FigureError):
        figures.halves_in_order([0x5678, 0x1234, 0x9ABC, 0xDEF0], words)


def test_steps_from_pairs_takes_the_nearest_and_fails_at_a_rail():
    assert figures.steps_from_pairs(6, [(8, 9), (7, 8)]) == 1
    assert figures.steps_from_pairs(6, [(7, 8), (8, 9)]) == 1
    assert figures.steps_from_pairs(6, [None, (8, 9)]) == 2
    with pytest.raises(figures.FigureError):
        figures.steps_from_pairs(6, [None, None])


def limit(name, bound):
    rows = tomllib.loads((ROOT / "signoff" / "thrisk.limits.toml").read_text())["spec"]
    return next(row[bound] for row in rows if row["name"] == name)


UPDATE_PS = 327_680


def ramp_record(stop_us=200.0, first_c=0.0, last_c=100.0, hold_ps=UPDATE_PS, start=1_000_000):
    """Decisions of a loop window every update period through a ramp held at each end, until stop_us."""
    duration = 200_000_000
    moving = duration - 2 * hold_ps
    record, time = [], start + 20_000
    while time <= start + min(stop_us * 1e6, duration):
        share = min(max((time - start - hold_ps) / moving, 0.0), 1.0)
        for decision in range(15):
            record.append((time + decision * 2_560, 0.7, first_c + (last_c - first_c) * share))
        time += UPDATE_PS
    return record, start, start + duration


def test_ramp_read_from_the_decisions_meets_its_rows():
    record, start, stop = ramp_record()
    duration_us, span_c = figures.ramp_extent(record, start, stop)
    assert 199.3 < duration_us <= limit("ramp_time", "max")
    assert span_c == limit("ramp_span", "min") == 100.0


def test_a_loop_that_stops_deciding_halfway_reads_a_short_ramp():
    record, start, stop = ramp_record(stop_us=100.0)
    duration_us, span_c = figures.ramp_extent(record, start, stop)
    assert duration_us == pytest.approx(100.0, abs=0.4)
    assert span_c == pytest.approx(50.0, abs=0.5)
    assert span_c < limit("ramp_span", "min")


def test_ramp_takes_only_the_decisions_inside_it():
    record, start, stop = ramp_record()
    around = [(start - 500_000, 0.7, -20.0)] + record + [(stop + 500_000, 0.7, 120.0)]
    assert figures.ramp_extent(around, start, stop) == figures.ramp_extent(record, start, stop)
    falling, start, stop = ramp_record(first_c=100.0, last_c=20.0)
    assert figures.ramp_extent(falling, start, stop)[1] == pytest.approx(-80.0)
    with pytest.raises(FigureError, match="fewer than two"):
        figures.ramp_extent(record, stop + 1, stop + 1_000_000)


def supply_record(levels, every=100_000, span=2_000_000):
    """Decisions every 100 ns, the supply changing to each level in turn at 1, 3, 5 ... us."""
    record, steps = [], []
    for index, level in enumerate(levels):
        if index:
            steps.append(index * span - span // 2)
        first, last = max(index * span - span // 2, 0), (index + 1) * span - span // 2
        record += [(time, level, 25.0) for time in range(first, last, every)]
    return record, steps


def test_supply_step_of_three_percent_fails_its_row():
    record, steps = supply_record([0.7, 0.679, 0.7])
    assert figures.supply_step_pct(record, steps) == pytest.approx(3.0)
    assert figures.supply_step_pct(record, steps) < limit("supply_step", "min")
    record, steps = supply_record([0.7, 0.95 * 0.7, 0.7])
    assert figures.supply_step_pct(record, steps) == 5.0 == limit("supply_step", "min")


def test_supply_step_takes_the_smallest_step_in_both_orders():
    assert figures.supply_step_pct(*supply_record([0.7, 0.679, 0.7, 0.665])) == pytest.approx(3.0)
    assert figures.supply_step_pct(*supply_record([0.7, 0.665, 0.7, 0.679])) == pytest.approx(3.0)
    assert figures.supply_step_pct(*supply_record([0.7, 0.63, 0.7])) == pytest.approx(10.0)
    # a step down and its return are each a share of the higher supply
    assert figures.supply_step_pct(*supply_record([0.665, 0.7])) == figures.supply_step_pct(*supply_record([0.7, 0.665]))


def test_supply_step_reads_what_the_plant_saw_either_side():
    # a step that the plant never evaluated reads 0
    assert figures.supply_step_pct(*supply_record([0.7, 0.7])) == 0.0
    record, steps = supply_record([0.7, 0.665, 0.7])
    # decisions that stop at the step leave nothing after it
    with pytest.raises(FigureError, match="no decision after"):
        figures.supply_step_pct([entry for entry in record if entry[0] < steps[1]], steps)
    with pytest.raises(FigureError, match="no decision before"):
        figures.supply_step_pct(record, [0])
    with pytest.raises(FigureError):
        figures.supply_step_pct(record, [])
    with pytest.raises(FigureError):
        figures.supply_step_pct(record, [steps[1], steps[0]])


@pytest.mark.parametrize("record", [
    [],
    None,
    [(0, 0.7)],
    [(0, 0.7, 25.0), (100, "low", 25.0)],
    [(0, 0.7, 25.0), (100, 0.7, float("nan"))],
    [(100, 0.7, 25.0), (0, 0.7, 30.0)],
    "0.7",
])
def test_empty_or_garbled_records_fail(record):
    with pytest.raises(FigureError):
        figures.ramp_extent(record, 0, 1000)
    with pytest.raises(FigureError):
        figures.supply_step_pct(record, [50])


def test_a_supply_at_zero_fails():
    with pytest.raises(FigureError, match="0.0 V"):
        figures.supply_step_pct([(0, 0.7, 25.0), (100, 0.0, 25.0)], [50])


def test_conditions_hold_each_set_point_until_the_next():
    conditions = Conditions(25.0, 0.7, time=1000)
    conditions.apply("vdd", 2000, 0.679)
    conditions.apply("vdd", 3000, 0.7)
    conditions.apply("temp", 2500, 30.0)
    assert [conditions.vdd_at(time) for time in (0, 1999, 2000, 2999, 3000)] == [0.7, 0.7, 0.679, 0.679, 0.7]
    assert [conditions.temp_at(time) for time in (2499, 2500, 9000)] == [25.0, 30.0, 30.0]
    with pytest.raises(BoardError):
        conditions.apply("vdd", 2500, 0.665)


class Signal:
    def __init__(self, text):
        self.value = LogicArray(text) if len(text) > 1 else Logic(text)


def test_signal_values_as_integers_or_unknown():
    assert [value(Signal(text)) for text in ("0101", "1", "0", "H0L1")] == [5, 1, 0, 9]
    assert [value(Signal(text)) for text in ("01X1", "Z", "0Z00", "X")] == [None] * 4
