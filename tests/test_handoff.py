import ast
import tomllib
from pathlib import Path

import numpy as np
import pytest

from benches import handoff
from flow import flow
from model import measure

ROOT = Path(__file__).resolve().parent.parent

LEVEL = 0.35
STEP = 0.5e-12
FIRST = handoff.first_clk_ser_ck0()


def ramp(times, edges, levels, width=10e-12):
    """0 or 0.7 V with linear edges of the given width centred on each edge time."""
    volts = np.full(times.shape, 0.7 * levels[0])
    for edge, before, after in zip(edges, levels, levels[1:]):
        fraction = np.clip((times - edge) / width + 0.5, 0, 1)
        volts = np.where(times >= edge - width / 2, 0.7 * (before + (after - before) * fraction), volts)
    return volts


def clock(times, rises, high=320e-12):
    edges = sorted([*rises, *(rise + high for rise in rises)])
    return ramp(times, edges, [0] + [1, 0] * len(rises))


def test_launch_delay_by_corner():
    assert handoff.launch_delay("ss") == handoff.SER_D_LATEST
    assert handoff.launch_delay("tt") == handoff.SER_D_LATEST
    assert handoff.launch_delay("ff") == handoff.SER_D_EARLIEST
    assert 50e-12 < handoff.SER_D_EARLIEST < handoff.SER_D_LATEST < 320e-12


@pytest.mark.parametrize("name", ["SS", "fs", "", "ss2"])
def test_launch_delay_of_an_unknown_corner_fails(name):
    with pytest.raises(ValueError, match="corner"):
        handoff.launch_delay(name)


def test_clocks_rise_through_mid_supply_on_their_phase():
    times = np.arange(0, 1.2e-9, 0.25e-12)
    lines = handoff.clocks()
    for line, delay in zip(lines[0::2], (160e-12, 40e-12, 120e-12)):
        body = line.split(" v = ", 1)[1].replace("{vdd}", "0.7")
        condition, body = body.split(" : ", 1)
        volts = np.where(times < float(condition.split()[2]), 0.0,
                         eval(body, {"tanh": np.tanh, "sin": np.sin, "time": times}))
        rises = measure.crossings(times, volts, LEVEL, True)
        assert rises == pytest.approx(delay + handoff.CK_PERIOD * np.arange(rises.size), abs=0.05e-12)
        assert rises.size == int((times[-1] - delay) // handoff.CK_PERIOD) + 1
        # a 10 to 90% edge of about 12 ps, and no step where the source is released
        low, high = (measure.crossings(times, volts, share * 0.7, True)[0] for share in (0.1, 0.9))
        assert 10e-12 < high - low < 14e-12
        assert np.max(np.abs(np.diff(volts))) < 0.7 * 0.05


def test_words_alternate_with_their_complement():
    first, second, third = handoff.words(3)
    assert sum(bit << index for index, bit in enumerate(first)) == 0xB52B
    assert [1 - bit for bit in first] == second and first == third


@pytest.mark.parametrize("rising", [True, False])
def test_crossings_interpolate_in_one_direction(rising):
    times = np.arange(0, 400e-12, 3e-12)
    volts = ramp(times, [100e-12, 250e-12], [0, 1, 0])
    found = measure.crossings(times, volts, LEVEL, rising)
    assert found == pytest.approx([100e-12 if rising else 250e-12], abs=0.1e-12)


def test_crossings_of_a_garbled_waveform_fail():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0], [0.0], LEVEL, True)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0, 2.0], [0.0, 1.0], LEVEL, True)


def test_clk_ser_edges_are_checked_against_their_ck0_edge():
    times = np.arange(0, FIRST + 2e-9, STEP)
    rises = [FIRST + 60e-12 + 640e-12 * word for word in range(3)]
    found = handoff.clk_ser_edges(times, clock(times, rises), LEVEL, 2, FIRST)
    assert found == pytest.approx(rises[:2], abs=0.1e-12)

    # a start out of place, too few edges, or an edge missing in between
    with pytest.raises(handoff.HandoffError, match="started"):
        handoff.clk_ser_edges(times, clock(times, [rise + 200e-12 for rise in rises]), LEVEL, 2, FIRST)
    with pytest.raises(handoff.HandoffError, match="fewer"):
        handoff.clk_ser_edges(times, clock(times, rises), LEVEL, 4, FIRST)
    with pytest.raises(handoff.HandoffError, match="once a word"):
        handoff.clk_ser_edges(times, clock(times, [rises[0], rises[2]]), LEVEL, 2, FIRST)


