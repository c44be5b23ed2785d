import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DEVICE = re.compile(r"(?i)^N\S+\s")


def device_lines():
    for folder in ("cells", "blocks"):
        for path in sorted((ROOT / folder).glob("*.sp")):
            for number, line in enumerate(path.read_text().split("\n"), 1):
                if DEVICE.match(line):
                    yield f"{path.name}:{number}", line


@pytest.mark.parametrize("where,line", list(device_lines()))
def test_every_transistor_carries_its_junctions(where, line):
    fins = re.search(r"\bnfin=(\d+)", line)
    assert fins, f"{where} has no fin count"
    for name, rule in (("asej", "jarea"), ("adej", "jarea"), ("psej", "jperim"), ("pdej", "jperim")):
        assert f"{name}={{{rule}({fins[1]})}}" in line, f"{where} lacks {name} from its {fins[1]} fins"


def test_the_junction_rule_is_stated_once():
    text = (ROOT / "benches" / "globals.sp").read_text()
    assert text.count(".func jarea(") == 1 and text.count(".func jperim(") == 1
    others = [path.name for path in (ROOT / "cells").glob("*.sp") if ".func" in path.read_text()]
    assert not others

