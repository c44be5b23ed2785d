import sys

from . import driverbench, spice

FFE_OFF = [(0, 0)]


def vppd(levels):
    high, low = levels[FFE_OFF[0]]
    return high - low


def measure(header, netlist, folder, codes):
    levels, _ = driverbench.simulate(header, netlist, folder, codes, FFE_OFF, "swing")
    high, low = levels[FFE_OFF[0]]
    print(f"high = {high:.4f}")
    print(f"low = {low:.4f}")
    print(f"vppd = {vppd(levels):.4f}")


if __name__ == "__main__":
    sys.exit(spice.with_cpu(driverbench.main("swing", "differential swing of the driver, FFE off, into the bench load", measure)))
