# Crossed corners

The locked corners pair slow transistors with a hot die, low supply and high resistors (ss), and fast transistors with a cold die, high supply and low resistors (ff). The specification's ranges (0.7 V ±5%, 0 to 100 °C, resistors ±15%) also allow the four crossings below, and each block's shortest bench is run once at each of them. Every figure in this document is from ngspice 45 on the transistor schematic. Unless a paragraph names another run, it was made by `python3 -m benches.crossed` (make target `crossed`), which keeps each run in build/crossed/<bench>.<case>/ and prints one table row a run.

| Case | Process | Supply | Temperature | rspread | Crossing |
|---|---|---|---|---|---|
| ss_cold | ss | 0.665 V | 0 °C | 1.15 | slow and cold |
| ff_hot | ff | 0.665 V | 100 °C | 0.85 | fast and hot at low supply |
| ss_rlow | ss | 0.665 V | 100 °C | 0.85 | low resistors against slow transistors |
| ff_rhigh | ff | 0.735 V | 0 °C | 1.15 | high resistors against fast transistors |

The serialiser, reset and retiming benches contain no resistor that rspread scales, so at ss_rlow and ff_rhigh they repeat the locked ss and ff corners (a run of ffemux.sp at the locked ss gave the same figures as at ss_rlow to the last digit).

## Pass criteria

| Bench | Block | A run passes when |
|---|---|---|
| startup.sp | rstsync and dividers of ser16to4 | clk_ser starts on the 9th ck0 edge after rst_n is seen high, at both releases |
| ser16to4.sp | ser16to4 | no lane error in 48 compared bits |
| ffemux.sp | ffemux | no error on main, pre and post over at least 90 bits, and positive setup and hold at all twelve retiming latches |
| driver.sp | driver | at least 360 mVppd into 100 Ω at code 7 with the FFE off, and a 20% to 80% pad edge under 15 ps |
| replica.sp | zcal replica | the replica within 1% of four driver slices |
| pdstep.sp | predrv and sstslice | the pull-up moves by less than 0.1% while pd_code steps from 0 to 15, and the pull-down reaches 50 Ω at a code within 0 to 15 |
| zcal.sp | zcal | 4 of 4 trimmed decisions and 4 of 4 decisions at ±1 mV right, a trim reaching ±70 mV, and a replica pull-up that reaches 200 Ω at a code within 0 to 15 |

The unquantised pull-up code is taken from rext at codes 7 and 8, where the replica of four pull-up legs meets the 200 Ω resistor at VS/2 as the loop compares it, with the conductance taken as linear in the code. The unquantised pull-down code is interpolated in conductance between the two of the sixteen pdstep resistances that bracket 50 Ω, with the leg at a quarter of the supply as in the driver's load. The impedance bench re-centres both legs later, so these codes show where the range stands at each case rather than the codes that the loop settles on.

## Results

All 28 runs passed. They took 20.9 CPU minutes of ngspice, two at a time.

| Case | Start, restart cycles | ck0 to clk_ser | Lane errors | Lane edges after ck0 | Result |
|---|---|---|---|---|---|
| ss_cold | 9, 9 | 1570 ps | 0 | 66 to 81 ps | pass |
| ff_hot | 9, 9 | 1538 ps | 0 | 50 to 61 ps | pass |
| ss_rlow | 9, 9 | 1579 ps | 0 | 70 to 89 ps | pass |
| ff_rhigh | 9, 9 | 1519 ps | 0 | 40 to 48 ps | pass |

| Case | Errors (main, pre, post) | Bits | Worst setup | Worst hold | Single bits at main | Result |
|---|---|---|---|---|---|---|
| ss_cold | 0, 0, 0 | 97 | 48.5 ps (pre3) | 69.5 ps (post0) | 37.7 to 41.3 ps | pass |
| ff_hot | 0, 0, 0 | 98 | 56.1 ps (pre3) | 61.9 ps (post0) | 39.2 to 40.6 ps | pass |
| ss_rlow | 0, 0, 0 | 97 | 46.3 ps (pre3) | 71.1 ps (post2) | 35.3 to 43.0 ps | pass |
| ff_rhigh | 0, 0, 0 | 98 | 60.8 ps (pre3) | 57.5 ps (post0) | 39.3 to 40.7 ps | pass |

