# Mismatch impedance bench: one process and one decision a run

The zout bench ran its seeds in two worker processes beside the one core that signoff gives a bench. It now runs as one process, with every deck one after another, and the seed decks were made cheaper so that the run costs less than before despite the pair decks that it now also runs (design note "Mismatch impedance bench: the plain draw and the input pair at three sigma"). The figures below are from the schematic. Single decks were replayed alone in a scratch folder and are not committed.

## Where the time went

On a33e95f a run at ss 100 °C cost 461.0 CPU s: 57.1 s of trim decks, 7.9 s of walk-start prediction and 388.2 s of seed runs. A seed cost about 7.7 s in its zcal session and 14.6 s in eight driver runs of 1.83 s each.

A driver run (seed 101, codes 12 and 11, data high) solves 6,369 equations with 43,246 non-zeros in 10 iterations. Its 1,394 node sets cost about 0.25 s in each of the first three or four iterations, because ngspice clears the row of every node set by looking up each node of the circuit in it, and they make up about 0.9 s of the 1.18 s of matrix load. Reading back the 2,464 offsets cost another 0.43 s, about 0.17 ms a device in a deck of that size, while parsing the deck costs 0.10 s. Without the read-back the run took 1.40 CPU s.

A zcal session of six decisions (seed 101) took 1,482 iterations at ss 100 °C, 531 of them in the operating points by source stepping (88 a decision) and 951 in the transients, and 2,124 iterations at tt 0 °C, with 1,176 in the operating points (196 a decision). A decision's transient takes 59 time points, nearly all at the 5 ps step limit, so the transients were left as they are.

## Changes

Read-back. The first decision and the first driver run of a seed read back every device, and the others every 64th device and the last. Every run of a seed writes the same alter lines from the same die, and the pooled sigmas use the full read-back.

Pull-down starts. A pull-down walk starts at the nominal prediction moved by the seed's pull-up pair against the predicted one, because the pull-down is matched to the replica at that pair. At ss 100 °C this cut the walk decisions of the sixteen seeds from 115 to 105. A start changes only the number of decisions, never the pair.

One decision a run. Each code decision is its own ngspice run of the zcal block, started from node sets: the nodes of the block without mismatch at trim 32 and the same codes and select, with the ladder and the reference taken from the trim path without mismatch at the seed's trim, and the trim pins set to the seed's code. The operating point then converges by Newton's method in 6 iterations, where source stepping took 88 at ss 100 °C and 196 to 320 at tt 0 °C. The block's nodes come from the walk-start deck, which prints every node at each of its DC points, and a state it did not visit gets its own deck once a run. A decision run costs about 0.95 CPU s, of which 0.89 s is the transient. At tt 0 °C the six decision runs of seed 105 took 6.5 CPU s against 10.5 s for its session. A run that still fails is repeated with klu and the whole homotopy, as before, and fallback_runs counts it. `--whole-block` keeps the session with its own trim and predicted starts.

## Attempts that did not work

| Attempt (single deck, schematic) | Result |
|---|---|
| Driver on Sparse instead of KLU | 2.69 CPU s against 1.83 s |
| Driver node sets on mid-level nodes only (338) | 373 iterations, 10.5 s |
| Driver node sets on rail-level nodes only (962) | 17 iterations, 3.6 s |
| Driver without the node sets of the output legs, the pre-drivers, the tap selector or the leg gates (978, 914, 1,058, 978) | 12, 179, 258 and 453 iterations, 2.0, 9.9, 10.5 and 65.9 s |
| Driver without node sets under 1 mV or under 20 mV (898, 834) | 266 and 361 iterations, 11.0 and 15.4 s |
| Driver node sets equal to its own solution | 7 iterations and 1.01 s of load against 10 and 1.18 s |
| Driver from `.ic` with `uic` and a long transient (gear, or backward Euler at 100 ns steps) | the same six digits, 3.1 to 4.9 s |
| Three seeds at one driver state in one run | 5.30 s against 5.49 s for three runs, because alters and read-backs after an analysis cost about 0.3 s a seed |
| `show all : delvtrand` in place of the read-back | one pass at no cost, but device names are cut at 21 characters, so values cannot be matched to devices |
| Session at tt 0 °C with gmin stepping ahead of source stepping | 1,303 operating-point iterations against 1,176, the same decisions |
| Session at tt 0 °C with node sets on the trim path alone, from the seed's trim deck | 2,103 (source stepping) and 1,370 (whole homotopy) operating-point iterations against 1,488, 20.7 and 17.1 s against 10.7 s |
| Decision at tt 0 °C from the node sets of a neighbouring state of the same die: codes 7 to 8, pull-up to pull-down select, pull-down 7 to 6 | 504, 849 and 805 iterations for two operating points, against 380, 570 and 585 by source stepping |
| Decision from the block at trim 32 with the ladder at the seed's trim but the trim pins at 32 | 395 to 429 iterations against 320, until the pins were set to the seed's code (6) |
| Decision transient with the clock edge at 0 ps, or a 5 ps print step | 56 and 58 time points against 59 |

## Runs

Each run is `python3 -m benches.zout --corner C --temp T` on the schematic. The machine was shared with other runs, whose load moves CPU figures by several percent. The a33e95f and 34d556f runs at ss 100 °C marked "side by side" ran at the same time, with the older bench's workers set to one.

| Bench | Corner | Whole bench | Pair decks | Trim decks | Walk starts | Seeds |
|---|---|---|---|---|---|---|
| a33e95f | ss 100 °C | 461.0 | | 57.1 | 7.9 | 388.2 |
| a33e95f | tt 0 °C | 470.8 | | 66.8 | 9.4 | 387.4 |
| a33e95f, side by side | ss 100 °C | 438.4 | | 58.9 | 10.0 | 361.8 |
| 5f37d35, one process and the pair decks | ss 100 °C | 473.2 | 20.8 | 63.4 | 8.6 | 378.5 |
| 428c8a9, read-back and starts | ss 100 °C | 399.4 | 18.0 | 57.2 | 8.2 | 314.1 |
| 428c8a9 | tt 0 °C | 436.3 | 18.5 | 54.2 | 8.7 | 353.0 |
| 34d556f, one decision a run | tt 0 °C | 429.8 | 18.9 | 67.8 | 10.1 | 331.4 |
| 34d556f, side by side | ss 100 °C | 407.4 | 23.7 | 58.2 | 7.7 | 316.7 |
| c15716c, states from the walk-start deck | ss 100 °C | 372.6 | 19.4 | 60.8 | 8.8 | 282.4 |
| c15716c | tt 0 °C | 336.2 | 16.2 | 46.2 | 8.2 | 264.2 |

On c15716c the seeds took 92.8 s of decision runs, 184.1 s of driver runs and 5.5 s of ladder, state and slice decks at ss 100 °C, and 80.9, 177.7 and 5.6 s at tt 0 °C, where the machine was quieter than for the a33e95f run. Every figure of the seeds was the same as on the first commit with the plain draw (5f37d35 at ss 100 °C, 428c8a9 at tt 0 °C). What remains is the driver's node sets, about 0.9 s a run and 115 s a bench, and the decision transients at their step limit.
