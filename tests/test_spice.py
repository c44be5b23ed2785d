import subprocess
import sys

import pytest

from benches import spice


@pytest.mark.parametrize("line", [
    "Error: no such vector v(out)",
    "doAnalyses: TRAN:  Timestep too small; time = 8e-11, timestep = 1.25e-17: trouble with node \"rext\"",
    " meas tran q find v(cmp_out) at=0.45n failed!",
    "No. of Data Rows : 0",
])
def test_failed_runs_are_seen(line):
    assert spice.ERROR.search(f"Circuit: deck\n{line}\nq = 0.7\n")


@pytest.mark.parametrize("line", ["No. of Data Rows : 67", "q = 0.734", "meas_count = 3"])
def test_clean_lines_pass(line):
    assert not spice.ERROR.search(f"Circuit: deck\n{line}\n")


def test_measures_read_names_and_numbers():
    found = spice.measures("eye_height_mv = 47.02\nq                   =  -1.5e-03\ntext = none\n")
    assert found == {"eye_height_mv": 47.02, "q": -1.5e-3}


def test_run_retried_takes_the_second_deck_after_a_failure(monkeypatch, tmp_path):
    calls = []

    def fake_run(text, folder, name):
        calls.append(name)
        if name == "first":
            raise spice.SpiceError("ngspice failed: Timestep too small")
        return f"log of {text}"

    monkeypatch.setattr(spice, "run", fake_run)
    assert spice.run_retried([("a", "first"), ("b", "second")], tmp_path) == "log of b"
    assert calls == ["first", "second"]


def test_run_retried_raises_the_last_error(monkeypatch, tmp_path):
    def fake_run(text, folder, name):
        raise spice.SpiceError(f"failed on {name}")

    monkeypatch.setattr(spice, "run", fake_run)
    with pytest.raises(spice.SpiceError, match="failed on second"):
        spice.run_retried([("a", "first"), ("b", "second")], tmp_path)
    with pytest.raises(spice.SpiceError, match="no deck"):
        spice.run_retried([], tmp_path)


NETLIST = """* cells
.subckt inv a y vdd vss
Np y a vdd vdd pmos_rvt l=21n nfin=2
.ends inv
.subckt buf a y vdd vss
xi1 a m vdd vss inv
Xi2 m y vdd vss inv params: w=1
.ends buf
.subckt inv a y vdd vss
Rfirst a y 1k
.ends inv
.subckt mux a b y vdd vss
Rmux a y 1k
.ends mux
"""


def test_cells_of_takes_the_roots_and_everything_below_them():
    cells = spice.cells_of(NETLIST, ["BUF"])
    assert set(spice.subcircuits(cells)) == {"buf", "inv"}
    assert "mux" not in cells
    # ngspice keeps the first of two definitions with one name
    assert "Np y a" in cells and "Rfirst" not in cells


def test_cells_of_fails_on_a_cell_that_is_not_defined():
    with pytest.raises(spice.SpiceError, match="no subcircuit nand"):
        spice.cells_of(NETLIST, ["nand"])
    with pytest.raises(spice.SpiceError, match="no subcircuit inv"):
        spice.cells_of(NETLIST.replace(".subckt inv", ".subckt nor"), ["buf"])


def test_cpu_seconds_count_a_finished_child():
    before = spice.cpu_seconds()
    subprocess.run([sys.executable, "-c", "import time\nend = time.process_time() + 0.4\nwhile time.process_time() < end: pass"], check=True)
    spent = spice.cpu_seconds() - before
    assert 0.35 < spent < 2.0


@pytest.mark.parametrize("status", [0, 1])
def test_with_cpu_prints_and_keeps_the_status(capsys, status):
    assert spice.with_cpu(status) == status
    found = spice.measures(capsys.readouterr().out)
    assert set(found) == {"bench_cpu_s"} and found["bench_cpu_s"] > 0
