import numpy as np

UI = 40e-12
CK_PERIOD = 160e-12
WORD_BITS = 16
CK0_DELAY = 50e-12
RAMP = 100e-12
# ser_d from the logic's port inverter
DATA_OHM = 500
DATA_EDGE = 20e-12
# routes from the phase generator and the logic; without them the inputs are stiff nodes that stall ngspice at ff
CLOCK_WIRE = "5f"
DATA_WIRE = "2f"
# klu is several times faster than the default solver on a few thousand devices
OPTIONS = ".options klu rshunt=1e9"
# a sine through a limiter, as a CML clock distribution delivers it: edges of about 12 ps from 10 to 90%
CLOCK_LIMIT = 4.66


def clocks():
    """Four phases, each a limited sine behind its source resistance and wire.

    A pulse source sets two breakpoints an edge, so four phases cut the solver's step after a corner
    every 10 ps; the limited sine sets none and its edges are smooth. Each phase crosses mid-supply
    rising where a 15 ps pulse edge starting at its delay would, and is held at zero until its first
    trough, so no phase has an edge before its delay."""
    lines = []
    for index, phase in enumerate((0, 90, 180, 270)):
        delay = CK0_DELAY + index * CK_PERIOD / 4
        rising = delay + 7.5e-12
        trough = rising - CK_PERIOD / 4
        lines.append(f"bck{phase} ck{phase}_src 0 v = time < {trough:.4e} ? 0 : "
                     f"{{vdd}} / 2 * (1 + tanh({CLOCK_LIMIT} * sin({2 * np.pi / CK_PERIOD:.6e} * (time - {rising:.4e}))))")
        lines.append(f"rck{phase} ck{phase}_src ck{phase} 100")
        lines.append(f"cck{phase} ck{phase} 0 {CLOCK_WIRE}")
    return "\n".join(lines) + "\n"
