"""Threshold offsets of a die drawn once per seed in Python and written into every deck of that die."""

import numpy as np

from . import spice


class OffsetError(RuntimeError):
    pass


def statements(text):
    """Lines of a netlist with their continuation lines joined, without comments and blank lines."""
    joined = []
    for line in text.split("\n"):
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    return joined


def cell_of(line):
    """Subcircuit name of an x line (the last word that is no parameter)."""
    words = [word for word in line.lower().split(" params:")[0].split()[1:] if "=" not in word]
    if not words:
        raise OffsetError(f"the instance line '{line}' names no subcircuit")
    return words[-1]


def transistors(netlist, cell, prefix="", defined=None):
    """ngspice paths of every transistor in an instance of cell whose own path is prefix, in netlist order."""
    defined = spice.subcircuits(netlist) if defined is None else defined
    if cell.lower() not in defined:
        raise OffsetError(f"the netlist defines no subcircuit {cell}")
    paths = []
    for line in statements(defined[cell.lower()])[1:-1]:
        name = line.split()[0].lower()
        if name.startswith("n"):
            paths.append(f"{prefix}{name}")
        elif name.startswith("x"):
            paths += transistors(netlist, cell_of(line), f"{prefix}{name}.", defined)
    return paths


def draw(seed, paths, sigma):
    """{path: offset in volts}, a normal draw for each path in order from numpy's generator at the seed."""
    if len(set(paths)) != len(paths):
        raise OffsetError("a transistor is listed twice")
    values = np.random.default_rng(seed).normal(0.0, sigma, len(paths))
    return {path: float(value) for path, value in zip(paths, values)}


def reference(path):
    """The @name[delvtrand] of a transistor inside a subcircuit instance, as ngspice flattens it."""
    if "." not in path:
        raise OffsetError(f"{path} lies in no subcircuit instance")
    device = path.rsplit(".", 1)[1]
    return f"@{device[0]}.{path}[delvtrand]"


def alters(offsets, rename=lambda path: path):
    """Control lines that set delvtrand of each transistor, at its path in the deck given by rename."""
    return [f"alter {reference(rename(path))} = {value:.12g}" for path, value in offsets.items()]


def check_readback(expected, printed, where):
    """Every printed delvtrand must be the drawn one; a missing or other value raises OffsetError."""
    for path, value in expected.items():
        if path not in printed:
            raise OffsetError(f"{where} printed no delvtrand of {path}")
        if not abs(printed[path] - value) <= 1e-8 + 1e-5 * abs(value):
            raise OffsetError(f"{where} holds {printed[path]:.6g} V at {path}, not the drawn {value:.6g} V")

