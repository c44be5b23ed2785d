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
| startup.sp | rstsync and dividers of ser16to4 | clk_ser starts on the 9th ck0 edge after rst_n is seen high, at both releases and with ck0 held high and held low for 1 µs |
| ser16to4.sp | ser16to4 | no lane error in 48 compared bits |
| ffemux.sp | ser16to4 and ffemux | no error on main, pre and post over at least 90 bits, and positive setup and hold at all twelve retiming latches |
| driver.sp | driver | at least 360 mVppd into 100 Ω at code 7 with the FFE off, and a 20% to 80% pad edge under 15 ps |
| pdstep.sp | predrv and sstslice | the pull-up moves by less than 0.1% while pd_code steps from 0 to 15, and the pull-down reaches 50 Ω at a code within 0 to 15 |
| zcal.sp | zcal | 4 of 4 trimmed decisions and 4 of 4 decisions at ±1 mV right, a trim reaching ±70 mV, and a replica pull-up that reaches 200 Ω at a code within 0 to 15 |
| benches/replica.py | zcal and driver | at least 1.5 steps from each rail for the unquantised codes, and the replica within 1.4% of the driver's leg |

The zcal.sp code is taken from rext at codes 7 and 8 with the conductance taken as linear in the code, without trim. benches/replica.py gives the code range as the loop sees it: the comparator trimmed at the other temperature end, a residue from zero to one full 2.5 mV trim step on the side where it acts, and the pull-down taken against both codes of the pull-up's dither pair.

## Results

The startup, ser16to4, ffemux and zcal runs (16) passed, in 41.0 CPU minutes of ngspice, four at a time.

| Case | Start, restart, held high, held low cycles | ck0 to clk_ser | Lane errors | Lane edges after ck0 | Result |
|---|---|---|---|---|---|
| ss_cold | 9, 9, 9, 9 | 1537 ps | 0 | 40 to 50 ps | pass |
| ff_hot | 9, 9, 9, 9 | 1518 ps | 0 | 33 to 40 ps | pass |
| ss_rlow | 9, 9, 9, 9 | 1546 ps | 0 | 44 to 56 ps | pass |
| ff_rhigh | 9, 9, 9, 9 | 1505 ps | 0 | 27 to 33 ps | pass |

| Case | Errors (main, pre, post) | Bits | Worst setup | Worst hold | Single bits at main | Result |
|---|---|---|---|---|---|---|
| ss_cold | 0, 0, 0 | 126 | 48.5 ps (pre1) | 69.5 ps (post0) | 37.6 to 41.2 ps | pass |
| ff_hot | 0, 0, 0 | 126 | 56.2 ps (pre1) | 61.9 ps (post0) | 39.2 to 40.5 ps | pass |
| ss_rlow | 0, 0, 0 | 126 | 46.3 ps (pre1) | 71.4 ps (post2) | 35.3 to 42.9 ps | pass |
| ff_rhigh | 0, 0, 0 | 126 | 61.0 ps (pre1) | 57.4 ps (post0) | 39.3 to 40.7 ps | pass |

| Case | Decisions (trim, 1 mV) | Trim step, range | Pull-up code at 200 Ω, untrimmed | Result |
|---|---|---|---|---|
| ss_cold | 4/4, 4/4 | 2.375 mV, −76 to 74 mV | 12.3 | pass |
| ff_hot | 4/4, 4/4 | 2.375 mV, −76 to 74 mV | 3.3 | pass |
| ss_rlow | 4/4, 4/4 | 2.375 mV, −76 to 74 mV | 5.2 | pass |
| ff_rhigh | 4/4, 4/4 | 2.625 mV, −84 to 81 mV | 10.6 | pass |

## Code range

`python3 -m benches.replica --case tt --case ss --case ff --crossed` (make target replica-crossed, schematic, no mismatch) takes both temperature ends at every case, so ss_cold gives the same figures as ss. It took 7.3 CPU minutes.

| Case | Trims at 0, 100 °C | Pull-up code, 0 °C | Pull-down code, 0 °C | Pull-up code, 100 °C | Pull-down code, 100 °C | Steps to a rail | Replica against driver |
|---|---|---|---|---|---|---|---|
| tt | 32, 32 | 6.77 to 7.18 | 6.09 to 8.11 | 7.33 to 7.76 | 6.80 to 8.23 | 6.09 | 0.21% |
| ss | 32, 32 | 11.60 to 12.09 | 10.86 to 12.87 | 12.44 to 12.93 | 11.52 to 13.02 | 1.98 | 0.34% |
| ff | 32, 31 | 2.08 to 2.42 | 2.15 to 3.53 | 2.74 to 3.10 | 1.92 to 3.94 | 1.92 | 0.15% |
| ss_cold | 32, 32 | 11.60 to 12.09 | 10.86 to 12.87 | 12.44 to 12.93 | 11.52 to 13.02 | 1.98 | 0.34% |
| ff_hot | 32, 32 | 2.46 to 2.81 | 1.93 to 3.29 | 2.89 to 3.25 | 2.12 to 4.15 | 1.93 | 0.20% |
| ss_rlow | 32, 32 | 3.91 to 4.28 | 2.98 to 5.00 | 4.76 to 5.14 | 3.58 to 5.57 | 2.98 | 0.60% |
| ff_rhigh | 32, 32 | 9.96 to 10.42 | 9.48 to 11.53 | 10.33 to 10.79 | 10.06 to 11.55 | 3.45 | 0.08% |

Every crossing lies inside the range of the locked corners, so no crossing sets a new end of the code range. The locked ss and ff corners set both ends, each about 1.9 steps from its rail.

## Bench settings

The first operating point of zcal.sp failed at tt, ff and ss_cold, and that of the replica deck (since replaced by benches/replica.py) at ss_cold, because gmin and source stepping fail on nodes between two off fins. zcal.sp then printed a trim step of 1000 mV and no rext at code 7 after 2.5 to 5.5 CPU minutes. Both decks now carry `.options klu rshunt=1e10`, the shunt that pdstep.sp already had. Where the runs without it converged, the shunt moved the trim range by 0.02 mV at most and the replica at ss by 0.004 Ω. Two measures of the decks read the wrong edge after the `uic` start: zcal.sp's clk_to_q_ps (about −1364 ps at the ss cases), which now pairs the clock edge and the output edge of one decision, and ffemux.sp's clock_delay_ps (−135.6 ps at ss_cold).

## Observations

The single bits at the main output of ffemux.sp spread from 35.3 ps to 43.0 ps at the locked ss corner and at ss_rlow, against the 40 ± 2 ps that the retiming design aims for. A run of the same deck at ss with the main stream and the four buffered phases written out (a diagnostic run, not committed, schematic) put the phases within 0.4 ps of quadrature, so the spread comes from the mux4 output, whose edges take 14 ps (20% to 80%) at 100 °C. An edge that follows a single bit crosses mid-supply 2 to 3 ps earlier than one that follows a longer run, and falling edges lag rising ones by 1.2 to 2.1 ps. The streams carry no error and every retiming latch keeps more than 46 ps of margin, so the block passes its bench. The crossings do not widen the spread (ss_cold gives 37.7 ps to 41.3 ps).
