import json
from pathlib import Path

import pytest

from benches import plant, pulses, train
from model.plant import PlantError

CASE = Path(__file__).parent / "cases" / "plant_tt.json"
ENTRY = {"name": "tt", "process": "tt", "vdd": 0.7, "temp": 25, "params": {"wireload": 1}}


@pytest.fixture
def characterised(monkeypatch):
    """Fake plant and pulse characterisations that log where and at which codes they ran."""
    made = []

    def fake_plant(header, netlist, folder, vdd):
        made.append(("plant", Path(folder), vdd))
        return json.loads(CASE.read_text())["plant"]

    def fake_pulses(header, netlist, folder, pu_code, pd_code):
        made.append(("pulses", Path(folder), (pu_code, pd_code)))
        return {"pu_code": pu_code, "pd_code": pd_code, "folder": str(folder)}

    monkeypatch.setattr(plant, "characterise", fake_plant)
    monkeypatch.setattr(pulses, "characterise", fake_pulses)
    return made


def test_build_model_characterises_in_its_own_folder_every_time(characterised, tmp_path):
    first = train.build_model(".temp 25\n", "* cells\n", tmp_path / "a", ENTRY)
    second = train.build_model(".temp 25\n", "* cells\n", tmp_path / "b", ENTRY)
    assert first == tmp_path / "a" / "model.json"
    assert second == tmp_path / "b" / "model.json"
    assert [(kind, folder) for kind, folder, _ in characterised] == [
        ("plant", tmp_path / "a" / "plant"), ("pulses", tmp_path / "a" / "pulses"),
        ("plant", tmp_path / "b" / "plant"), ("pulses", tmp_path / "b" / "pulses")]
    assert json.loads(second.read_text())["pulses"]["folder"] == str(tmp_path / "b" / "pulses")
    assert sorted(path.name for path in tmp_path.iterdir()) == ["a", "b"]


def test_model_file_holds_the_corner_the_plant_and_the_pulses(characterised, tmp_path):
    path = train.build_model(".temp 25\n", "* cells\n", tmp_path, ENTRY)
    data = json.loads(path.read_text())
    assert data["corner"] == {"name": "tt", "process": "tt", "vdd": 0.7, "temp": 25.0, "params": {"wireload": 1}}
    assert data["plant"] == json.loads(CASE.read_text())["plant"]
    assert characterised[0][2] == pytest.approx(0.7)


def test_pulses_are_taken_at_the_codes_that_the_plant_settles_to(characterised, tmp_path):
    train.build_model(".temp 25\n", "* cells\n", tmp_path, ENTRY)
    model = train.Plant.from_dict(json.loads(CASE.read_text())["plant"])
    _, pu_pair, pd_pair = train.settled_codes(model, 25, 0.7)
    assert characterised[1][2] == (pu_pair[0], pd_pair[0])
    # the typical plant of the repository settles on 7 and 6, the lower codes of its dither pairs
    assert (pu_pair, pd_pair) == ((7, 8), (6, 7))


def test_a_failed_characterisation_leaves_no_model_file(monkeypatch, tmp_path):
    (tmp_path / "model.json").write_text(json.dumps({"corner": "from an earlier run"}))

    def failing(header, netlist, folder, vdd):
        raise train.spice.SpiceError("no operating point")

    monkeypatch.setattr(plant, "characterise", failing)
    with pytest.raises(train.spice.SpiceError):
        train.build_model(".temp 25\n", "* cells\n", tmp_path, ENTRY)
    assert not (tmp_path / "model.json").exists()


def test_a_garbled_plant_fails_before_the_pulses(monkeypatch, tmp_path):
    monkeypatch.setattr(plant, "characterise", lambda header, netlist, folder, vdd: {"offset_v": "none"})
    monkeypatch.setattr(pulses, "characterise", lambda *args: pytest.fail("pulses taken from a garbled plant"))
    with pytest.raises(PlantError, match="nominal_vdd"):
        train.build_model(".temp 25\n", "* cells\n", tmp_path, ENTRY)
    assert not (tmp_path / "model.json").exists()

