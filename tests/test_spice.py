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
