import numpy as np
import pytest

from benches import calibrate, plant, replica, spice

VDD = 0.7
DROPS = np.arange(1, 33) * VDD / 32
STEP = 1.5e-4


def linear(first, step=STEP):
    return np.array([first + code * step for code in range(16)])


def ohmic(conductances):
    # four-leg replica table, the same resistance at every drop
    return np.array([[1 / value] * DROPS.size for value in conductances])


def test_code_between_whole_codes():
    conductances = linear(1e-3)
    assert replica.unquantised(conductances, 1e-3 + 6.25 * STEP) == pytest.approx(6.25, abs=1e-9)
    assert replica.unquantised(conductances, 1e-3 + 11 * STEP) == pytest.approx(11.0, abs=1e-9)


def test_code_extrapolated_past_either_rail():
    conductances = linear(1e-3)
    assert replica.unquantised(conductances, 1e-3 - 1.5 * STEP) == pytest.approx(-1.5, abs=1e-9)
    assert replica.unquantised(conductances, 1e-3 + 16.5 * STEP) == pytest.approx(16.5, abs=1e-9)


@pytest.mark.parametrize("table", [linear(1e-3)[:15], linear(1e-3)[::-1], np.full(16, np.nan)])
def test_code_refuses_a_short_reversed_or_garbled_table(table):
    with pytest.raises(replica.ReplicaError):
        replica.unquantised(table, 1.5e-3)


def test_code_refuses_a_target_that_is_no_conductance():
    with pytest.raises(replica.ReplicaError):
        replica.unquantised(linear(1e-3), float("nan"))


def test_pull_up_meets_200_ohm_at_half_supply():
    up = ohmic(linear(1 / 200 - 6.5 * STEP))
    assert replica.pull_up_code(up, DROPS, VDD, VDD / 2) == pytest.approx(6.5, abs=1e-6)


def test_pull_down_follows_the_pull_up_code_it_is_compared_with():
    up = ohmic(linear(1 / 200 - 6.5 * STEP))
    down = ohmic(linear(1 / 200 - 4.0 * STEP))
    # the pull-up at code 6 is half a step weak, so the pull-down matches it half a step low
    assert replica.pull_down_code(up, down, DROPS, VDD, VDD / 2, 6) == pytest.approx(3.5, abs=1e-6)
    assert replica.pull_down_code(up, down, DROPS, VDD, VDD / 2, 7) == pytest.approx(4.5, abs=1e-6)


def test_currents_refuse_a_drop_outside_the_sweep():
    with pytest.raises(replica.ReplicaError):
        replica.currents(ohmic(linear(1e-3)), DROPS, VDD * 1.01)
    with pytest.raises(replica.ReplicaError):
        replica.currents(ohmic(linear(1e-3))[:, :5], DROPS, VDD / 2)


def ladder(ref, offset, lsb=2.5e-3):
    return {"ref": ref, "offset": offset, "trimref": ref + (np.arange(64) - 32) * lsb}


def test_trim_stops_below_the_flip():
    end = ladder(0.35, 0.4e-3)
    # the comparator flips with trimref at ref - offset, between codes 31 and 32
    assert replica.trim_code(end["ref"], end["trimref"], end["offset"]) == 31
    assert replica.trim_code(end["ref"], end["trimref"], -3.1e-3) == 33


def test_trim_that_cannot_flip_fails():
    end = ladder(0.35, 0.2)
    with pytest.raises(calibrate.CalibrationError):
        replica.trim_code(end["ref"], end["trimref"], end["offset"])


def test_residue_lies_below_half_supply_by_up_to_one_step():
    end = ladder(0.35, 0.4e-3)
    trim = replica.trim_code(end["ref"], end["trimref"], end["offset"])
    low, high, actual = replica.threshold_band(end, end, trim)
    assert high == pytest.approx(0.35, abs=1e-12)
    assert low == pytest.approx(0.35 - 2.5e-3, abs=1e-12)
    assert actual == pytest.approx(0.35 - 2.1e-3, abs=1e-12)


def test_residue_band_carries_the_drift_to_the_other_temperature():
    trimmed = ladder(0.35, 0.4e-3)
    measured = ladder(0.35, 1.4e-3)
    trim = replica.trim_code(trimmed["ref"], trimmed["trimref"], trimmed["offset"])
    low, high, _ = replica.threshold_band(trimmed, measured, trim)
    assert (low, high) == pytest.approx((0.35 - 1.5e-3, 0.35 + 1e-3), abs=1e-12)


def test_residue_moves_the_pull_up_code_down():
    up = ohmic(linear(1 / 200 - 6.5 * STEP))
    end = ladder(VDD / 2, 0.4e-3)
    low, high, _ = replica.threshold_band(end, end, replica.trim_code(end["ref"], end["trimref"], end["offset"]))
    # a full step of 2.5 mV below half supply asks for a replica 1.4% weaker
    assert replica.pull_up_code(up, DROPS, VDD, low) == pytest.approx(6.027, abs=1e-3)
    assert replica.pull_up_code(up, DROPS, VDD, high) == pytest.approx(6.5, abs=1e-6)