| Case | Swing, code 7 | Pad edge | Pull-up, pull-down leg at code 7 | Result |
|---|---|---|---|---|
| ss_cold | 617 mVppd | 11.5 ps | 58.0, 57.6 Ω | pass |
| ff_hot | 716 mVppd | 9.6 ps | 42.9, 43.0 Ω | pass |
| ss_rlow | 685 mVppd | 11.8 ps | 47.6, 46.5 Ω | pass |
| ff_rhigh | 707 mVppd | 9.8 ps | 53.8, 54.2 Ω | pass |

| Case | Replica ratio | Pull-up change | Pull-down change | Decisions (trim, 1 mV) | Trim range | Pull-up code | Pull-down code | Result |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 1.0000 | 0.00% | 37.0% | 4/4, 4/4 | −76 to 74 mV | 12.6 | 11.9 | pass |
| ff_hot | 1.0000 | 0.00% | 37.0% | 4/4, 4/4 | −76 to 74 mV | 2.4 | 2.4 | pass |
| ss_rlow | 1.0000 | 0.00% | 36.9% | 4/4, 4/4 | −76 to 74 mV | 5.8 | 4.7 | pass |
| ff_rhigh | 1.0000 | 0.00% | 37.0% | 4/4, 4/4 | −84 to 81 mV | 9.5 | 9.7 | pass |

The replica ratio is one by construction, because replica.sp compares identical slices at the same operating point.

## Code range against the locked corners

The same pdstep and zcal benches were run at the locked corners (`python3 -m benches.crossed --bench pdstep --bench replica --bench zcal --case tt --case ss --case ff`, schematic).

| Corner | Pull-up code | Pull-down code | Steps to the nearer rail |
|---|---|---|---|
| tt | 6.9 | 6.7 | 6.7 |
| ss | 14.3 | 12.9 | 0.7 |
| ff | 1.3 | 1.5 | 1.3 |
| ss_cold | 12.6 | 11.9 | 2.4 |
| ff_hot | 2.4 | 2.4 | 2.4 |
| ss_rlow | 5.8 | 4.7 | 4.7 |
| ff_rhigh | 9.5 | 9.7 | 5.3 |

Every crossing lies inside the range of the locked corners, so the crossings set no new end of the code range. Note that the locked ss and ff corners leave less than the 1.5 steps to a rail that the design asks for. That is the known code-range repair of the leg step, which the impedance bench covers, and no crossing adds to it.

## Bench settings

The first operating point of zcal.sp failed at tt, ff and ss_cold, and that of replica.sp at ss_cold, because gmin and source stepping fail on nodes between two off fins. zcal.sp then printed a trim step of 1000 mV and no rext at code 7 after 2.5 to 5.5 CPU minutes. Both decks now carry `.options klu rshunt=1e10`, the shunt that pdstep.sp already had. Where the runs without it converged, the shunt moved the trim range by 0.02 mV at most and the replica at ss by 0.004 Ω. Two measures of the decks read the wrong edge after the `uic` start and were moved past the first nanosecond: zcal.sp's clk_to_q_ps (about −1364 ps at the ss cases) and ffemux.sp's clock_delay_ps (−135.6 ps at ss_cold).

## Observations

The single bits at the main output of ffemux.sp spread from 35.3 ps to 43.0 ps at the locked ss corner and at ss_rlow, against the 40 ± 2 ps that the retiming design aims for. A run of the same deck at ss with the main stream and the four buffered phases written out (a diagnostic run, not committed, schematic) put the phases within 0.4 ps of quadrature, so the spread comes from the mux4 output, whose edges take 14 ps (20% to 80%) at 100 °C. An edge that follows a single bit crosses mid-supply 2 to 3 ps earlier than one that follows a longer run, and falling edges lag rising ones by 1.2 to 2.1 ps. The streams carry no error and every retiming latch keeps more than 46 ps of margin, so the block passes its bench. The crossings do not widen the spread (ss_cold gives 37.7 ps to 41.3 ps).
