# Simulation cost of the zcal block

The block holds about 600 transistors, most of them in the three pre-drivers, the twelve replica slices and the 64-way trim selector. With the default Sparse solver its operating point needed dynamic gmin stepping and took about 10 s at tt, and a transient cost about 5 s a nanosecond at a 2 ps maximum step. A maximum step of 10 ps or 20 ps aborted with a time step too small at node rext shortly after the first clock edge.

The decks of the block therefore use `.options klu`, which brings the operating point to about 2 s, and keep a 2 ps maximum step. The searches in benches/calibrate.py start every comparison from the operating point at the code under test and simulate one clock cycle, so no settling time is simulated.
