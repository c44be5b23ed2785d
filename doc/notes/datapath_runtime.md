# Data path bench run time

The datapath bench is one transient of ffemux and the driver with the top level's stream wires. At a 2 ps step limit it took 2,150 time points over 4.11 ns at tt, and nearly all of its CPU time was ngspice. The step stayed at the limit nearly everywhere, so the CPU time follows the limit and the length of the run.

## Step limit

The trapezoidal rule at a coarser limit moves the edges of the data path, and the local truncation error control does not take the step back down. With `trtol=1` and a 5 ps limit the run still took the limit nearly everywhere (994 points) and spread the tap selector's crossings by 2.75 ps against 1.87 ps. Part of the error at 4 ps is the linear interpolation of the crossings between points. Taking every second point of the 2 ps run moved the tap spread by 0.09 ps and the slot widths by 0.1 ps, and a cubic through four points removed most of that. The 4 ps run still gave a spread of 2.15 ps with the cubic, so the rest is the integration itself.

| Step limit | Time points | Swing | Tap spread | Leg order | Slot widths | Overlap | ngspice CPU |
|---|---|---|---|---|---|---|---|
| 2 ps | 2,150 | 0.963 | 1.87 ps | −0.00 ps | 40.17 to 41.83 ps | 1.66 ps | 284.9 s |
| 3 ps | 1,474 | 0.964 | 1.89 ps | 0.10 ps | 40.14 to 41.83 ps | 1.63 ps | 192.3 s |
| 3.5 ps, lanes and stop as below | 1,116 | 0.965 | 2.02 ps | 0.06 ps | 40.14 to 41.76 ps | 1.66 ps | 185.9 s |
| 4 ps | 1,124 | 0.964 | 2.08 ps | 0.40 ps | 40.03 to 41.72 ps | 1.58 ps | 157.7 s |

The bench takes a 3 ps limit, the coarsest that keeps every timing figure within 0.1 ps of the 2 ps run and the smallest swing within 0.002 of the rail. The CPU times were taken on a machine shared with other jobs, and the time points are the steadier measure.

## Lane sources and stop time

The lanes were PWL sources, and each PWL corner is a breakpoint that the solver must land on and restart from with a small step. They added about 100 points to the run at either limit (2,150 against 2,055 at 2 ps, 1,474 against 1,370 at 3 ps). Each lane is now the same sum of 20 ps ramps, each clipped with min and max in a behavioural source, behind the same 500 ohm and wire. The waveform is the PWL source's, but a behavioural source sets no breakpoints.

The run has to cover the match window, which ends with the last bit, plus the delay of the slowest node and the 5 ps of the fine lag search. The slowest node, a switch gate of the post slice, trails its bit by 306.5 ps at tt and 348 ps at ss with doubled wire loads, so the transient now ends 450 ps after the last bit rather than 700 ps.

## Figures

From `python3 -m benches.datapath --corner C` on the transistor schematic, with the leg codes and taps of the design note "Data path from the mux to the switch gates", each run alone on a shared machine. The 2 ps runs are of commit 66cd52d, the others of commit 87e63b0.

| Figure | tt, 2 ps | tt, 3 ps | ss, wireload 2, 2 ps | ss, wireload 2, 3 ps |
|---|---|---|---|---|
| Smallest isolated-bit swing | 0.963 | 0.964 | 0.906 | 0.908 |
| Node with it | ysel, post slice | x, main mux | x, main mux | ybmid, main slice |
| Swing at x of the main mux | 0.963 | 0.964 | 0.906 | 0.910 |
| Tap selector crossing spread | 1.87 ps | 1.92 ps | 6.52 ps | 6.52 ps |
| Slot pulse width | 40.17 to 41.83 ps | 40.16 to 41.84 ps | 39.98 to 42.10 ps | 39.98 to 42.12 ps |
| Neighbour overlap of the slot pulses | 1.66 ps | 1.62 ps | 1.92 ps | 1.96 ps |
| Gap between the slot pulses | 0.00 ps | 0.00 ps | 0.00 ps | 0.00 ps |
| Leg order, smallest lead | −0.00 ps | 0.02 ps | 0.91 ps | 0.93 ps |
| Mux and pre-driver energy | 76.66 fJ/bit | 77.06 fJ/bit | 74.44 fJ/bit | 74.60 fJ/bit |
| Time points | 2,150 over 4.11 ns | 1,299 over 3.86 ns | 2,150 over 4.11 ns | 1,299 over 3.86 ns |
| ngspice CPU | 284.9 s | 130.3 s | 205.6 s | 141.0 s |

The 2 ps figures are those of the signoff run in .ci/run on a clean clone of 2aa11d7 at both corners, where the bench took 252 to 284 CPU s a corner. At ss with doubled wire loads the 3 ps limit reads the swing at x of the main mux 0.004 high. A 1 ps run of the same deck gave 0.907 there and 0.906 as the smallest swing (x of the post mux), with a tap spread of 6.53 ps, an overlap of 1.93 ps and a leg order of 0.84 ps. The figure also moves with the time points alone, because it is read half a UI after a slow mid-rail crossing. It read 0.910 at 3 ps with the PWL lanes, and 0.911 at 2 ps with the lanes' edges as tanh steps. The smallest swing stays 0.008 above the 0.9 of routing_datapath_swing at 3 ps, and 0.006 at 1 ps.

The run takes 60% of the time points it took at 2 ps. The CPU times vary by up to 40% between runs of one deck on the shared machine (the 3 ps run at tt took 130 s and 178 s), and the time points are the steadier measure. Half would need a 4 ps limit, which moves the leg order by 0.4 ps and the tap spread by 0.2 ps.

## Cost on one core

The bench now runs at a 1 ps limit (see the note on the legs' order), in one transient and one process. `python3 -m benches.datapath --corner ss` on a33e95f (schematic) took 345.0 CPU s in ngspice and 348.8 s in all, for 3,871 points over 3.86 ns. Every step sits at the limit, and a 0.6 ns cut of the same deck took 3.0 Newton iterations a point, rejected none and spent 90% of its time loading the devices. The cost is therefore the length of the run.

The run's two ends were checked against what the measures read. The match window and the slot pulses start at 370 ps and the pull-down crossings of the leg order at 330 ps, after the supply ramp and the first two nibbles in which the latches start up. The tail has to hold the slowest node's lag and the 5 ps of the fine lag search after the last bit. That lag was 328.5 ps at ss (the switch gates of the post slice) and is 348 ps at ss with doubled wire loads. The ss waveform read again with its end cut at 3,770 ps gave every figure unchanged. Cut at 3,700 ps, the post slice's gates read 0.004 to 0.026 low and the bench stopped at the tap spread, and cut at 3,680 ps the lag search took a wrong lag for those gates and read their swing as zero. A tail cut to the lag would save about 2% of the run and leave no margin at the routing corner, so the tail stays at 450 ps. Writing only the probed vectors (`.save`) gave no gain, 111.4 CPU s with it and 110.4 s without on a 1.2 ns cut of the ss deck, run side by side.
