# Mismatch impedance bench: run time and the printed sigma

A zout run at one temperature end costs 520 to 600 CPU s for 16 seeds. The driver runs take close to half of it, the zcal sessions close to a third and the trim decks an eighth. Five things failed or were found wrong while the run time was cut, all on the transistor schematic. The diagnostic decks were run in a scratch folder and are not committed.

## Where the time goes

A decision of the zcal session is an operating point by source stepping and a transient of about 155 iterations. The operating point takes about 76 iterations at ss 100 °C, 256 at ff 0 °C and 87 to 316 at tt 0 °C, by die and code. An iteration costs about 8 ms, nearly all of it in the BSIM-CMG evaluation of the 553 transistors, while the matrix solve takes under 1% of the run. klu, a direct Newton start ahead of the stepping and a 1 Gohm shunt gave the same decisions at 10.7, 12.1 and 8.4 CPU s against 8.9 CPU s for the session of seed 101 at ss 100 °C. At tt 0 °C gmin stepping ahead of the source stepping took 290 iterations an operating point against about 200, and fixed source steps (srcsteps 4 or 10) failed the operating points after 1,720 iterations each. The options are unchanged.

Node sets from the block without mismatch at the same codes and trim brought the operating point of seed 102 at tt 0 °C to 7 iterations by a direct Newton start, against 87 by source stepping. Source stepping had stopped 25 µV from the solution at a relative tolerance of 1e-7 at rext, while the node sets gave that solution to six digits. With node sets from a neighbouring code that changed four bits (7 to 8), or from another trim, the operating point fell back to source stepping after 418 and 187 iterations. Node sets hold for a whole run and a session walks through codes and trims, so the session keeps source stepping.

The clock of a decision first rose 50 ps after the operating point, and the transient ran to 0.3 ns for a read at 0.25 ns. Nothing moves before the edge and nothing is read after 0.25 ns, so the edge now comes at 10 ps and the run stops at 0.215 ns, 5 ps after the read. The time from the edge to the read is still 200 ps. Seeds 101 and 102 gave the same trims, code pairs and leg impedances as before at ss 100 °C and at ff 0 °C, at 24.2 and 29.9 CPU s a seed against 28.1 and 34.9 at ss 100 °C.

A driver run is one operating point of 6,840 equations in 9 iterations, 1.45 s of matrix load out of 1.84 CPU s. Most of the load is the node sets. In every iteration that holds them, ngspice clears the row of each of the 1,394 node sets by looking up every node of the circuit in that row.

## States of the driver in one DC sweep

Each state of a seed is its own driver run, with its own node sets, because an operating point after a code bit was altered fell back to homotopy (design note "Mismatch impedance bench: seeds, operating points and decision steps"). A DC sweep was then tried that walks one run through the eight states of seed 101. A swept source set each code bit and the data input through a piecewise-linear function, with two or more intermediate points on every change, and the 100 µA step into txp came at two points inside each state. The four states with data high gave txp and txn to six digits as the separate runs did. But at every code change the Newton iteration from the previous point failed and ngspice fell back to gmin stepping, so the four states cost 114 CPU s. The change of the data input failed gmin stepping even with 20 intermediate points, because the tap select and pre-driver switch over at a step of the input. A 1 Gohm or 100 Mohm shunt did not help. The separate runs were kept.

Node sets on the slices 0 to 7, 0 to 3 or 0 alone (with txp and txn) sent the operating point to gmin stepping, at 9.7, 10.6 and 14.5 CPU s against 1.8 CPU s with node sets on all 16 slices.

## Printed sigma

vth_sigma_mv was printed as the requested 10 mV, while the offsets read back from the decks gave 9.56 mV pooled over 16 seeds at tt 0 °C in the signoff run of ccae44a. Only the comparator's trim path and its load were drawn in Python, and the rest were ngspice's agauss draws. The bench now draws every transistor of the zcal session and of the driver in Python (3,211 devices a seed) and scales each die to a sample sigma of exactly 10 mV about a mean of zero. Every deck sets all of its devices by alter and prints all of them back, and vth_sigma_mv is the pooled sigma of the values printed by the zcal sessions and the driver runs. Setting and printing the 2,656 devices of a driver run costs no measurable time.

The first version read each printed value with its own search of the log, and two seeds at ss 100 °C took 128 CPU s against 74 CPU s with one pass over the log.

## Decks without mismatch

The walk-start deck and the one-slice deck that seeds the driver's node sets are meant to be free of mismatch. They used the corner header, whose vthsigma of 10 mV gave every device an agauss draw at seed 1. They now set vthsigma to zero.

## Runs

The runs were `python3 -m benches.zout --corner ss --temp 100` and `--corner tt --temp 0`, on a machine shared with other runs (load average about 5 on 8 cores). All CPU figures are in seconds.

| Bench | Corner | Seeds | Trim decks | Walk-start deck | Seed runs | Whole bench |
|---|---|---|---|---|---|---|
| 66cd52d | ss 100 °C | 2 | 12.8 | 9.0 | 63.0 | 87.0 |
| this bench | ss 100 °C | 2 | 8.5 | 7.0 | 57.7 | 76.3 |
| this bench | ss 100 °C | 16 | 65.2 | 6.3 | 441.2 | 522.8 |
| 66cd52d | tt 0 °C | 16 | 85.6 | 12.4 | 482.9 | 585.0 |
| this bench | tt 0 °C | 16 | 69.5 | 10.7 | 505.6 | 595.5 |

The shorter decision saves a fifth of the transient, but at tt 0 °C the operating points of the new dies took more source steps than those of the old ones. On the same die, seed 101's session at tt 0 °C fell from 2,084 to 1,880 iterations (13.1 to 10.9 CPU s), with the same 936 iterations in its six operating points. The old die of seed 101 had needed 611.

The 16-seed run at ss 100 °C gave legs of 47.82 to 52.21 Ω, pull-up pairs from 12 to 14, pull-down pairs from 11 to 14 and trims from 21 to 37, with 29 of 48 pairs at their predicted start and no run repeated with the fallback options. The dies differ from those of earlier runs, because every device is now drawn in Python and scaled.
