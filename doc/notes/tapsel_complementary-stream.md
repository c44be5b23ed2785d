# Tap selector crossing spread and the complementary streams

Each mux4 drives its stream in both polarities. The data inverters put the bit onto x and, through inverters of their own, its complement onto a second shared node xb, and the same slot pulses open the gates onto both. Two equal output chains drive y and yb, so ffemux gives main and mainb, pre and preb, post and postb. The tap selector passes main or the complement of a tap to ysel and the other polarity to ybsel, so y and yb each follow one polarity gate and two inverters. The selector has no stream inverter, and the cross-coupled pair on ymid and ybmid stays.

| Block | Stream ports, in order |
|---|---|
| mux4 | y, yb |
| ffemux | main, mainb, pre, preb, post, postb |
| driver, slice, tapsel | main, mainb, pre, preb, post, postb |

## Cause

The selector had taken each stream in one polarity and made the other with a stream inverter, so every stream reached one output through one stage more than the other (stream inverter, second inverter, polarity gate, mid inverter and output driver on the long path). At ss with doubled wire loads the crossings of y and yb spread by 6.33 ps after the slot pulse change, against 5 ps. An edge after a single bit crossed earlier than one after a run, and the largest step of that interference was at ybmid, where the cross-coupled pair fought a partly swung input from the short path.

## Local attempts

Each row is `python3 -m benches.datapath --corner ss --set wireload=2` on de9949b with a trial tap selector (not committed, schematic), every leg enabled, pre 1 and post 4.

| Change in the tap selector | Crossing spread | Smallest swing | Mux and pre-driver energy |
|---|---|---|---|
| none | 6.33 ps | 0.901, pre-driver gate gp1 of slice 15 | 82.4 fJ/bit |
| second stream inverters 6 p, 4 n fins | 5.53 ps | 0.897, gp1 of slice 15 | 83.5 fJ/bit |
| second stream inverters 8 p, 6 n fins | 5.49 ps | 0.901, ysel of slice 0 | 85.2 fJ/bit |
| first stream inverters 6 p, 4 n and second 8 p, 6 n | 7.63 ps | 0.881, gp1 of slice 1 | 86.4 fJ/bit |
| cross-coupled pair 1 fin | 7.22 ps | 0.891, gp1 of slice 15 | 80.6 fJ/bit |
| cross-coupled pair 3 fins | 11.38 ps | 0.799, ybmid of slice 1 | 84.6 fJ/bit |
| short-path polarity gates 3 fins | 8.17 ps | 0.875, ybmid of slice 1 | 83.1 fJ/bit |

Larger second stream inverters took about 0.8 ps off the spread but loaded the select nodes, and a stronger short path or pair let the pair out-vote the input. No local change came near 5 ps.

## Complementary streams

The runs below are the same bench at the same corner on 1e32d65, with the trial cells named (not committed, schematic).

| mux4 output stage | Tap selector | Crossing spread | Smallest swing | Energy |
|---|---|---|---|---|
| 18 p, 13 n fins (as before) | as now | 24.55 ps | main 0.84, y of slice 1 0.67 | no figure, a pull-down gate lost its edge |
| 36 p, 26 n fins, 12 p, 10 n ahead of it | as now | 3.69 ps | 0.911, xb of the pre mux | 81.3 fJ/bit |
| 45 p, 32 n fins, 14 p, 11 n ahead of it | as now | 3.17 ps | 0.912, xb of the pre mux | 82.2 fJ/bit |
| 36 p, 26 n fins | no cross-coupled pair | 4.89 ps | 0.882, gp1 of slice 1 | 78.1 fJ/bit |
| 36 p, 26 n fins | 3-fin polarity gates | 4.47 ps | 0.904, ysel of slice 1 | 82.3 fJ/bit |

The stream wire now charges the select nodes of every slice on that stream through the polarity gates, 11 of them on main, so the output stage had to double. The 36 and 26-fin stage was kept, because the larger one spends 0.9 fJ a bit for 0.5 ps.

With its data inverters fed from db, xb reached only 0.890 of the rail at ss with doubled wire loads against 0.906 on x. When a slot opened, x shared its charge with db, and the dip on db reached the complement's inverter. Each complement inverter now takes the bit through a 2-fin inverter of its own, and x and xb both reach 0.912. The bit still settles on the complement 44 ps ahead of the slot at that corner. These figures, and the pulse sizes below, come from ffemux alone with the datapath bench's clocks, lanes and bit pattern (a diagnostic deck, not committed, schematic).

## Slot pulses on two gates

Each pulse now drives two gates, so the pulse inverters and gates were sized again. The overlaps of one run spread by only 0.1 to 0.2 ps, against 0.8 to 0.9 ps before, because the two gates of a slot pass complementary bits and their gate charge no longer depends on the data. What is left moves with the corner. The two pulses of a slot hardly load each other's gates, so each was sized on its own. Overlaps at the conduction level, a gap negative:

| n-gate pulse: inverter, nand series pair, holding p, closing p | Routing corner | ff |
|---|---|---|
| 6 p 6 n, 3 and 3, 2, 4 | 0.1 to 0.3 ps | |
| 6 p 5 n, 3 and 3, 2, 4 | 1.6 to 1.7 ps | |
| 6 p 5 n, 3 and 3, 3, 4 (as now) | 1.1 to 1.2 ps | −0.1 to 0.1 ps |
| 8 p 5 n, 3 and 3, 3, 5 | −0.8 to −0.7 ps | −0.8 to −0.7 ps |
| 10 p 5 n, 4 and 3, 3, 5 | 2.7 to 2.8 ps | 0.9 to 1.0 ps |

