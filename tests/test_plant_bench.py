import re
import threading

import numpy as np
import pytest

from benches import plant as bench
from model.plant import CODES, REPLICA_LEGS

VDDS = [0.665, 0.7, 0.735]


def leg_ohm(side, temp_index, vdd, code):
    return (1000.0 if side == "pu" else 800.0) / (code + 1) * (1 + 0.3 * temp_index) * (1 + (0.7 - vdd))


def leg_table(temp_index, vdds, supply_error=0.0):
    """Rows that ngspice writes for one temperature: share, supply, output, then the pull-up and pull-down currents."""
    rows = []
    for vdd in vdds:
        for step in range(bench.DROP_STEPS + 1):
            share = step / bench.DROP_STEPS
            output = share * vdd
            up = [(vdd - output) / (leg_ohm("pu", temp_index, vdd, code) * REPLICA_LEGS) for code in range(CODES)]
            down = [output / (leg_ohm("pd", temp_index, vdd, code) * REPLICA_LEGS) for code in range(CODES)]
            rows.append([share, vdd + supply_error, output] + up + down)
    names = ["v-sweep", "v(vdd_drv)", "v(sweep)"] + [f"i(vmu{code})" for code in range(CODES)] + [f"i(vmd{code})" for code in range(CODES)]
    return " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows) + "\n"


def fake_legs_run(vdds, supply_error=0.0, drop_row=False):
    decks = []

    def run(text, folder, name):
        decks.append(text)
        for temp_index in range(len(bench.TEMPS)):
            table = leg_table(temp_index, vdds, supply_error)
            if drop_row:
                table = table[:table.rindex("\n", 0, len(table) - 1) + 1]
            (folder / f"legs_{temp_index}.txt").write_text(table)
        return ""
    run.decks = decks
    return run


def test_supplies_are_one_outer_sweep_past_the_last_supply():
    assert bench.supply_sweep(VDDS) == " vdrv 0.665 0.7525 0.035"
    assert bench.supply_sweep([0.63175, 0.665, 0.69825]) == " vdrv 0.63175 0.714875 0.03325"
    assert bench.supply_sweep([0.7]) == ""
    for uneven in ([0.665, 0.69, 0.735], [0.735, 0.7, 0.665], [0.7, 0.7]):
        with pytest.raises(bench.PlantBenchError, match="evenly spaced"):
            bench.supply_sweep(uneven)


def test_legs_take_every_supply_and_drop_from_one_sweep_a_temperature(monkeypatch, tmp_path):
    run = fake_legs_run(VDDS)
    monkeypatch.setattr(bench, "run", run)
    found = bench.legs("", "", tmp_path, VDDS)
    for side in ("pu", "pd"):
        assert found[side].shape == (len(bench.TEMPS), len(VDDS), CODES, bench.DROP_STEPS)
        for temp_index in range(len(bench.TEMPS)):
            for vdd_index, vdd in enumerate(VDDS):
                expected = [leg_ohm(side, temp_index, vdd, code) for code in range(CODES)]
                assert np.allclose(found[side][temp_index, vdd_index], np.array(expected)[:, None], rtol=1e-9)
    (text,) = run.decks
    assert len(re.findall(r"(?m)^dc vshare 0 1 0\.03125 vdrv 0\.665 \S+ 0\.035", text)) == len(bench.TEMPS)
    assert "vcal vdd_cal vdd_drv 0" in text and "bsweep sweep 0 v = v(share) * v(vdd_drv)" in text


def test_legs_of_one_supply_take_no_outer_sweep(monkeypatch, tmp_path):
    run = fake_legs_run([0.7])
    monkeypatch.setattr(bench, "run", run)
    found = bench.legs("", "", tmp_path, [0.7])
    assert found["pu"].shape == (len(bench.TEMPS), 1, CODES, bench.DROP_STEPS)
    assert re.search(r"(?m)^dc vshare 0 1 0\.03125$", run.decks[0])


@pytest.mark.parametrize("supply_error, drop_row, message", [(2e-6, False, "ran at"), (0.0, True, "points")])
def test_legs_refuse_a_sweep_at_another_supply_or_a_short_one(monkeypatch, tmp_path, supply_error, drop_row, message):
    monkeypatch.setattr(bench, "run", fake_legs_run(VDDS, supply_error, drop_row))
    with pytest.raises(bench.PlantBenchError, match=message):
        bench.legs("", "", tmp_path, VDDS)


def test_characterisation_runs_its_decks_one_after_another(monkeypatch, tmp_path):
    order, running = [], []

    def deck(name, result):
        def run(*args, **kwargs):
            assert threading.current_thread() is threading.main_thread() and not running
            running.append(name)
            order.append(name)
            running.pop()
            return result
        return run

    shape = (len(bench.TEMPS), len(VDDS))
    tables = np.full(shape + (CODES, bench.DROP_STEPS), 200.0)
    trimref = np.tile(0.35 + (np.arange(64) - 32) * 2.5e-3, shape + (1,))
    monkeypatch.setattr(bench, "legs", deck("legs", {"pu": tables, "pd": tables}))
    monkeypatch.setattr(bench, "ladder", deck("ladder", {"ref_v": np.full(shape, 0.35), "trimref_v": trimref}))
    monkeypatch.setattr(bench, "threshold", deck("threshold", [0.0, 0.0]))
    monkeypatch.setattr(bench, "train", deck("train_trim", [0.0, 0.0]))
    monkeypatch.setattr(bench, "train_thresholds", deck("train_loop", [(6e-4, 6e-4), (7e-4, 7e-4)]))
    cells = "".join(f".subckt {name} a b\nR1 a b 1k\n.ends {name}\n" for name in bench.CELLS)
    data = bench.characterise(".temp 25\n.param vdd=0.7\n", cells, tmp_path, 0.7)
    assert order == ["legs", "ladder", "threshold", "train_trim", "train_loop"]
    assert data["vdds"] == VDDS and data["loop_after_zero_v"] == [6e-4, 7e-4]
    assert threading.active_count() == 1
