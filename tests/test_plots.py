import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from benches import lane, plots, replot
from benches.plots import PlotError
from model import measure
from tb import board
from tests.test_measure import nrz

CASE = Path(__file__).parent / "cases" / "model_tt.json"


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# bench logs
def test_read_log_takes_the_figures_and_skips_prose(tmp_path):
    log = write(tmp_path / "command.log", "model file taken from /x.json\nseed 101: trim 26 at 0 C; 3 s\n"
                                          "eye_height_mv = 58.1\nleg_min_ohm = 47.805\nber_log10 = -12\n")
    assert replot.read_log(log) == {"eye_height_mv": 58.1, "leg_min_ohm": 47.805, "ber_log10": -12.0}


def test_read_log_fails_on_a_missing_garbled_or_empty_log(tmp_path):
    with pytest.raises(PlotError, match="missing"):
        replot.read_log(tmp_path / "command.log")
    with pytest.raises(PlotError, match="no number"):
        replot.read_log(write(tmp_path / "garbled.log", "eye_height_mv = 58.1 mV\n"))
    with pytest.raises(PlotError, match="no figure"):
        replot.read_log(write(tmp_path / "prose.log", "lane failed: no clk_ser\n"))
    with pytest.raises(PlotError, match="no eye_width_ui"):
        replot.need({"eye_height_mv": 1.0}, ("eye_height_mv", "eye_width_ui"), tmp_path / "command.log")


def test_agrees_holds_the_printed_rounding_and_catches_a_factor_of_two():
    assert replot.agrees(58.1004, 58.1)
    assert replot.agrees(-211.46, -211.5)
    assert replot.agrees(0.5687, 0.5687)
    assert not replot.agrees(58.2, 58.1)
    assert not replot.agrees(116.2, 58.1)
    assert not replot.agrees(-58.1, 58.1)
    assert not replot.agrees(float("nan"), 58.1)
    assert replot.agrees(0.0, 0.0) and not replot.agrees(0.01, 0.0)


# far-end eye of a lane run
def lane_run(folder, amplitude=0.05, delay_bits=20):
    sent = measure.prbs(7, lane.WORDS * lane.WORD_BITS)
    bits = np.concatenate((np.zeros(delay_bits, dtype=np.int8), sent, np.zeros(4, dtype=np.int8)))
    times, volts = nrz(bits, amplitude=amplitude)
    times = times + lane.first_clock_edge()
    columns = np.zeros((times.size, 6 + len(lane.SUPPLIES)))
    columns[:, 0], columns[:, 1], columns[:, 2] = times, volts / 2, -volts / 2
    folder.mkdir(parents=True, exist_ok=True)
    np.savetxt(folder / "lane.txt", columns, header="time v(rxp) v(rxn)", comments="")
    return folder


def test_lane_eye_finds_the_known_eye_and_checks_it_against_the_log(tmp_path):
    folder = lane_run(tmp_path / "spec" / "lane" / "tt")
    found = lane.far_eye(lane.read_columns(folder / "lane.txt", 12))[4]
    assert found["height"] == pytest.approx(0.1, abs=2e-3)
    write(folder / "command.log", f"eye_height_mv = {found['height'] * 1e3:.4g}\neye_width_ui = {found['width']:.4g}\n")
    assert replot.lane_eye(folder)[4]["height"] == found["height"]
    (tmp_path / "out").mkdir()
    assert replot.redraw_eyes(tmp_path, tmp_path / "out", corners=("tt",))[0].stat().st_size < 60_000

    write(folder / "command.log", f"eye_height_mv = {found['height'] * 0.5e3:.4g}\neye_width_ui = {found['width']:.4g}\n")
    with pytest.raises(PlotError, match="eye_height_mv recomputed"):
        replot.lane_eye(folder)


def test_lane_eye_fails_on_a_garbled_waveform(tmp_path):
    folder = tmp_path / "lane"
    write(folder / "command.log", "eye_height_mv = 100\neye_width_ui = 0.9\n")
    with pytest.raises(PlotError, match="no eye"):
        replot.lane_eye(folder)
    write(folder / "lane.txt", "time v(rxp)\n0 1\n1 x\n")
    with pytest.raises(PlotError, match="no eye"):
        replot.lane_eye(folder)


# statistical eye
def model_run(tmp_path, height, width):
    folder = tmp_path / "spec" / "model" / "ss"
    (folder / "model").mkdir(parents=True)
    shutil.copyfile(CASE, folder / "model" / "model.json")
    write(folder / "command.log", f"pre_taps = 1\npost_taps = 4\neye_height_mv = {height}\neye_width_ui = {width}\n"
                                  "noise_mv = 1\nrj_ps = 0.6\nber_log10 = -12\n")
    return folder


