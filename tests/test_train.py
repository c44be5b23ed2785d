import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from benches import plant, pulses, train
from model.plant import PlantError

CASE = Path(__file__).parent / "cases" / "plant_tt.json"
CELLS = "".join(f".subckt {name} a b\nR1 a b 1k\n.ends {name}\n" for name in plant.CELLS)
TAPSEL = ".subckt tapsel a b\nR1 a b 1k\n.ends tapsel\n"
ENTRY = {"name": "tt", "process": "tt", "vdd": 0.7, "temp": 25, "params": {"wireload": 1}}


@pytest.fixture
def characterised(monkeypatch):
    """Fake plant and pulse characterisations that log where and at which codes they ran."""
    made = []

    def fake_plant(header, netlist, folder, vdd):
        made.append(("plant", Path(folder), (vdd, netlist)))
        return json.loads(CASE.read_text())["plant"]

    def fake_pulses(header, netlist, folder, pu_code, pd_code):
        made.append(("pulses", Path(folder), (pu_code, pd_code, netlist)))
        return {"pu_code": pu_code, "pd_code": pd_code, "folder": str(folder)}

    monkeypatch.setattr(plant, "characterise", fake_plant)
    monkeypatch.setattr(pulses, "characterise", fake_pulses)
    return made


def test_build_model_characterises_in_its_own_folder_every_time(characterised, tmp_path):
    first = train.build_model(".temp 25\n", CELLS + TAPSEL, tmp_path / "a", ENTRY)
    second = train.build_model(".temp 25\n", CELLS + TAPSEL, tmp_path / "b", ENTRY)
    assert first == tmp_path / "a" / "model.json"
    assert second == tmp_path / "b" / "model.json"
    assert [(kind, folder) for kind, folder, _ in characterised] == [
        ("plant", tmp_path / "a" / "plant"), ("pulses", tmp_path / "a" / "pulses"),
        ("plant", tmp_path / "b" / "plant"), ("pulses", tmp_path / "b" / "pulses")]
    assert json.loads(second.read_text())["pulses"]["folder"] == str(tmp_path / "b" / "pulses")
    assert sorted(path.name for path in tmp_path.iterdir()) == ["a", "b"]


def test_model_file_holds_the_corner_the_plant_and_the_pulses(characterised, tmp_path):
    path = train.build_model(".temp 25\n", CELLS + TAPSEL, tmp_path, ENTRY)
    data = json.loads(path.read_text())
    assert data["corner"] == {"name": "tt", "process": "tt", "vdd": 0.7, "temp": 25.0, "params": {"wireload": 1}}
    assert data["plant"] == json.loads(CASE.read_text())["plant"]
    assert characterised[0][2][0] == pytest.approx(0.7)


def test_the_plant_gets_only_its_own_cells_and_the_pulses_every_cell(characterised, tmp_path):
    train.build_model(".temp 25\n", CELLS + TAPSEL, tmp_path, ENTRY)
    plant_cells, pulse_cells = characterised[0][2][1], characterised[1][2][2]
    assert "tapsel" not in plant_cells and all(f".subckt {name} " in plant_cells for name in plant.CELLS)
    assert ".subckt tapsel " in pulse_cells
    with pytest.raises(train.spice.SpiceError, match="no subcircuit pad"):
        train.build_model(".temp 25\n", CELLS.replace("pad", "pads") + TAPSEL, tmp_path / "short", ENTRY)


def test_pulses_are_taken_at_the_codes_that_the_plant_settles_to(characterised, tmp_path):
    train.build_model(".temp 25\n", CELLS + TAPSEL, tmp_path, ENTRY)
    model = train.Plant.from_dict(json.loads(CASE.read_text())["plant"])
    _, pu_pair, pd_pair = train.settled_codes(model, 25, 0.7)
    assert characterised[1][2][:2] == (pu_pair[0], pd_pair[0])
    # the typical plant of the repository settles on 7 and 6, the lower codes of its dither pairs
    assert (pu_pair, pd_pair) == ((7, 8), (6, 7))


def test_a_failed_characterisation_leaves_no_model_file(monkeypatch, tmp_path):
    (tmp_path / "model.json").write_text(json.dumps({"corner": "from an earlier run"}))

    def failing(header, netlist, folder, vdd):
        raise train.spice.SpiceError("no operating point")

    monkeypatch.setattr(plant, "characterise", failing)
    with pytest.raises(train.spice.SpiceError):
        train.build_model(".temp 25\n", CELLS + TAPSEL, tmp_path, ENTRY)
    assert not (tmp_path / "model.json").exists()


