import hashlib
import json

import pytest

from benches import cases


@pytest.mark.parametrize("case", [cases.MODEL_CASE, cases.PLANT_CASE], ids=lambda path: path.name)
def test_generated_cases_come_from_todays_cells_and_blocks(case):
    data = json.loads(case.read_text())
    assert data["generated_by"] == cases.COMMAND
    changed = cases.stale(case)
    assert not changed, (f"{case.name} was characterised from other versions of {', '.join(changed)}; "
                         f"regenerate it with `make cases` ({cases.COMMAND})")


def test_cases_name_the_files_of_their_decks():
    model = json.loads(cases.MODEL_CASE.read_text())["sources"]
    plant = json.loads(cases.PLANT_CASE.read_text())["sources"]
    for name in ("cells/sstslice.sp", "cells/predrv.sp", "cells/strongarm.sp", "cells/trimdac.sp",
                 "blocks/driver.sp", "blocks/ffemux.sp", "benches/globals.sp"):
        assert name in model
    for name in ("cells/strongarm.sp", "cells/refdiv.sp", "blocks/zcal.sp", "benches/globals.sp"):
        assert name in plant


def project(tmp_path, monkeypatch):
    for folder in ("cells", "blocks", "benches"):
        (tmp_path / folder).mkdir()
    (tmp_path / "cells" / "inv.sp").write_text(".subckt inv a y vdd vss\n.ends inv\n")
    (tmp_path / "cells" / "nand.sp").write_text(".subckt nand a b y vdd vss\n.ends nand\n")
    (tmp_path / "cells" / "unused.sp").write_text(".subckt unused a\n.ends unused\n")
    (tmp_path / "blocks" / "zcal.sp").write_text('.include "../cells/nand.sp"\n.subckt zcal a\n.ends zcal\n')
    (tmp_path / "benches" / "globals.sp").write_text(".param cwire=0.15f\n")
    monkeypatch.setattr(cases, "ROOT", tmp_path)
    return tmp_path


def test_sources_follow_pasted_subcircuits_and_includes(tmp_path, monkeypatch):
    root = project(tmp_path, monkeypatch)
    run = root / "build" / "run"
    run.mkdir(parents=True)
    (run / "ladder.sp").write_text(f'* ladder\n.include /pdk/7nm_TT.pm\n.include "{root}/benches/globals.sp"\n'
                                   ".SUBCKT INV a y vdd vss\n.ends inv\n.subckt channel a b\n.ends channel\n")
    (run / "deeper").mkdir()
    (run / "deeper" / "window.sp").write_text(f".include {root}/blocks/zcal.sp\n.include ../channel.sp\n")
    found = cases.sources(run)
    assert sorted(found) == ["benches/globals.sp", "blocks/zcal.sp", "cells/inv.sp", "cells/nand.sp"]
    assert found["cells/inv.sp"] == hashlib.sha256((root / "cells" / "inv.sp").read_bytes()).hexdigest()
    with pytest.raises(cases.CaseError):
        cases.sources(root / "cells" / "none")


def test_stale_names_each_changed_or_missing_file(tmp_path, monkeypatch):
    root = project(tmp_path, monkeypatch)
    case = root / "case.json"
    names = ["cells/inv.sp", "cells/nand.sp", "blocks/zcal.sp"]
    case.write_text(json.dumps({"sources": {name: cases.digest(root / name) for name in names}}))
    assert cases.stale(case) == []
    (root / "cells" / "inv.sp").write_text(".subckt inv a y vdd vss\n* wider\n.ends inv\n")
    (root / "blocks" / "zcal.sp").unlink()
    assert cases.stale(case) == ["blocks/zcal.sp", "cells/inv.sp"]


@pytest.mark.parametrize("text", ["{", "{}", '{"sources": {}}', '{"sources": ["cells/inv.sp"]}'])
def test_a_case_without_its_sources_fails(tmp_path, text):
    case = tmp_path / "case.json"
    case.write_text(text)
    with pytest.raises(cases.CaseError):
        cases.stale(case)