def test_bathtub_is_drawn_only_when_the_eye_matches_the_run(tmp_path):
    from model.stateye import Receiver

    eye = Receiver.from_dict(json.loads(CASE.read_text())["pulses"]).statistical_eye(1, 4)
    model_run(tmp_path, f"{eye['eye_height_mv']:.4g}", f"{eye['eye_width_ui']:.4g}")
    path = replot.redraw_bathtub(tmp_path, tmp_path)
    assert path.name == "bathtub_ss.png" and 0 < path.stat().st_size < 60_000

    other = tmp_path / "other"
    model_run(other, f"{2 * eye['eye_height_mv']:.4g}", f"{eye['eye_width_ui']:.4g}")
    with pytest.raises(PlotError, match="eye_height_mv recomputed"):
        replot.redraw_bathtub(other, other)
    assert not list(other.glob("*.png")) and not list(other.glob(".*.png"))


def test_bathtub_plot_of_an_eye(tmp_path):
    from model.stateye import Receiver

    eye = Receiver.from_dict(json.loads(CASE.read_text())["pulses"]).statistical_eye(1, 4)
    path = plots.plot_bathtub(tmp_path / "bathtub.png", eye, "tt, model")
    assert path.stat().st_size > 1000
    with pytest.raises(KeyError):
        plots.plot_bathtub(tmp_path / "bare.png", {"eye_height_mv": 80.0, "ber_log10": -12.0}, "tt, model")


def test_bathtub_fails_without_its_model_file(tmp_path):
    folder = model_run(tmp_path, "74.28", "0.5687")
    (folder / "model" / "model.json").write_text("{")
    with pytest.raises(PlotError, match="no pulses"):
        replot.redraw_bathtub(tmp_path, tmp_path)


# training trace
ROWS = [(1000, 7, 7, 32, 0, 0, 0, 100.0), (3_001_000, 7, 7, 40, 0, 0, 0, 100.0), (20_001_000, 8, 6, 36, 0, 0, 0, 100.0),
        (30_001_000, 9, 5, 36, 1, 4, 0, 100.0), (42_001_000, 9, 6, 36, 1, 4, 1, 100.0),
        (42_329_000, 10, 6, 36, 1, 4, 1, 100.0), (42_657_000, 9, 7, 36, 1, 4, 1, 100.0)]


def traced(tmp_path, monkeypatch, rows=ROWS, ramp=None):
    monkeypatch.setenv("THRISK_FIGURES", str(tmp_path / "figures"))
    record = board.trace_columns("ramp", rows, 1000, {"name": "ss"}, "/models/ss.json", ramp)
    return board.write_trace("ramp", record)


def test_trace_round_trip_and_summary(tmp_path, monkeypatch):
    path = traced(tmp_path, monkeypatch, ramp=(42_001_000, 200_000_000, 0.0, 100.0))
    # the runner reads every JSON file in the figures folder as figures, so the trace stays out of it
    assert path.parent.name == "trace" and not list((tmp_path / "figures").glob("*.json"))
    trace = replot.read_trace(path)
    assert list(trace["time_us"]) == [0.0, 3.0, 20.0, 30.0, 42.0, 42.328, 42.656]
    assert trace["corner"] == "ss" and trace["model"] == "/models/ss.json"
    assert trace["ramp"] == {"start_us": 42.0, "stop_us": 242.0, "first_c": 0.0, "last_c": 100.0}
    summary = replot.trace_summary(trace)
    assert summary == {"ready_us": 42.0, "cmp_trim": 36, "pu_code": 9, "pd_code": 6, "pre": 1, "post": 4,
                       "pu_code_range": (9, 10), "pd_code_range": (6, 7)}


def test_trace_summary_ranges_in_either_order(tmp_path, monkeypatch):
    rising = [(time, pu, pd, 32, 1, 4, 1, 0.0) for time, pu, pd in ((2000, 5, 9), (3000, 6, 8), (4000, 7, 7))]
    falling = [(time, pu, pd, 32, 1, 4, 1, 0.0) for time, pu, pd in ((2000, 7, 7), (3000, 6, 8), (4000, 5, 9))]
    for rows in (rising, falling):
        summary = replot.trace_summary(replot.read_trace(traced(tmp_path, monkeypatch, rows)))
        assert summary["pu_code_range"] == (5, 7) and summary["pd_code_range"] == (7, 9)
    never = [(time, 7, 7, 32, 0, 0, 0, 0.0) for time in (2000, 3000)]
    assert replot.trace_summary(replot.read_trace(traced(tmp_path, monkeypatch, never))) == {"ready_us": None}


def test_trace_summary_leaves_out_what_the_previous_case_left(tmp_path, monkeypatch):
    # the first row is taken as the case starts, before its reset reaches the outputs
    rows = [(500, 13, 13, 32, 1, 4, 1, 100.0), (500, 7, 7, 32, 0, 0, 0, 100.0)] + ROWS[1:]
    trace = replot.read_trace(traced(tmp_path, monkeypatch, rows))
    assert replot.trace_summary(trace)["ready_us"] == 42.0
    kept = plots.from_release(trace)
    assert kept["time_us"][0] == 0.0 and kept["pu_code"][0] == 7 and kept["link_ready"][0] == 0