def test_arrivals_are_taken_from_each_word_edge():
    times = np.arange(0, 2.4e-9, STEP)
    edges = np.array([400e-12, 1040e-12, 1680e-12])
    late = ramp(times, edges + 279e-12, [1, 0, 1, 0])
    early = ramp(times, edges - 300e-12, [0, 1, 0, 1])
    found = handoff.arrivals(times, [late, early], LEVEL, edges)
    assert found[:, 0] == pytest.approx([279e-12] * 3, abs=0.1e-12)
    assert found[:, 1] == pytest.approx([-300e-12] * 3, abs=0.1e-12)
    assert found.max() == pytest.approx(279e-12, abs=0.1e-12)

    # a bit that misses a toggle, or toggles twice in a word, cannot be read
    with pytest.raises(handoff.HandoffError, match="d1"):
        handoff.arrivals(times, [late, ramp(times, edges[:2] - 300e-12, [0, 1, 0])], LEVEL, edges)
    with pytest.raises(handoff.HandoffError, match="d0"):
        handoff.arrivals(times, [ramp(times, [500e-12, 600e-12, 1200e-12, 1800e-12], [1, 0, 1, 0, 1])], LEVEL, edges)


def test_sample_times_take_the_ck270_edge_of_each_interval():
    times = np.arange(0, FIRST + 2e-9, STEP)
    rises = FIRST + 130e-12 + 160e-12 * np.arange(12)
    found = handoff.sample_times(times, clock(times, rises, 80e-12), LEVEL, FIRST, 8)
    assert found == pytest.approx(rises[3:11], abs=0.1e-12)
    with pytest.raises(handoff.HandoffError, match="ck270"):
        handoff.sample_times(times, clock(times, rises[:6], 80e-12), LEVEL, FIRST, 8)


def lanes_of(sent, samples, times, flips=()):
    """Four bank waveforms that hold bit 4q+k of word w around the sample of interval 4w+q."""
    banks = []
    for lane in range(4):
        levels, edges = [0], []
        for interval, moment in enumerate(samples):
            word, quarter = divmod(interval, 4)
            bit = sent[word][4 * quarter + lane] ^ ((lane, interval) in flips)
            edges.append(moment)
            levels.append(bit)
        banks.append(ramp(times, edges, levels))
    return banks


def test_word_errors_count_the_wrong_bits_of_each_word():
    sent = handoff.words(2)
    times = np.arange(0, 2e-9, STEP)
    samples = 100e-12 + 160e-12 * np.arange(8)
    assert handoff.word_errors(times, lanes_of(sent, samples, times), LEVEL, samples, sent) == [0, 0]
    flipped = lanes_of(sent, samples, times, flips={(0, 0), (3, 7), (2, 7)})
    assert handoff.word_errors(times, flipped, LEVEL, samples, sent) == [1, 2]

    # a word captured one word late reads as its complement in every bit
    late = lanes_of([[1 - bit for bit in sent[0]], sent[0]], samples, times)
    assert handoff.word_errors(times, late, LEVEL, samples, sent) == [16, 16]


@pytest.mark.parametrize("order", [1, -1])
def test_window_edge_is_the_first_loss_from_inside(order):
    # late side ascending, early side descending, and a capture again past the first loss
    probes = [(order * value, captured) for value, captured in
              [(200, True), (250, True), (283, True), (286, False), (300, True), (380, False)]]
    assert handoff.window_edge(probes) == (order * 283, order * 286)


@pytest.mark.parametrize("probes", [[], [(200, False), (380, False)], [(200, True), (380, True)]])
def test_window_without_both_ends_fails(probes):
    with pytest.raises(handoff.HandoffError):
        handoff.window_edge(probes)


def test_waves_of_a_missing_or_garbled_run_fail(tmp_path):
    with pytest.raises(handoff.HandoffError, match="no"):
        handoff.read_waves(tmp_path / "handoff.txt")
    short = tmp_path / "short.txt"
    short.write_text("time v(clk_ser)\n" + "".join(f"{index}e-12 0.1\n" for index in range(200)))
    with pytest.raises(handoff.HandoffError, match="columns"):
        handoff.read_waves(short)


class FakeBench(handoff.Bench):
    """Words whose arrival is their launch, 1 ps early on the first bit and 1 ps late on the last. The
    latches take the new word up to 290 ps after its clk_ser edge, keep the old one from 345 ps ahead
    of the next edge (295 ps after this one), and hold a mix in between."""

    def __init__(self, late=290e-12, early=-345e-12):
        super().__init__("", "", "/tmp", 0.7)
        self.late, self.early, self.launched = late, early, []

    def simulate(self, name, launches):
        launches = np.array(launches)
        errors = [0 if launch + 1e-12 <= self.late else 16 if launch - 1e-12 - 640e-12 >= self.early else 5
                  for launch in launches]
        self.launched.append(len(launches))
        self.runs += 1
        return errors, launches - 1e-12, launches + 1e-12, np.full(len(launches), 640e-12)


def test_both_sides_of_the_window_are_found_and_the_lead_words_given_back():
    bench = FakeBench()
    edges, (errors, earliest, last) = bench.search([279.1e-12] * 4)
    latest, lost = edges["late"]
    assert latest <= 290e-12 < lost and lost - latest < 3e-12
    earliest, lost = edges["early"]
    assert lost < -345e-12 <= earliest and earliest - lost < 3e-12
    assert list(errors) == [0] * 4 and max(last) == pytest.approx(280.1e-12)

    # the coarse run finds both edges between its 300 and 320 ps launches, and the fine run fills that once
    assert bench.launched == [handoff.COARSE_PROBES, 4 + handoff.FINE_PROBES]
    assert bench.runs == 2


