import sys
import tomllib
from pathlib import Path

from . import driverbench, spice

POST_CHAIN = [(0, 0), (0, 1), (0, 2), (0, 3), (0, 4)]
PRE_CHAIN = [(0, 0), (1, 0), (2, 0)]
# the pre steps again on top of the full post tap, where the trained taps sit
COMBINED_CHAIN = [(0, 4), (1, 4), (2, 4)]
CHAINS = (POST_CHAIN, PRE_CHAIN, COMBINED_CHAIN)
# the walk visits each setting once and keeps every select change to a few slices
WALK = [(0, 0), (0, 1), (0, 2), (0, 3), (0, 4), (1, 4), (2, 4), (2, 0), (1, 0)]


def steps(levels, chains=CHAINS):
    """[(setting, step, error in %)] for every step k -> k+1 of each chain, against a sixteenth of the FFE-off swing.

    In a settled run the pre, main and post streams hold the same bit, so each tap slice, which is
    driven by its stream inverted, pulls against main. Moving one slice from main to a tap lowers
    the settled high and raises the settled low by that slice's weight, so half the change of
    high minus low is the weight, and an offset common to both levels cancels."""
    for setting in {setting for chain in chains for setting in chain} | {(0, 0)}:
        if setting not in levels:
            raise driverbench.BenchError(f"no settled levels for pre {setting[0]}, post {setting[1]}")
    high, low = levels[(0, 0)]
    sixteenth = (high - low) / driverbench.SLICES
    if sixteenth <= 0:
        raise driverbench.BenchError(f"the driver does not swing with FFE off: high {high:.4g} V, low {low:.4g} V")
    found = []
    for chain in chains:
        for before, after in zip(chain, chain[1:]):
            step = ((levels[before][0] - levels[before][1]) - (levels[after][0] - levels[after][1])) / 2
            found.append((after, step, abs(step - sixteenth) / sixteenth * 100))
    return sixteenth, found


def worst(found):
    return max(found, key=lambda item: item[2])


def step_limit(path=spice.LIMITS):
    """The largest step error in % that the ffe_step row of the limits allows."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise driverbench.BenchError(f"the limits {path} cannot be read: {error}") from None
    rows = [row for row in table.get("spec", []) if row.get("name") == "ffe_step"]
    if len(rows) != 1 or "max" not in rows[0]:
        raise driverbench.BenchError(f"{path} holds no single ffe_step row with a max")
    return float(rows[0]["max"])


def settings_met(chain, levels, limit):
    """The FFE-off setting and then each setting of the chain, in order, until a step misses the limit."""
    _, found = steps(levels, (chain,))
    count = 1
    for _, _, error in found:
        if error > limit:
            break
        count += 1
    return count


def measure(header, netlist, folder, codes):
    limit = step_limit()
    levels, around = driverbench.simulate(header, netlist, folder, codes, WALK, "ffe")
    sixteenth, found = steps(levels)
    print(f"vppd = {sixteenth * driverbench.SLICES:.4f}")
    print(f"sixteenth_mv = {sixteenth * 1e3:.3f}")
    for (pre, post), step, error in found:
        print(f"step_pre{pre}_post{post}_mv = {step * 1e3:.3f}")
        print(f"step_pre{pre}_post{post}_error_pct = {error:.2f}")
    pre, post = PRE_CHAIN[-1][0], POST_CHAIN[-1][1]
    print(f"pre{pre}_lead_sixteenths = {around[PRE_CHAIN[-1]][0] / sixteenth:.2f}")
    print(f"post{post}_lag_sixteenths = {around[POST_CHAIN[-1]][1] / sixteenth:.2f}")
    print(f"post_settings = {settings_met(POST_CHAIN, levels, limit)}")
    print(f"pre_settings = {settings_met(PRE_CHAIN, levels, limit)}")
    print(f"step_error_pct = {worst(found)[2]:.2f}")


if __name__ == "__main__":
    sys.exit(spice.with_cpu(driverbench.main("ffe", "FFE tap steps of the driver against a sixteenth of its swing", measure)))