def test_trace_writer_fails_without_its_inputs(tmp_path, monkeypatch):
    with pytest.raises(board.BoardError, match="no reset release"):
        board.trace_columns("bringup", ROWS, None, {"name": "ss"})
    with pytest.raises(board.BoardError, match="empty"):
        board.trace_columns("bringup", [], 0, {"name": "ss"})
    with pytest.raises(board.BoardError, match="does not hold"):
        board.trace_columns("bringup", [row[:-1] for row in ROWS], 0, {"name": "ss"})
    monkeypatch.delenv("THRISK_FIGURES", raising=False)
    with pytest.raises(board.BoardError, match="THRISK_FIGURES"):
        board.write_trace("bringup", {})


def test_read_trace_fails_on_a_missing_or_garbled_trace(tmp_path, monkeypatch):
    with pytest.raises(PlotError, match="missing"):
        replot.read_trace(tmp_path / "ramp.json")
    path = traced(tmp_path, monkeypatch)
    good = json.loads(path.read_text())
    for change in ({"pu_code": None}, {"cmp_trim": good["cmp_trim"][:-1]}, {"time_us": good["time_us"][::-1]},
                   {"pre": ["1"] * len(good["pre"])}, {"link_ready": [True] * len(good["link_ready"])}):
        path.write_text(json.dumps(dict(good, **change)))
        with pytest.raises(PlotError):
            replot.read_trace(path)
    path.write_text(json.dumps(good)[:-20])
    with pytest.raises(PlotError, match="unreadable"):
        replot.read_trace(path)


def test_trace_plot_is_small(tmp_path, monkeypatch):
    trace = replot.read_trace(traced(tmp_path, monkeypatch, ramp=(42_001_000, 200_000_000, 0.0, 100.0)))
    path = plots.plot_trace([trace, trace], tmp_path / "trace.png", "model file ss.json")
    assert 0 < path.stat().st_size < 60_000


# impedance margins
def zout_run(tmp_path, legs):
    for (corner, temp), (low, high) in legs.items():
        write(tmp_path / "spec" / "zout" / f"{corner}_temp_{temp}" / "command.log",
              f"seed 101: trim 26 at 0 C\nleg_min_ohm = {low}\nleg_max_ohm = {high}\nsamples = 16\n")
    return tmp_path


LEGS = {("tt", 0): (46.929, 52.362), ("tt", 100): (47.623, 52.815), ("ss", 0): (48.304, 52.905),
        ("ss", 100): (47.805, 52.211), ("ff", 0): (47.232, 53.423), ("ff", 100): (47.905, 54.156)}


def test_zout_legs_read_every_corner_and_end(tmp_path):
    assert replot.zout_legs(zout_run(tmp_path, LEGS)) == LEGS
    margin, key, side = plots.worst_margin(LEGS)
    assert (round(margin, 3), key, side) == (3.344, ("ff", 100), "high")


def test_worst_margin_in_either_order_and_outside_a_limit():
    low_first = {("a", 0): (44.0, 50.0), ("b", 0): (50.0, 56.5)}
    high_first = dict(reversed(list(low_first.items())))
    for legs in (low_first, high_first):
        margin, key, side = plots.worst_margin(legs)
        assert margin == pytest.approx(1.0) and (key, side) == (("b", 0), "high")
    margin, key, side = plots.worst_margin({("a", 0): (41.0, 50.0), ("b", 0): (50.0, 56.0)})
    assert margin == pytest.approx(-1.5) and (key, side) == (("a", 0), "low")
    with pytest.raises(PlotError):
        plots.worst_margin({})


def test_zout_legs_fail_on_a_missing_or_garbled_bench(tmp_path):
    legs = dict(LEGS)
    del legs[("ff", 100)]
    with pytest.raises(PlotError, match="missing"):
        replot.zout_legs(zout_run(tmp_path / "short", legs))
    with pytest.raises(PlotError, match="lowest leg"):
        replot.zout_legs(zout_run(tmp_path / "swapped", LEGS | {("tt", 0): (52.362, 46.929)}))
    folder = zout_run(tmp_path / "bare", LEGS)
    write(folder / "spec" / "zout" / "ss_temp_0" / "command.log", "samples = 16\n")
    with pytest.raises(PlotError, match="no leg_min_ohm"):
        replot.zout_legs(folder)


def test_main_fails_on_a_folder_that_is_no_run(tmp_path, capsys):
    assert replot.main([str(tmp_path), "--out", str(tmp_path / "out")]) == 1
    assert "no spec folder" in capsys.readouterr().err
