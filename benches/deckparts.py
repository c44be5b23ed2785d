"""Pieces of the decks that the lane and its searches assemble from the project's blocks."""

import re
from pathlib import Path

from . import spice

BLOCKS = spice.ROOT / "blocks"


def blocks(*names):
    """The text of the named blocks and every block that they include, each once, without cell includes.

    The cells come from the netlist that the caller gives, so that signoff's copy of them is simulated."""
    done, parts = set(), []

    def add(name):
        if name in done:
            return
        done.add(name)
        path = BLOCKS / f"{name}.sp"
        if not path.is_file():
            raise spice.SpiceError(f"there is no block {path}")
        kept = []
        for line in path.read_text().split("\n"):
            match = re.match(r"""(?i)^\.include\s+['"]?([^'"\s]+)""", line)
            if not match:
                kept.append(line)
                continue
            target = (path.parent / match[1]).resolve()
            if target.parent == BLOCKS.resolve():
                add(target.stem)
            elif target.parent != (spice.ROOT / "cells").resolve():
                kept.append(f'.include "{target}"')
        parts.append("\n".join(kept))

    for name in names:
        add(name)
    return "\n".join(parts) + "\n"


STREAM_NETS = ("main", "mainb", "pre", "preb", "post", "postb")


def driver_instance():
    selects = " ".join(f"sel{index}" for index in range(31, -1, -1))
    return f"xdrv {' '.join(STREAM_NETS)} {selects} pu3 pu2 pu1 pu0 pd3 pd2 pd1 pd0 txp txn vdd_drv vdd_pre 0 driver"


def ffemux_instance():
    return f"xffe lane3 lane2 lane1 lane0 ck0 ck90 ck180 ck270 {' '.join(STREAM_NETS)} ck0_local vdd_mux vdd_clk 0 ffemux"


def stream_wires():
    """Each stream and its complement run across the sixteen slices."""
    return [f"c{net} {net} 0 {{16*cwire*wireload}}" for net in STREAM_NETS]


def bits(prefix, value, width):
    """Names and levels of a bus, most significant bit first: [(prefix3, 1), ...]."""
    if not 0 <= value < 1 << width:
        raise ValueError(f"{prefix} takes a code from 0 to {(1 << width) - 1}, not {value}")
    return [(f"{prefix}{index}", (value >> index) & 1) for index in range(width - 1, -1, -1)]


def static_sources(levels, resistance=1000):
    """A DC source behind a resistor for each static control net; levels is [(net, 0 or 1)]."""
    lines = []
    for net, level in levels:
        lines.append(f"v_{net} {net}_src 0 {{{'vdd' if level else 0}}}")
        lines.append(f"r_{net} {net}_src {net} {resistance}")
    return "\n".join(lines) + "\n"


def slice_select(pre, post, slices=16):
    """sel bits for pre taps from slice 0 upward and post taps from the top slice downward."""
    if pre < 0 or post < 0 or pre + post >= slices:
        raise ValueError(f"{pre} pre and {post} post slices leave no main slice")
    levels = []
    for index in range(slices - 1, -1, -1):
        code = 1 if index < pre else 2 if index >= slices - post else 0
        levels += [(f"sel{2 * index + 1}", code >> 1), (f"sel{2 * index}", code & 1)]
    return levels


def pwl(times_levels, rise):
    """A PWL source body that steps between 0 and vdd with the given edge time."""
    points, level = ["0", "0" if times_levels[0][1] == 0 else "{vdd}"], times_levels[0][1]
    for time, new in times_levels[1:]:
        if new == level:
            continue
        points += [f"{time:.4e}", "{vdd}" if level else "0", f"{time + rise:.4e}", "{vdd}" if new else "0"]
        level = new
    return "pwl(" + " ".join(points) + ")"
