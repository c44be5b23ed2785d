# FFE walk: stream corners as breakpoints

The FFE and swing benches drive the driver's streams from PWL sources, and every corner of a PWL source is a breakpoint after which ngspice restarts with a small step. The FFE walk at ss took 842 points over 4.56 ns against the 456 that its 10 ps limit allows, and 71.0 CPU s in ngspice. Clipped linear ramps in behavioural sources draw the same waveform without breakpoints, as the datapath bench's lanes do, so they were tried on the walk. The walk keeps its PWL sources, because the ramps moved the excursion figures at ss and stopped the walk at ff.

## Attempts

Each variant was run as `python3 -m benches.ffe --corner ss --codes 12,11` with driverbench.py changed and not committed, on the cells of a33e95f (schematic). The codes are those of the bench's own search at ss on that commit.

| Sources | Points | Walk CPU | Figures against the PWL walk |
|---|---|---|---|
| PWL streams and controls, as committed | 842 | 71.0 s | |
| every stream and control a clipped ramp | 474 | 43.5 s | pre2_lead_sixteenths 2.05 to 1.91, post4_lag_sixteenths 3.46 to 3.50, steps within 5 µV |
| controls clipped ramps, streams PWL | 802 | 72.4 s | steps within 6 µV |
| rises of main, pre and post (and falls of their complements) clipped ramps in series with a PWL source of the other edges | 695 | 59.0 s | excursions unchanged, levels within 23 µV, vppd 0.6534 to 0.6533 V |
| as the row above, controls clipped ramps | 640 | 56.5 s | excursions unchanged, levels within 16 µV, step_error_pct 0.40 to 0.41 |

The excursions are the largest and smallest solver points after each fall of main. With every stream a ramp the solver stepped 10 ps through the lead's peak, which read 78.0 mV at 3,880.7 ps against 83.7 mV at 3,883.0 ps, where a stream corner had cut the step to between 1 and 5 ps. Keeping the PWL corners on the falls kept the excursions, and the levels then moved by 23 µV at most, 0.06% of a sixteenth.

The last variant stopped at ff. `python3 -m benches.ffe --corner ff` with it (codes 2 and 2 of its own search) ended the 10 ps walk at 3.594 ns with "Timestep too small" at node main after 88.2 CPU s, and the repeat at 5 ps took 81.7 s, 169.9 s in all. The committed walk passed at 10 ps in 93.4 s (857 points) on the same corner, with pre2_lead_sixteenths 1.81 against 2.01 from the repeat. The ramps' slope changes carry no breakpoint, and at ff the solver failed on one of them.

## Where the two benches spend their time

| Run (a33e95f, schematic) | Code search | Walk | Bench |
|---|---|---|---|
| `python3 -m benches.ffe --corner ss` | 84.1 s, 19 zcal runs | 71.0 s | 155.5 s |
| `python3 -m benches.ffe --corner ff` | 93.1 s, 18 zcal runs | 93.4 s | 187.0 s |
| `python3 -m benches.swing --corner ss` | 85.8 s, 19 zcal runs | 12.0 s | 98.2 s |

Each comparison of the code search is an operating point and a 0.5 ns transient of the zcal block, 3.3 to 7.3 CPU s each. The swing bench is mostly its own search, which benches/calibrate.py holds.
