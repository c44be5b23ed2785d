# Comparator threshold in a decision train

The plant takes the comparator's threshold from block simulations of refdiv, trimdac, the input select and the StrongARM (benches/plant.py). A first decision from a settled operating point flips at an input difference of -0.019 mV at 0 °C and -0.017 mV at 100 °C (tt, 0.70 V), with vthsigma at 0.

In a train at word/2 (2.56 ns a decision) the threshold sits about 0.6 mV higher. At tt it is 0.578 mV after a decision of 1 and after a decision of 0 at 0 °C, and 0.675 mV after a 1 and 0.698 mV after a 0 at 100 °C. The search resolves 23 µV, and two runs that differed only in the tie-off resistance of the static inputs moved single thresholds by one such step, so the shift toward the previous decision at tt is within the resolution. At ss it is larger, 0.63 mV after a 1 and 0.82 mV after a 0 at 0 °C. In every case the shift common to both signs is the larger part. The plant keeps the two thresholds of the loop as measured (loop_after_one_v and loop_after_zero_v) rather than a symmetric memory. The first pull-up decision of a window follows 196 idle words and takes the threshold of a first decision.

At word/8 (10.24 ns) a bisection of the second decision of a train at 0 °C put the threshold at 0.016 mV after a 1 and after a 0, within 0.04 mV of a first decision. The trim's decisions therefore take the threshold of a first decision, and the memory_trim_v field holds the input residue at word/8, below 1 µV.

An earlier estimate took the memory from the input difference at the comparator just before each clock edge. At word/2 it gave 0.016 mV of shift toward the previous decision and missed the common shift entirely, so the loop thresholds are found by bisection on the decision itself (8 steps, a 23 µV resolution).

A train whose input lies within a few microvolts of the threshold can stop on a time step too small while the latch resolves, and so can a train at ff 0 °C. The bench runs such a deck once more with the default solver and a 3 ps step before it fails. At ff both trains took that second run, and the characterisation took 319 CPU s against 124 s at tt and 119 s at ss.

## Step limit of the comparator decks

The decks above ran with a 10 ps step limit. At ff the deck of word/2 trains, rerun alone with 10, 5 and 3 ps limits (klu, 2 fF on the tie nets), gave:

| Limit | After a 1, 0 °C | After a 0, 0 °C | After a 1, 100 °C | After a 0, 100 °C | CPU |
|---|---|---|---|---|---|
| 10 ps | 1.575 mV | 0.497 mV | 0.397 mV | 0.351 mV | 52 s |
| 5 ps | 0.403 mV | 0.403 mV | 0.491 mV | 0.491 mV | 107 s |
| 3 ps | 0.403 mV | 0.403 mV | 0.491 mV | 0.491 mV | 144 s |

The 10 ps limit read a shift of 1.1 mV toward the previous decision that the finer limits do not see, and the first-decision threshold moved from 0.078 mV at 5 and 3 ps to 0.36 mV at 10 ps. The word/8 train stopped on a time step too small at 0 °C with 10 ps and ran at 5 ps. The comparator decks of the plant now take a 5 ps limit, and the tt and ss figures of the earlier paragraphs, read at 10 ps, are superseded by the next characterisation.

The decks also stalled at ff on a time step too small at node hi, the tie net of the static inputs, which had only gate capacitance behind its 200 ohm. With 2 fF on each tie net, as a register output and its route have, the word/2 train at ff ran first time with klu.

## Held train clocks and narrow searches

Most of the trains' time went into idle stretches at the 5 ps limit, while the limit was needed only through the comparator's regeneration. The train clocks are now PWL sources that repeat their high level 5, 10, 15, 20, 25, 35, 45 and 65 ps after each rising edge. Each repeat is a breakpoint, after which ngspice cuts its step, so the regeneration is taken in steps of a picosecond or two whatever the limit. With that clock the word/8 train runs at a 20 ps limit and the word/2 train at 10 ps.

Each search also starts on a part of its window, on the grid of the bisection of the whole window, so its result is the whole search's result whenever the threshold lies in that part. The first-decision search covers 16 steps of 15.6 µV on either side of zero, the search after a 1 covers 16 steps below the first-decision threshold and 48 above it (0.38 mV below to 1.13 mV above), and the search after a 0 covers 16 steps about the bracket found after the 1. When every decision of such a search comes out alike, the whole window is searched as before, so a threshold outside the narrow part costs that search's runs and no more.

At ff (one run each, `python3 -m benches.plant --corner ff`, schematic, a shared machine):

| Deck | Before | After | Figures |
|---|---|---|---|
| first-decision threshold | 22 runs, 30 CPU s | 10 runs | −0.0267 and −0.0167 mV, unchanged |
| word/8 train | 5 ps, 58 CPU s in CI | 20 ps with the held clock, 22 CPU s | residue 0.06 µV at 0 and 100 °C, unchanged |
| word/2 train | 32 runs at 5 ps, 132 CPU s in CI | 20 runs at 10 ps with the held clock | 0.383, 0.383, 0.487 and 0.487 mV against 0.383, 0.383, 0.487 and 0.511 mV |

The threshold after a 0 at 100 °C moved by one bisection step (23 µV), the search's resolution. The same level, 0.4989 mV, decided 0 at 5 ps and 1 with the held clock at 10 ps, so the change comes from the step and not from the narrow search. With the whole search after a 1 (24 runs) the word/2 train took 71 CPU s. The plant's part of the characterisation at ff took 111.8 CPU s against 300.7 s before (the same command on the commit before, with its decks run one after another), and the trim, codes and dither pairs that the plant settles to did not change.
