# CI run time

CI has 120 minutes, and a machine may have only 2 cores. signoff runs as many benches at once as it sees cores and gives each bench one core, and it runs the fault reruns after the benches. Every bench therefore runs as one process: zout takes its dies one after another, the characterisation and the replica bench run one deck at a time, and the flow runs on one thread. The whole run is aimed at 200 CPU minutes and 100 minutes of wall time on 2 cores, and no seed, bit, corner, die or temperature end is dropped to reach it.

Each command bench prints its own CPU seconds (bench_cpu_s, its process and the ngspice, Icarus, Yosys and OpenROAD runs that it started). The startup decks print none. The table compares the signoff run in .ci/run on a clean clone of a33e95f on 8 cores with the run on a clean clone of 7ed80b0 pinned to two cores (`taskset -c 0,1 bash .ci/run`, which signoff sees as 2 cores). ss wl2 is ss with doubled wire loads, and the zout runs are at 0 and 100 °C.

| Bench | CPU s a run, a33e95f | CPU minutes | CPU s a run, 7ed80b0 | CPU minutes |
|---|---|---|---|---|
| lane | tt 1,010, ss 989, ff 1,125, ss wl2 992 | 68.6 | tt 648, ss 628, ff 649, ss wl2 568 | 41.5 |
| zout | tt 522 and 507, ss 502 and 517, ff 555 and 516 | 52.0 | tt 302 and 319, ss 365 and 371, ff 356 and 356 | 34.5 |
| datapath | tt 344, ss 307, ff 353, ss wl2 298 | 21.7 | tt 296, ss 282, ff 338, ss wl2 293 | 20.1 |
| model | tt 329, ss 354, ff 308 | 16.5 | tt 256, ss 261, ff 269 | 13.1 |
| flow | 962 on four threads | 16.0 | 786 on one thread | 13.1 |
| flow_synth | | | tt 25, ss 25, ff 23 | 1.2 |
| ffe | tt 141, ss 192, ff 217 | 9.2 | tt 98, ss 124, ff 142 | 6.1 |
| handoff | tt 106, ss 140, ff 126 | 6.2 | tt 84, ss 102, ff 83 | 4.5 |
| replica | tt 66, ss 66, ff 68 | 3.3 | tt 63, ss 56, ff 62 | 3.0 |
| logic | 102 | 1.7 | 109 | 1.8 |
| swing | ss 104 | 1.7 | ss 67 | 1.1 |
| channel | 7 | 0.1 | 7 | 0.1 |
| Benches | | 197.1 | | 140.2 |
| Fault flow_word_period | flow, 806 | 13.4 | flow_synth, tt 21, ss 23, ff 21 | 1.1 |
| Fault tapsel_y_pulldown | model at ss, 252 | 4.2 | model at ss, 230 | 3.8 |
| Fault sstslice_base_fins | replica, tt 59, ss 56, ff 55 | 2.8 | replica, tt 56, ss 48, ff 58 | 2.7 |
| Fault logic_pd_step_sign | logic, 46 | 0.8 | logic, 52 | 0.9 |
| Fault reruns | | 21.2 | | 8.5 |
| Whole .ci/run (user and system time) | | 231.8 | | 156.6 |

The run of 7ed80b0 took 156.6 CPU minutes (user 9,241.7 s and system 155.1 s, from /usr/bin/time on the whole .ci/run) and 79.5 minutes of wall time on two cores, at 197% of a core. It stands 43.4 CPU minutes under the 200 aimed at and 20.5 minutes under the 100. The spec stage took 4,412 s and the fault reruns 285 s of wall time, and pytest 64 s. The run of a33e95f took 231.8 CPU minutes and 38.4 minutes of wall time on 8 cores, and the run of dcfee89 pinned to two cores had taken 157 minutes.

The lane lost 27.1 CPU minutes, as it runs no pulse deck and no clock decks of its own. It takes its cursors and drive delay from the slot pulses of its own characterisation and launches ser_d from its clk_ser inside the lane deck (design note "Lane: launches from clk_ser in the lane deck"). zout lost 17.5 minutes. Each of its decisions now starts from node sets of the block without mismatch instead of source stepping and only the first driver run of a die reads every offset back, while its runs no longer share a core with a second worker (design note "Mismatch impedance bench: one process and one decision a run"). The model bench, the swing and FFE searches and the replica bench lost 0.3 to 3.4 minutes each, because the characterisation's leg sweeps are one sweep a temperature and its decks and the zcal searches go straight to gmin stepping (design note "Plant characterisation run time"). The flow's fault reruns only synthesis and OpenSTA's reading of the constraints, 1.1 CPU minutes against 13.4, and pytest's no-write test runs the ladder deck alone, about 7 CPU s against about 5 CPU minutes.

The CPU figures move by up to 20% between runs of one deck on a loaded machine, so each comparison above is between whole CI runs.

In that run the row flow_synth_period named no corner, so signoff ran flow_synth and the fault's rerun at tt, ss and ff, 1.2 and 1.1 CPU minutes where one run each would do. The row now holds tt alone, as the flow rows do.