def test_a_garbled_plant_fails_before_the_pulses(monkeypatch, tmp_path):
    monkeypatch.setattr(plant, "characterise", lambda header, netlist, folder, vdd: {"offset_v": "none"})
    monkeypatch.setattr(pulses, "characterise", lambda *args: pytest.fail("pulses taken from a garbled plant"))
    with pytest.raises(PlantError, match="nominal_vdd"):
        train.build_model(".temp 25\n", CELLS + TAPSEL, tmp_path, ENTRY)
    assert not (tmp_path / "model.json").exists()


SOURCES = ("cells", "blocks", "benches", "model", "tb", "signoff", "requirements.txt")
# a tt characterisation cut to one deck, the ladder on the transistors, with the legs, the threshold, the trains
# and the pulses from the stored tt plant on stdin. The audit hook logs every file that the process opens, lists
# or changes and every program that it starts.
SHORT_MODEL = r"""
import json
import os
import sys

WRITES = os.O_WRONLY | os.O_RDWR | os.O_APPEND | os.O_CREAT | os.O_TRUNC
CHANGES = ("os.mkdir", "os.remove", "os.rmdir", "os.truncate", "os.chmod", "os.chown", "os.utime", "shutil.rmtree")
COPIES = ("os.link", "os.symlink", "shutil.copyfile", "shutil.copymode", "shutil.copystat", "shutil.move")
events = []


def note(kind, path):
    if path is not None and not isinstance(path, int):
        events.append((kind, os.path.abspath(os.fsdecode(path))))


def audit(event, args):
    if event == "open":
        path, mode, flags = args
        write = any(letter in mode for letter in "wax+") if isinstance(mode, str) else bool(flags & WRITES)
        note("write" if write else "read", path)
    elif event in ("os.listdir", "os.scandir"):
        note("read", args[0])
    elif event in CHANGES:
        note("write", args[0])
    elif event == "os.rename":
        note("write", args[0])
        note("write", args[1])
    elif event in COPIES:
        note("write", args[1])
    elif event == "subprocess.Popen":
        note("run", args[2] or os.getcwd())


sys.addaudithook(audit)

from pathlib import Path

import numpy as np

from benches import plant, pulses, spice, train

stored = json.loads(sys.stdin.read())
plant.legs = lambda header, netlist, folder, vdds: {side: np.array(stored[f"replica_{side}_ohm"]) for side in ("pu", "pd")}
plant.threshold = lambda header, netlist, folder, vdd, trimref: stored["offset_v"]
plant.train = lambda *args, **kwargs: stored["memory_trim_v"]
plant.train_thresholds = lambda *args, **kwargs: list(zip(stored["loop_after_one_v"], stored["loop_after_zero_v"]))
pulses.characterise = lambda header, netlist, folder, pu_code, pd_code: {"pu_code": pu_code, "pd_code": pd_code, "slots": []}

entry = spice.corner("tt")
model = train.build_model(spice.header(entry), spice.cell_netlist(), Path(sys.argv[1]), entry)
report = {"root": str(spice.ROOT), "model": str(model), "library": sys.path + [sys.prefix, sys.base_prefix, sys.exec_prefix],
          "events": events}
print(json.dumps(report))
"""


def listing(root, skip):
    """{path: (kind, size, mtime)} of every folder and file below root, root itself included, except skip."""
    found = {}
    for path in [root, *root.rglob("*")]:
        if path == skip or skip in path.parents:
            continue
        status = path.lstat()
        found[str(path.relative_to(root))] = (path.is_dir(), status.st_size, status.st_mtime_ns)
    return found


def inside(path, folder):
    return Path(os.path.realpath(path)).is_relative_to(os.path.realpath(folder))


def deck_paths(run):
    """(file, path) of every file that a deck or ngspice init in the run folder includes, loads or writes."""
    found = []
    for deck in [*run.rglob("*.sp"), *run.rglob(".spiceinit")]:
        for match in re.finditer(r"(?im)^\s*(\.include|\.lib|osdi|wrdata|write)\s+(\S+)", deck.read_text()):
            name = match[2].strip("\"'")
            found.append((deck, name if Path(name).is_absolute() else str(deck.parent / name)))
    return found


