# Serialiser benches: operating point does not converge

The first run of the lane bench stopped before the transient with "Transient op failed, timestep too small". The 36 latches and the flip-flops of the block have no preferred state, and gmin and source stepping found no consistent solution for the loops. Both benches now ramp their supplies from 0 V to vdd in 100 ps. The operating point at t = 0 is then the trivial all-zero one, rst_n is low from the start, and the reset sets rstsync and both dividers as the supply comes up.
