import json
import os
from pathlib import Path

from model.plant import Plant
from tb import runner

from . import calibrate, plant, pulses, spice


class TrainingError(RuntimeError):
    pass


def settled_codes(model, temp, vdd):
    """(trim, pu, pd) that the plant settles to, by the bench's own searches on the plant's decisions."""
    trim, _ = calibrate.sar(lambda code: model.decision(0, code, 7, 7, temp, vdd, rep_en=False))
    pu_pair, _ = calibrate.walk(lambda code: not model.decision(1, trim, code, 7, temp, vdd))
    pd_pair, _ = calibrate.walk(lambda code: model.decision(2, trim, pu_pair[0], code, temp, vdd))
    return trim, pu_pair, pd_pair


def build_model(header, netlist, folder, entry):
    """Characterise the corner's plant and pulses in folder and write the model file there. Returns its path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "model.json"
    # a run that fails must not leave an earlier model file behind for the logic to read
    path.unlink(missing_ok=True)
    plant_cells = spice.cells_of(netlist, plant.CELLS)
    plant_data = plant.characterise(header, plant_cells, folder / "plant", float(entry["vdd"]))
    characterise(header, netlist, folder, entry, plant_data, path)
    return path


def characterise(header, netlist, folder, entry, plant_data, path):
    """The pulses of the corner's transistors at the codes that the plant settles to, and the model file at path."""
    vdd, temp = float(entry["vdd"]), float(entry["temp"])
    model = Plant.from_dict(plant_data)

    # the pulses are taken at the codes that the loop will hold at the corner
    _, pu_pair, pd_pair = settled_codes(model, temp, vdd)
    pulse_data = pulses.characterise(header, netlist, folder / "pulses", pu_pair[0], pd_pair[0])

    corner = {"name": entry["name"], "process": entry["process"], "vdd": vdd, "temp": temp,
              "params": dict(entry.get("params", {}))}
    path.write_text(json.dumps({"corner": corner, "plant": plant_data, "pulses": pulse_data}))


def train(header, netlist, folder, entry):
    """What the logic finds in cocotb on the model of the corner: trim, codes, dither partners and taps."""
    folder = Path(folder)
    path = build_model(header, netlist, folder, entry)
    found = runner.train(path, folder / "logic")
    missing = [key for key in ("cmp_trim", "pu_code", "pd_code", "pre", "post") if key not in found]
    if missing:
        raise TrainingError(f"the logic's bring-up gave no {', '.join(missing)}")
    return dict(found, model_path=str(path))


def corner_entry(name, changes=None):
    """The corner of a run: signoff's when it runs the bench, else the locked corner by name."""
    entry = spice.corner(os.environ.get("SIGNOFF_CORNER", name), **(changes or {}))
    for key, variable in (("vdd", "SIGNOFF_VDD"), ("temp", "SIGNOFF_TEMP")):
        if os.environ.get(variable):
            entry[key] = float(os.environ[variable])
    for key in list(entry["params"]):
        variable = f"SIGNOFF_{key.upper()}"
        if os.environ.get(variable):
            entry["params"][key] = float(os.environ[variable])
    return entry


def main(argv=None):
    import argparse
    import sys

    parser = argparse.ArgumentParser(description="model file of a corner, and what the logic finds on it")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE")
    parser.add_argument("--out", help="run folder")
    args = parser.parse_args(argv)
    try:
        entry = corner_entry(args.corner, spice.parse_changes(args.set))
    except spice.SpiceError as error:
        parser.error(str(error))
    folder = Path(args.out or spice.ROOT / "build" / "train" / args.corner).resolve()
    netlist = spice.cell_netlist()
    header = spice.signoff_header() or spice.header(entry)
    try:
        found = train(header, netlist, folder, entry)
    except (spice.SpiceError, TrainingError, runner.RunnerError, OSError, ValueError) as error:
        print(f"training failed: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