def test_characterisation_writes_nothing_outside_its_run_folder(tmp_path):
    """Runs train.build_model at tt with the ladder deck on the transistors in ngspice, a few CPU seconds.

    It runs in a copy of the project's sources whose build is a plain file, so that any write under build/ fails
    even for root, with its run folder outside the copy and HOME and TMPDIR on empty folders beside it. Every
    write that the process opens, and every program that it starts, must lie in the run folder, and so must
    every file that a deck writes. Every read must lie in the sources, the kit, the run folder or Python's own
    installation, never in the copy's build, the checkout the copy came from (its build/ and tests/cases/),
    HOME or TMPDIR. The paths, sizes and mtimes of the copy, HOME, TMPDIR and the temporary folder must not
    change, which also covers what ngspice writes."""
    root = Path(__file__).resolve().parent.parent
    copy = tmp_path / "project"
    copy.mkdir()
    for name in SOURCES:
        if (root / name).is_dir():
            shutil.copytree(root / name, copy / name, ignore=shutil.ignore_patterns("__pycache__", "*.pyc"))
        else:
            shutil.copy2(root / name, copy / name)
    (copy / "build").write_text("")
    run, home, temporary = tmp_path / "run", tmp_path / "home", tmp_path / "tmp"
    for folder in (run, home, temporary):
        folder.mkdir()
    stored = json.loads(CASE.read_text())["plant"]

    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_") and key != "MPLCONFIGDIR"}
    env.update(HOME=str(home), TMPDIR=str(temporary), PYTHONDONTWRITEBYTECODE="1",
               PYTHONPATH=os.pathsep.join(filter(None, (str(copy), env.get("PYTHONPATH")))))
    before = listing(tmp_path, run)
    done = subprocess.run([sys.executable, "-B", "-c", SHORT_MODEL, str(run)], cwd=copy, env=env,
                          input=json.dumps(stored), capture_output=True, text=True)
    after = listing(tmp_path, run)

    assert done.returncode == 0, done.stderr[-2000:]
    report = json.loads(done.stdout.splitlines()[-1])
    assert (report["root"], report["model"]) == (str(copy), str(run / "model.json"))
    data = json.loads((run / "model.json").read_text())
    assert data["corner"]["name"] == "tt" and data["plant"]["replica_pu_ohm"] == stored["replica_pu_ohm"]
    assert (run / "plant" / "ladder32.log").is_file() and len(data["plant"]["trimref_v"][0][1]) == 64

    events = report["events"]
    kit = os.environ.get("PDK_ROOT", "/opt/pdk")
    writes = sorted({path for kind, path in events if kind != "read" and not inside(path, run)})
    assert not writes, f"written or run outside the run folder: {writes}"
    assert not [(str(deck), path) for deck, path in deck_paths(run)
                if not any(inside(path, folder) for folder in (run, kit, *(copy / name for name in SOURCES)))]
    assert any(inside(path, kit) for _, path in deck_paths(run))

    known = [run, kit, *(copy / name for name in SOURCES)]
    foreign = [copy, root, home, temporary]
    library = [path for path in report["library"] if path and Path(path).is_absolute() and not inside(path, copy)]
    # the import system lists the copy's top folder, which is on the path
    outside = sorted({path for kind, path in events if kind == "read" and os.path.realpath(path) != os.path.realpath(copy)
                      and not any(inside(path, folder) for folder in known)})
    print("read outside the sources, the kit and the run folder:", *outside, sep="\n  ")
    wrong = [path for path in outside if any(inside(path, folder) for folder in foreign)
             or not any(inside(path, folder) for folder in library)]
    assert not wrong, f"read outside the sources, the kit, the run folder and Python: {wrong}"

    changed = sorted(name for name in before.keys() | after.keys() if before.get(name) != after.get(name))
    assert not changed, f"written outside the run folder: {changed}"


def test_listing_sees_a_new_file_a_new_size_and_a_new_mtime_and_skips_the_run_folder(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "inv.sp").write_text("* inv\n")
    run = tmp_path / "run"
    run.mkdir()
    before = listing(tmp_path, run)
    assert set(before) == {".", "cells", "cells/inv.sp"}
    (run / "model.json").write_text("{}")
    assert listing(tmp_path, run) == before
    (tmp_path / "cells" / "inv.sp").write_text("* inverter\n")
    assert listing(tmp_path, run)["cells/inv.sp"][1] != before["cells/inv.sp"][1]
    os.utime(tmp_path / "cells", ns=(1, 1))
    assert listing(tmp_path, run)["cells"] != before["cells"]
    (tmp_path / "extra").write_text("")
    assert "extra" in listing(tmp_path, run)
