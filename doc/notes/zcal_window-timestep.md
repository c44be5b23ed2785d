# zcal window: time step too small at ff

The lane bench simulates one update window of the zcal block (64 busy words of the logic's schedule, 30 comparator decisions) to take its energy. At ff with the trained trim and codes (32, 2, 2) the run with a 10 ps step limit stopped at 43.65 ns with "Timestep too small" at node rext, and the bench repeated the whole window at 3 ps, which cost about 520 CPU s in the last CI run. The stop falls 30 ps after the clock of the first pull-down decision starts to rise, in the comparator's regeneration, where the step had grown back toward the 10 ps limit from the breakpoint at the end of the clock edge. No step down to 1e-23 s converged from there.

The same deck, run alone with one change at a time, gave:

| Change | Result at ff | CPU |
|---|---|---|
| none (10 ps, default solver) | stopped at 43.65 ns | 81 s to the stop |
| 2 fF on every control input and on the clock | stopped at 5.25 ns | 22 s to the stop |
| `method=gear` | stopped at 10.36 ns | 31 s to the stop |
| `itl4=40` | stopped at 43.65 ns | 57 s to the stop |
| `trtol=1` | stopped at 43.65 ns | 54 s to the stop |
| `rshunt=1e12` | stopped at 5.25 ns | 14 s to the stop |
| klu | stopped at 59.02 ns | 81 s to the stop |
| 5 ps limit | passed | 236 s |
| 10 ps limit, clock held at its high level at 5 to 65 ps after each rising edge | passed | 121 s |

Every stop lies 20 to 40 ps after a rising clock edge. The clock's PWL now repeats its high level 5, 10, 15, 20, 25, 35, 45 and 65 ps after the end of each rising edge (benches/calibrate.py, CLOCK_HOLDS_PS). The waveform is unchanged, but each point is a breakpoint, after which ngspice cuts its step to a tenth of the interval, so the step stays at a picosecond or two through the regeneration while the idle words still run at 10 ps. The window's busy energy at ff was 220.154 pJ with the held clock against 220.156 pJ at a 5 ps limit. At tt the held clock took 139 CPU s against 128 s without it, with the same busy energy (201.158 pJ). With the held clock of benches/calibrate.py the window took 153 CPU s at tt and 99 CPU s at ss, with no repeat. A 20 ps limit with the held clock passed at ff (98 CPU s) and ss (99 CPU s) but stopped at 0.14 ns at tt, so the window keeps 10 ps. The 3 ps repeat is kept for a run that still stops.
