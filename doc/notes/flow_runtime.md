# Flow run time

Three runs of `python3 flow/flow.py` in the final configuration, on 2 threads, gave the same figures and cost 538 to 602 CPU s and 342 to 385 s of wall time, depending on the other load on the machine. In the run of 538 s, ORFS took 521 s from synthesis to the routed design, the timing at the slow and fast corners 10 s, and the gate-level simulation and the power at typical 7 s. The detailed router took 337 CPU s of it and the global route 71 s. Every other ORFS step took 5 to 14 s, most of it in reading both Liberty corners. The run with the word-period fault (tests/faults/flow_word_period.patch) cost 566 CPU s and 350 s.

The routed design has 2,643 instances before fill: 2,382 cells of 307.5 µm² and 261 end caps and tap cells. Among the cells are 381 tie cells (one for the unused set pin of each of the 349 flops, and the other constants), 78 input buffers and 13 clock buffers. The router's first pass took 133 CPU s and left 418 violations, and the three passes that cleared them took 190 s.

The first run (the platform's default tree, every port counted from the clock port, a core utilisation of 45% and a placement density of 0.6) cost 775 CPU s, 528 s of it in the detailed router, whose first pass left 684 violations. Three changes brought the cost down:

- The port budgets from the tree's mean arrival removed about 380 hold buffers (see the note on port budgets).
- A core utilisation of 35% and a placement density of 0.5 left fewer violations after the router's first pass.
- The detailed router takes the pin access of the global route (`-no_pin_access`). On the same global route the router cost 456 CPU s with its own pin access and 368 s without, with the same violations after every pass (528, 18, 10 and 0).

Pin access with a minimum of one access point for each pin cost 417 CPU s on that global route and left 34 violations after the third pass instead of 10, so it was not kept.

In CI the flow bench starts after the logic bench, in the order of the rows, and its fault runs in the fault stage, so both runs lie at the end of a CI run, where most cores are free. The CI run of c86b232 took 32.1 minutes with the flow on two threads. On four threads one run (`python3 flow/flow.py` in a copy of that revision, alone on the machine) gave the same figures (setup 0.94 ps, hold 7.05 ps, 0 violations, 640 ps, 1,291 µW) in 267 s of wall time and 607 CPU s, so the flow takes four threads.

## One thread beside the other benches

In CI the flow shares the machine with seven or more ngspice runs, and its threads then cost far more CPU than alone: the flow bench took 1,187 CPU s on four threads in the signoff run in .ci/run on a clean clone of 0b7e8ea, against 607 CPU s alone. Three runs of `python3 flow/flow.py` on 66cd52d beside a load of five to eight other runs gave the same figures (setup 4.23 ps, hold 7.09 ps, 0 violations, launch margin 0.051 ps, 1,290 µW) at every thread count:

| Threads | CPU | Wall time |
|---|---|---|
| 4 | 1,042 s | 563 s |
| 2 | 1,061 s | 651 s |
| 1 | 783 s | 783 s |

One thread would save about 9 CPU minutes in a run (the flow and its fault), so the flow was set to one thread. In the signoff run in .ci/run on a clean clone of 5813c92 it then started 23 minutes into the spec stage, beside a load of about twelve runs on 8 cores, and was still in its timing at the bench's 20-minute time-out, so the six flow rows gave no value and the run ended in SIGNOFF ERROR. The flow then went back to four threads, which finished in 9.5 to 11 minutes of wall time in every CI run.

## One thread on two cores

On a machine of 2 cores signoff runs two benches at a time and gives each one core, so the flow runs on one thread. ORFS gets NUM_CORES=1 and every OpenROAD run of the flow script gets `-threads 1` (`--threads` remains for runs by hand). The bench's time-out is 30 minutes, because one thread takes about 15 minutes of wall time on a loaded machine and the 20 minutes that timed out before leave too little for a slower core.

A run of `signoff sim signoff/thrisk.toml flow -j 1` on ec81c53 (routed layout with extracted parasitics) gave the figures of the CI run of a33e95f on four threads (setup 4.23 ps, hold 7.09 ps, 0 violations, 5% derate, 640 ps and a latest ser_d arrival of 279.049 ps), with 1,290.2 µW of logic power at typical. It cost 882 CPU s (bench_cpu_s 881.7) and 884 s of wall time beside other work at a load average of 7 to 10 on 8 cores. ORFS took 856 s of it, the detailed router 610 s (417 violations after its first pass, 0 after the fourth) and the global route 103 s. The timing at both corners took 14 s and the power 12 s.

## The word-period fault

The fault tests/faults/flow_word_period.patch used to rerun the whole flow to print the period that its patch typed (13.4 CPU minutes in the CI run of a33e95f). The period is known once OpenSTA has read the SDC, so the flow's synthesis stage, `python3 flow/flow.py --stage synth`, runs as a bench of its own (flow_synth). It synthesises the logic, reads the SDC and the derate into OpenSTA on the synthesised netlist at the slow corner, and prints ser_period_ps and derate_pct from that session's report. The project's row flow_synth_period holds its period to 640 ps, and the fault is aimed at that row, so its rerun synthesises and never places or routes. On ec81c53 the stage printed 640 ps and 5% on a clean clone (29.7 CPU s and 32 s of wall time) and 1280 ps on a clone with the patch applied (25.4 CPU s and 27 s).