| p-gate pulse: inverter, nor series pair, holding n, closing n | Routing corner | ff |
|---|---|---|
| 9 p 8 n, 4 and 4, 1, 3 | −2.1 to −1.9 ps | |
| 9 p 9 n, 4 and 4, 1, 3 | −1.7 to −1.5 ps | |
| 8 p 11 n, 4 and 4, 1, 3 | 0.2 to 0.4 ps | 2.5 to 2.6 ps |
| 9 p 8 n, 5 and 5, 1, 3 | 3.0 to 3.1 ps | 3.1 to 3.2 ps |
| 9 p 8 n, 5 and 5, 2, 3 | 2.6 to 2.8 ps | 2.9 to 3.0 ps |
| 9 p 8 n, 5 and 5, 1, 4 | −1.1 to −1.0 ps | 0.8 to 0.9 ps |
| 9 p 8 n, 5 and 4, 1, 3 | 0.5 to 0.7 ps | 2.1 to 2.2 ps |
| 9 p 8 n, 4 and 5, 1, 3 | 0.6 to 0.7 ps | 2.0 to 2.1 ps |
| 9 p 8 n, 4 and 5, 2, 3 (as now) | −0.1 to 0.1 ps | 1.7 to 1.8 ps |

The series pairs are listed opening device first. The sizes now in mux4 gave 0.3 to 0.4 ps (n gates) and 1.7 ps (p gates) at tt, and 1.1 to 1.2 ps and 0.2 to 0.4 ps at ss.

## Results

From `python3 -m benches.datapath --corner C [--set wireload=2]` on 1e32d65, schematic, against de9949b (the slot pulses alone) and b74a96e.

| Figure | tt | ss | ff | ss, wireload 2 |
|---|---|---|---|---|
| Smallest swing | 0.957 | 0.920 | 0.968 | 0.911 |
| Node with it | ybsel, slice 1 | x, pre mux | gn3 of slice 15 | xb, pre mux |
| Tap selector crossing spread | 0.77 ps | 2.47 ps | 0.52 ps | 3.69 ps |
| Spread on de9949b | 1.73 ps | 4.07 ps | 1.24 ps | 6.33 ps |
| Spread on b74a96e | 1.91 ps | 4.33 ps | 1.48 ps | 6.67 ps |
| Overlap at conduction level | 1.75 ps | 1.20 ps | 1.83 ps | 1.21 ps |
| Gap at conduction level | 0 | 0 | 0.05 ps | 0.10 ps |
| Overlap and gap at half supply | 0, 2.56 ps | 0, 3.96 ps | 0, 2.24 ps | 0, 4.76 ps |
| Width at conduction level | 40.3 to 41.8 ps | 40.2 to 41.2 ps | 40.0 to 41.9 ps | 39.9 to 41.2 ps |
| Width at half supply | 37.4 to 38.9 ps | 36.1 to 37.2 ps | 37.8 to 39.6 ps | 35.3 to 36.6 ps |
| Leg order at conduction level, half supply | −3.98, 0.03 ps | −4.94, 0.58 ps | −3.56, −0.28 ps | −4.91, 0.87 ps |
| Mux and pre-driver energy | 89.0 fJ/bit | 75.1 fJ/bit | 111.2 fJ/bit | 81.3 fJ/bit |
| Energy on b74a96e | 87.3 fJ/bit | 74.0 fJ/bit | 109.1 fJ/bit | 80.3 fJ/bit |
| Bench CPU time | 309 s | 291 s | 332 s | 291 s |

The leg order is set in the pre-driver and did not move.

## Tap gates at one fin

The lane at ss on 1e32d65 read a 127-bit eye of 92.65 mV against 99.1 mV on the cells before the complementary streams, with agreement 10.98% against 2.96% (`python3 -m benches.lane --corner ss`, schematic). The main stream carries the select nodes of the main slices, 11 of 16 at pre 1 and post 4, and a tap stream those of 1 to 4 slices, so with 2-fin polarity gates on every stream the main slices trailed the tap slices by 4 to 5.5 ps at ss. The polarity gates of the pre and post streams now have 1 fin, so a tap slice lags its lightly loaded stream about as much as a main slice lags the main stream. The gates of main keep 2 fins.

| Figure | tt | ss | ff | ss, wireload 2 |
|---|---|---|---|---|
| Smallest swing | 0.952 | 0.920 | 0.970 | 0.908 |
| Tap selector crossing spread | 0.70 ps | 2.21 ps | 0.49 ps | 3.25 ps |
| Overlap at conduction level | 1.75 ps | 1.20 ps | 1.83 ps | 1.21 ps |
| Mux and pre-driver energy | 88.23 fJ/bit | 74.52 fJ/bit | 110.37 fJ/bit | 80.72 fJ/bit |
| Bench CPU time | 282 s | 266 s | 312 s | 265 s |

These are `python3 -m benches.datapath --corner C [--set wireload=2]` on 1e32d65 with the 1-fin tap gates (schematic, before the pre-driver's lvt turn-on devices were merged in). In the signoff run in .ci/run on a clean clone of 2475486, with the pre-driver's lvt turn-on devices, the datapath bench gave a spread of 0.62, 2.21 and 0.38 ps at tt, ss and ff and 3.28 ps at ss with doubled wire loads. The lane in that run carried its 127 bits without error at every corner, and its 127-bit eye at ss was 103.2 mV with agreement 0.04%, and 98.74 mV with agreement 2.43% at ss with doubled wire loads (schematic).

