# Operating point of the retiming banks

The operating point of the full block does not converge. Dynamic gmin stepping, true gmin stepping and source stepping all fail, and ngspice aborts with a time step too small at the first time point. Before the first clock edges every latch is closed and holds through its keeper, so the network has many bistable loops that Newton iteration cannot resolve together.

The bench therefore starts the transient from zero with uic. The banks and retiming latches are overwritten in the first three frames, and the bench compares bits and measures setup and hold only after 0.48 ns. With a 1 ps step and 28 nibbles it takes about 43 s of CPU time at tt.
