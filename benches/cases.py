import argparse
import hashlib
import json
import re
import shutil
import sys
from pathlib import Path

from model.plant import Plant, PlantError

from . import plant, spice, train

ROOT = spice.ROOT
CASES = ROOT / "tests" / "cases"
MODEL_CASE = CASES / "model_tt.json"
PLANT_CASE = CASES / "plant_tt.json"
COMMAND = "python3 -m benches.cases"
CORNER = "tt"
# project folders whose .sp files a deck can define or include
SOURCE_FOLDERS = ("cells", "blocks", "benches")
SUBCIRCUIT = re.compile(r"(?im)^\.subckt\s+(\S+)")
INCLUDE = re.compile(r"""(?im)^\.include\s+['"]?([^'"\s]+)""")


class CaseError(RuntimeError):
    pass


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def project_file(path):
    path = Path(path).resolve()
    return path.suffix == ".sp" and any(path.parent == (ROOT / folder).resolve() for folder in SOURCE_FOLDERS)


def definitions():
    """{subcircuit name: file} of the project's cells and blocks."""
    found = {}
    for folder in ("cells", "blocks"):
        for path in sorted((ROOT / folder).glob("*.sp")):
            for name in SUBCIRCUIT.findall(path.read_text()):
                found.setdefault(name.lower(), path.resolve())
    return found


def includes(text, base):
    paths = []
    for name in INCLUDE.findall(text):
        path = Path(name)
        paths.append((path if path.is_absolute() else Path(base) / path).resolve())
    return paths


def sources(*folders):
    """{path from the project root: sha256} of the project files that the decks under folders were built from.

    A cell or block counts when a deck defines one of its subcircuits (the netlist is pasted into the
    decks) or includes it, and so does every project file that those include in turn."""
    defined = definitions()
    queue = []
    for deck in sorted(deck for folder in folders for deck in Path(folder).rglob("*.sp")):
        text = deck.read_text()
        queue += [defined[name.lower()] for name in SUBCIRCUIT.findall(text) if name.lower() in defined]
        queue += [path for path in includes(text, deck.parent) if project_file(path)]
    found = set()
    while queue:
        path = queue.pop()
        if path in found:
            continue
        found.add(path)
        queue += [nested for nested in includes(path.read_text(), path.parent) if project_file(nested)]
    if not found:
        raise CaseError(f"no deck under {', '.join(map(str, folders))} was built from a project file")
    return {str(path.relative_to(ROOT)): digest(path) for path in sorted(found)}


def stale(case):
    """Source files of a generated case that have changed or gone since it was written, by path."""
    try:
        recorded = json.loads(Path(case).read_text())["sources"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CaseError(f"{case} holds no readable list of sources ({error!r})") from None
    if not isinstance(recorded, dict) or not recorded:
        raise CaseError(f"{case} names no source files")
    return sorted(name for name, text_hash in recorded.items()
                  if not (ROOT / name).is_file() or digest(ROOT / name) != text_hash)


def generate(folder):
    """Characterise tt from the project's cells and blocks in folder and write both cases."""
    folder = Path(folder).resolve()
    # decks left by an earlier run would count among the sources
    shutil.rmtree(folder, ignore_errors=True)
    entry = spice.corner(CORNER)
    header = spice.header(entry)
    netlist = spice.cell_netlist()
    path = train.build_model(header, netlist, folder / "model", entry)
    model = json.loads(path.read_text())
    rows = plant.recorded_decisions(header, netlist, folder / "decisions", Plant.from_dict(model["plant"]))

    CASES.mkdir(parents=True, exist_ok=True)
    model_case = {"generated_by": COMMAND, "sources": sources(folder / "model"), **model}
    MODEL_CASE.write_text(json.dumps(model_case, indent=1) + "\n")
    plant_case = {"generated_by": COMMAND, "sources": sources(folder / "model" / "plant", folder / "decisions"),
                  "plant": model["plant"], "decisions": rows}
    PLANT_CASE.write_text(json.dumps(plant_case) + "\n")
    return model_case, plant_case


def main(argv=None):
    parser = argparse.ArgumentParser(description="tt model and plant cases of the tests, from today's cells")
    parser.add_argument("--out", default=str(ROOT / "build" / "cases" / CORNER), help="run folder")
    args = parser.parse_args(argv)
    try:
        model_case, plant_case = generate(args.out)
    except (spice.SpiceError, plant.PlantBenchError, train.TrainingError, PlantError, CaseError, OSError,
            ValueError) as error:
        print(f"cases failed: {error}", file=sys.stderr)
        return 1
    for case, data in ((MODEL_CASE, model_case), (PLANT_CASE, plant_case)):
        print(f"written {case.relative_to(ROOT)} from {len(data['sources'])} source files")
    for row in plant_case["decisions"]:
        print(row)
    return 0


if __name__ == "__main__":
    sys.exit(spice.with_cpu(main()))
