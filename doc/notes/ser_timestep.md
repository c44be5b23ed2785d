# Serialiser benches: timestep too small at ff

With a maximum step of 5 ps the lane bench ran at tt and ss but stopped at ff (2.93 ns, "timestep too small", step about 6e-24 s). Gear integration with the same step failed earlier in the run. At 1 ps the run passed but took 95 s of CPU time. A maximum step of 2 ps passes at every corner in about 45 s and gives the same lane figures as 1 ps to the picosecond (lane_settle_ps 38, lane_early_ps 30, power_uw 91.4 at ff), so both benches use 2 ps.
