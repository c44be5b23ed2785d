# the clock tree's load on clk_ser
CLK_SER_LOAD = "10f"


def launch_delay(corner_name):
    """ser_d arrival after the clk_ser port's rising edge: the slow Liberty's latest (flow_setup's ser_d
    path) at ss and tt, the fast Liberty's earliest at ff."""
    delays = {"ss": 279.1e-12, "tt": 279.1e-12, "ff": 150e-12}
    if corner_name not in delays:
        raise ValueError(f"no ser_d launch delay for corner {corner_name!r}")
    return delays[corner_name]
