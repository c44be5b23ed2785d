import shutil
from pathlib import Path

import pytest

from benches import model_bench, spice, train
from tb.runner import RunnerError

CASE = Path(__file__).parent / "cases" / "model_tt.json"
ENTRY = {"name": "tt", "process": "tt", "vdd": 0.7, "temp": 25, "params": {}}
HELD = {"pre": 1, "post": 4, "pu_code": 7, "pd_code": 7, "link_ready": 0}
LOGIC = {"reset_to_ready_us": 42.0, "ramp_z_error_pct": 5.0, "ramp_max_step": 1, "ramp_us": 200,
         "ramp_span_c": 100, "supply_recovery_us": 0, "supply_step_pct": 5}


@pytest.fixture
def bench(monkeypatch, tmp_path):
    def fake_build(header, netlist, folder, entry):
        Path(folder).mkdir(parents=True, exist_ok=True)
        return Path(shutil.copyfile(CASE, Path(folder) / "model.json"))

    monkeypatch.setattr(spice, "cell_netlist", lambda: "* cells\n")
    monkeypatch.setattr(train, "build_model", fake_build)

    def run(results, figures):
        monkeypatch.setattr(model_bench.runner, "simulate", lambda path, folder, cases: (results, figures))
        return model_bench.run(tmp_path, ENTRY, plot=tmp_path / "bathtub.png")
    return run


def test_a_failed_bring_up_prints_the_eye_at_its_taps_and_leaves_the_logic_figures_out(bench, capsys):
    eye, _ = bench({case: False for case in model_bench.CASES}, dict(HELD))
    printed = capsys.readouterr().out
    assert "failed: train" in printed and "link_ready = 0" in printed
    assert f"eye_height_mv = {eye['eye_height_mv']:.4g}" in printed
    assert "reset_to_ready_us =" not in printed and "no reset_to_ready_us" in printed


def test_passed_cases_without_their_figures_fail_the_bench(bench):
    with pytest.raises(model_bench.ModelBenchError, match="passed but gave no reset_to_ready_us"):
        bench({case: True for case in model_bench.CASES}, dict(HELD, link_ready=1))


def test_no_held_taps_fails_the_bench(bench):
    with pytest.raises(model_bench.ModelBenchError, match="gave no pre, post"):
        bench({case: False for case in model_bench.CASES}, {"pu_code": 7, "pd_code": 7})


def test_a_passed_run_prints_every_logic_figure(bench, capsys):
    bench({case: True for case in model_bench.CASES}, dict(HELD, link_ready=1, **LOGIC))
    printed = capsys.readouterr().out
    assert "link_ready = 1" in printed and "reset_to_ready_us = 42" in printed and "failed:" not in printed


def test_a_failed_case_with_full_figures_is_counted_and_its_figures_printed(bench, capsys):
    results = {case: True for case in model_bench.CASES}
    results["ramp"] = False
    bench(results, dict(HELD, link_ready=1, **LOGIC))
    printed = capsys.readouterr().out.splitlines()
    assert "failures = 1" in printed and "failed: ramp" in printed
    assert "ramp_span_c = 100" in printed and "supply_step_pct = 5" in printed


def test_a_figure_just_past_its_limit_prints_past_it(bench, capsys):
    logic = dict(LOGIC, ramp_us=200.04, ramp_span_c=99.996, supply_step_pct=4.9995)
    bench({case: True for case in model_bench.CASES}, dict(HELD, link_ready=1, **logic))
    printed = capsys.readouterr().out.splitlines()
    assert {"ramp_us = 200.04", "ramp_span_c = 99.996", "supply_step_pct = 4.9995"} <= set(printed)


def test_every_case_passed_counts_no_failure(bench, capsys):
    bench({case: True for case in model_bench.CASES}, dict(HELD, link_ready=1, **LOGIC))
    assert "failures = 0" in capsys.readouterr().out.splitlines()


def test_a_case_with_no_result_fails_the_bench(bench, capsys):
    results = {case: True for case in model_bench.CASES if case != "supply_step"}
    with pytest.raises(model_bench.ModelBenchError, match="no result for supply_step"):
        bench(results, dict(HELD, link_ready=1, **LOGIC))
    assert "failures =" not in capsys.readouterr().out


def test_a_crashed_simulation_fails_the_bench_with_no_count(monkeypatch, tmp_path, capsys):
    def crash(path, folder, cases):
        raise RunnerError("the simulation stopped")

    monkeypatch.setattr(spice, "cell_netlist", lambda: "* cells\n")
    monkeypatch.setattr(train, "build_model", lambda header, netlist, folder, entry: CASE)
    monkeypatch.setattr(model_bench.runner, "simulate", crash)
    assert model_bench.main(["--corner", "tt", "--out", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "failures =" not in captured.out and "the simulation stopped" in captured.err