def test_band_takes_the_pull_down_where_the_pull_up_crosses_a_code():
    up = ohmic(linear(1 / 200 - 7.2 * STEP))
    down = ohmic(linear(1 / 200 - 4.0 * STEP))
    low, high = VDD / 2 - 2.5e-3, VDD / 2
    pu_codes, pd_codes = replica.band_codes(up, down, DROPS, VDD, low, high)
    assert min(pu_codes) < 7 < max(pu_codes)

    # just below the crossing the pull-down follows code 6, almost a whole step weak
    level = replica.crossing(up, DROPS, VDD, low, high, 7)
    worst = replica.pull_down_code(up, down, DROPS, VDD, level, 6)
    ends = [replica.pull_down_code(up, down, DROPS, VDD, end, code)
            for end in (low, high) for code in replica.dither_pair(replica.pull_up_code(up, DROPS, VDD, end))]
    assert worst < min(ends) - 0.1
    assert min(pd_codes) == pytest.approx(worst, abs=1e-6)


def test_dither_pair_stays_inside_the_rails():
    assert replica.dither_pair(6.4) == (6, 7)
    assert replica.dither_pair(-0.3) == (0, 1)
    assert replica.dither_pair(15.2) == (14, 15)


def test_rail_margin_takes_the_nearer_rail_in_either_order():
    assert replica.rail_margin([2.25, 12.0]) == pytest.approx(2.25)
    assert replica.rail_margin([12.0, 2.25]) == pytest.approx(2.25)
    assert replica.rail_margin([3.0, 13.6]) == pytest.approx(1.4)
    assert replica.rail_margin([13.6, 3.0]) == pytest.approx(1.4)
    assert replica.rail_margin([7.0, 15.5]) == pytest.approx(-0.5)
    with pytest.raises(replica.ReplicaError):
        replica.rail_margin([])


def test_worst_difference_in_either_order():
    pairs = [(202.0, 200.0), (796.0, 800.0), (50.0, 50.0)]
    assert replica.worst_difference(pairs) == pytest.approx(1.0)
    assert replica.worst_difference(pairs[::-1]) == pytest.approx(1.0)
    assert replica.worst_difference([(99.0, 100.0), (103.0, 100.0)]) == pytest.approx(3.0)
    assert replica.worst_difference([(103.0, 100.0), (99.0, 100.0)]) == pytest.approx(3.0)


@pytest.mark.parametrize("pairs", [[], [(0.0, 50.0)], [(50.0, -1.0)], [(float("nan"), 50.0)]])
def test_worst_difference_refuses_missing_or_garbled_pairs(pairs):
    with pytest.raises(replica.ReplicaError):
        replica.worst_difference(pairs)


def fake_run(log):
    def run(text, folder, name="run", timeout=3600):
        return log
    return run


COMBOS = {0: [(7, 7)], 1: [(7, 7)]}


def replica_log(sink=1.75e-3, drop=None):
    lines = []
    for temp_index in range(2):
        for name, value in (("rext", 0.35), ("pdmid", 0.35), ("sink", sink)):
            if name != drop:
                lines.append(f"{name}_{temp_index}_7_7 = {value}")
    return "\n".join(lines) + "\n"


def test_replica_legs_from_the_block(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", fake_run(replica_log(sink=0.35 / 250)))
    found = replica.replica_runs("", "", tmp_path, VDD, COMBOS)
    pull_up, pull_down = found[1][7, 7]
    assert pull_up == pytest.approx(800.0)
    assert pull_down == pytest.approx(1000.0)


@pytest.mark.parametrize("log", [replica_log(drop="sink"), replica_log(drop="rext"), replica_log(sink=0.0),
                                 replica_log().replace("0.35", "garbled")])
def test_replica_refuses_a_missing_or_garbled_figure(monkeypatch, tmp_path, log):
    monkeypatch.setattr(spice, "run", fake_run(log))
    with pytest.raises((replica.ReplicaError, plant.PlantBenchError)):
        replica.replica_runs("", "", tmp_path, VDD, COMBOS)


def driver_log(txp=0.525, txn=0.175, early_txp=None, drop=None):
    lines = []
    for temp_index in range(2):
        for name, value in (("txp_end", txp), ("txn_end", txn), ("txp_early", early_txp or txp), ("txn_early", txn)):
            if name != drop:
                lines.append(f"{name}_{temp_index}_0 = {value}")
    return "\n".join(lines) + "\n"


def test_driver_legs_from_the_settled_pads(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", fake_run(driver_log(txp=0.52, txn=0.17)))
    found = replica.driver_runs("", "", tmp_path, VDD, COMBOS)
    pull_up, pull_down = found[0][7, 7]
    # 3.5 mA through the load, sixteen legs a side
    assert pull_up == pytest.approx(0.18 / 3.5e-3 * 16)
    assert pull_down == pytest.approx(0.17 / 3.5e-3 * 16)


@pytest.mark.parametrize("log", [driver_log(drop="txn_end"), driver_log(early_txp=0.50),
                                 driver_log(txp=0.1, txn=0.2), driver_log().replace("0.525", "x")])
def test_driver_refuses_a_missing_unsettled_or_garbled_figure(monkeypatch, tmp_path, log):
    monkeypatch.setattr(spice, "run", fake_run(log))
    with pytest.raises((replica.ReplicaError, plant.PlantBenchError)):
        replica.driver_runs("", "", tmp_path, VDD, COMBOS)


def test_a_failed_simulation_exits_non_zero(monkeypatch, tmp_path, capsys):
    def fail(text, folder, name="run", timeout=3600):
        raise spice.SpiceError(f"ngspice failed on {name}")
    monkeypatch.setattr(spice, "run", fail)
    assert replica.main(["--corner", "tt", "--out", str(tmp_path)]) == 1
    assert "replica failed" in capsys.readouterr().err