def test_edges_in_two_intervals_are_filled_apart():
    bench = FakeBench(late=270e-12, early=-310e-12)
    edges, _ = bench.search([200e-12] * 4)
    assert edges["late"][0] <= 270e-12 < edges["late"][1]
    assert edges["early"][1] < -310e-12 <= edges["early"][0]
    assert bench.launched == [handoff.COARSE_PROBES, 4 + 2 * handoff.FINE_PROBES]


def test_lead_words_are_not_taken_for_probes():
    bench = FakeBench()
    edges, (errors, _, _) = bench.search([293e-12] * 4)
    assert list(errors) == [5] * 4
    assert edges["late"][0] <= 290e-12 < edges["late"][1]
    assert edges["early"][1] < -345e-12 <= edges["early"][0]


@pytest.mark.parametrize("late, early, message", [(230e-12, -345e-12, "not captured"),
                                                  (290e-12, -290e-12, "not captured"),
                                                  (350e-12, -250e-12, "still captured")])
def test_a_window_past_the_span_fails(late, early, message):
    with pytest.raises(handoff.HandoffError, match=message):
        FakeBench(late, early).search()


def test_window_brackets_read_new_words_late_and_old_words_early():
    # (late arrival, early arrival, wrong bits) in launch order, and the same probes shuffled
    probes = [(250e-12, -390e-12, 0), (290e-12, -350e-12, 0), (295e-12, -345e-12, 7),
              (300e-12, -340e-12, 16), (330e-12, -310e-12, 16)]
    assert handoff.window_brackets(probes) == {"late": (1, 2), "early": (3, 2)}
    shuffled = [probes[index] for index in (4, 2, 0, 3, 1)]
    assert handoff.window_brackets(shuffled) == {"late": (4, 1), "early": (3, 1)}
    # a word that keeps the old bits is lost on the late side, and a new one on the early side
    assert handoff.window_brackets([probes[0], probes[3]]) == {"late": (0, 1), "early": (1, 0)}
    with pytest.raises(handoff.HandoffError):
        handoff.window_brackets(probes[:2])


# the window goal of signoff/thrisk.toml

CONFIG = tomllib.loads((ROOT / "signoff" / "thrisk.toml").read_text())
GOAL = next(goal for goal in CONFIG["goal"] if goal["figure"] == "handoff_window_margin_ps")
ROWS = {row["name"]: row for row in CONFIG["spec"]}


def goal_rows():
    """The rows that the goal's formula names as spec.ROW."""
    tree = ast.parse(GOAL["value"], mode="eval")
    return [node.attr for node in ast.walk(tree)
            if isinstance(node, ast.Attribute) and isinstance(node.value, ast.Name) and node.value.id == "spec"]


def window_margin(figures):
    """The goal's formula with each spec.ROW read as its row's bench figure, from {bench.figure: value}."""
    class Rows:
        def __getattr__(self, name):
            return figures[ROWS[name]["figure"]]

    return eval(GOAL["value"], {"__builtins__": {}}, {"spec": Rows()})


def slow_report(latest):
    return (f"ser_d latest {latest} ser_d[7]\nNet clk_ser\n Pin capacitance: 1.528-2.176\n"
            " Wire capacitance: 2.304-2.304\n")


FAST_REPORT = "ser_d earliest 107.78 ser_d[1]\n"


def test_window_goal_takes_the_late_edge_at_ss_and_the_flow_arrival():
    named = {ROWS[name]["figure"]: ROWS[name]["corners"] for name in goal_rows()}
    assert named == {"handoff.capture_latest_ps": ["ss"], "flow.ser_d_latest_ps": ["tt"]}
    assert window_margin({"handoff.capture_latest_ps": 284.2, "flow.ser_d_latest_ps": 279.05}) == pytest.approx(5.15)
    assert "max" not in GOAL and GOAL["min"] > 2.5

    with pytest.raises(KeyError):
        window_margin({"flow.ser_d_latest_ps": 279.05})


def test_a_window_three_ps_narrower_fails_the_window_goal():
    arrival = flow.handoff({"slow": slow_report(279.059937), "fast": FAST_REPORT})["ser_d_latest_ps"]
    captured = {}
    for late in (285e-12, 282e-12):
        edges, _ = FakeBench(late=late).search([279.1e-12] * 4)
        captured[late] = edges["late"][0] * 1e12
    assert captured == {285e-12: pytest.approx(284.5), 282e-12: pytest.approx(281.0)}

    wide, narrow = (window_margin({"handoff.capture_latest_ps": captured[late], "flow.ser_d_latest_ps": arrival})
                    for late in (285e-12, 282e-12))
    assert wide == pytest.approx(5.440063) and wide >= GOAL["min"]
    assert narrow == pytest.approx(1.940063) and narrow < GOAL["min"]

    # the same flow arrival against the wide search's last capture moved 3 ps earlier
    moved = window_margin({"handoff.capture_latest_ps": captured[285e-12] - 3, "flow.ser_d_latest_ps": arrival})
    assert moved < GOAL["min"]
