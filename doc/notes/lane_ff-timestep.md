# Lane: time step too small at ff

The lane at ff stopped at 235 ps with "timestep too small" at node ck0. The bench fed each phase through 100 ohm straight into the clock buffers, whose gates are well under 1 fF, so the node had a time constant of a few hundredths of a picosecond, and the integrator collapsed on the first edges while the supplies were still settling.

The lane bench now loads each phase input with 5 fF and each ser_d and rst_n input with 2 fF, which stand for the routes from the phase generator and from the logic. The time constants become 0.5 ps and 1 ps, well under the 15 ps and 20 ps source edges.
