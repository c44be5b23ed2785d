import json

import pytest

from tb import runner
from tb.runner import RunnerError

RESULTS = """<testsuites name="results">
  <testsuite name="all" package="all" tests="3" failures="1">
    <testcase name="bringup" classname="tb.test_thrisk" time="1.0"/>
    <testcase name="ramp" classname="tb.test_thrisk" time="1.0"><failure message="a code moved 2 steps"/></testcase>
    <testcase name="prbs7" classname="tb.test_thrisk" time="1.0"><error message="crash"/></testcase>
  </testsuite>
</testsuites>
"""


def test_read_results(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    assert runner.read_results(path) == {"bringup": True, "ramp": False, "prbs7": False}


def test_missing_or_garbled_results_raise(tmp_path):
    with pytest.raises(RunnerError):
        runner.read_results(tmp_path / "results.xml")
    path = tmp_path / "results.xml"
    path.write_text(RESULTS[:120])
    with pytest.raises(RunnerError):
        runner.read_results(path)
    path.write_text('<testsuites><testsuite><testcase classname="x"/></testsuite></testsuites>')
    with pytest.raises(RunnerError):
        runner.read_results(path)


def test_unknown_case_raises(tmp_path):
    with pytest.raises(RunnerError):
        runner.run_cases(tmp_path / "model.json", tmp_path, ["nocase"])
    with pytest.raises(RunnerError):
        runner.run_cases(tmp_path / "model.json", tmp_path, [])


def test_missing_or_garbled_model_raises(tmp_path):
    with pytest.raises(RunnerError):
        runner.run_cases(tmp_path / "model.json", tmp_path, ["bringup"])
    path = tmp_path / "model.json"
    path.write_text(json.dumps({"corner": {}, "plant": {"nominal_vdd": 0.7}, "pulses": {}}))
    with pytest.raises(RunnerError):
        runner.run_cases(path, tmp_path, ["bringup"])
    path.write_text("{")
    with pytest.raises(RunnerError):
        runner.run_cases(path, tmp_path, ["bringup"])


def test_logic_bench_fails_loudly_without_its_inputs(tmp_path, monkeypatch):
    from benches import logic

    assert logic.main(["--model", str(tmp_path / "model.json"), "--out", str(tmp_path / "run")]) == 1
    monkeypatch.setattr(logic, "ROOT", tmp_path)
    with pytest.raises(logic.LogicError):
        logic.reset_test(tmp_path / "reset")


def test_a_results_file_from_an_earlier_run_is_not_counted(tmp_path, monkeypatch):
    import cocotb_tools.runner

    class Silent:
        # builds and runs nothing, as a simulator that stops before cocotb writes its results
        def build(self, **options):
            pass

        def test(self, **options):
            raise SystemExit(1)

    monkeypatch.setattr(cocotb_tools.runner, "get_runner", lambda simulator: Silent())
    stale = tmp_path / "test" / "results.xml"
    stale.parent.mkdir(parents=True)
    stale.write_text(RESULTS)
    with pytest.raises(RunnerError, match="stopped"):
        runner.simulate(runner.ROOT / "tests" / "cases" / "model_tt.json", tmp_path, ["bringup"])
