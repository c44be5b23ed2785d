# Leg code range

The first legs had a trim step of about 3.1% of the leg and a switch that took about 15% of each branch at typical. The unquantised pull-up code then ran from about 1.3 at ff 0 °C to 14.0 at ss 100 °C (design review L1). The trim's residue, its drift between the temperature ends and the pull-up's dither pair, which the pull-down follows, pushed the codes further out, so a code could be held at a rail in normal traffic.

## Fix

Each trim step is now 3.4% of the leg at typical, the most that the pull-down's static budget at ff 100 °C allows. Every switch takes about 10% of its branch at typical instead of 15% (the 1x branches 9%, the nearest whole fin count). The smaller share narrows the code span from ss 100 °C to ff 0 °C, because only the switch follows process and temperature while the resistors follow rspread alone. A smaller share would narrow it further, but the pre-drivers are unchanged and the larger switch gates already slow the pad edge at ss from 12.2 ps to 14.0 ps.

The base resistors set the typical unquantised code (tt 25 °C, replica at half the supply) to 7.47 for the pull-up and 7.22 for the pull-down. Note that the pull-down is compared with the pull-up replica at either code of the pull-up's dither pair. Where the pull-up's residue band crosses a whole code, the pull-down can therefore sit almost a whole step further out. The pull-up is placed so that its code stays above 2 at ff 0 °C and below 13 at ss 100 °C over the whole band, so that neither end crosses a code. The pull-down is placed so that its highest code at ss and its lowest at ff lie equally far from the rails. Moving the typical pull-up code by 0.07 either way makes one end cross a code. The margin then falls from about 1.9 to about 1.5 steps, an estimate from the same leg tables with the base resistor moved in the script rather than in a new run (a diagnostic script, not committed).

| Branch | Pull-up before | Pull-up after | Pull-down before | Pull-down after |
|---|---|---|---|---|
| base | 55 fins, 860 Ω | 78 fins, 965 Ω | 40 fins, 860 Ω | 57 fins, 954 Ω |
| 8x | 16 fins, 2726 Ω | 28 fins, 2643 Ω | 12 fins, 2726 Ω | 21 fins, 2653 Ω |
| 4x | 8 fins, 5452 Ω | 14 fins, 5286 Ω | 6 fins, 5452 Ω | 10 fins, 5277 Ω |
| 2x | 4 fins, 10903 Ω | 7 fins, 10570 Ω | 3 fins, 10903 Ω | 5 fins, 10553 Ω |
| 1x | 3 fins, 22906 Ω | 4 fins, 21450 Ω | 2 fins, 22906 Ω | 3 fins, 21521 Ω |

The resistors are scaled by rspread as before.

## Results

The code ranges were printed by `python3 -m benches.replica --case tt --case ss --case ff --crossed` (transistor schematic, vthsigma 0), once on the first legs and once on the new ones. Each range covers the comparator trimmed at the other temperature end, a residue from zero to one full 2.5 mV step of the trim and, for the pull-down, both codes of the pull-up's dither pair. The bench takes both temperature ends at every case, so ss_cold gives the same figures as ss.

| Case | Pull-up code before | Pull-up code after | Pull-down code before | Pull-down code after | Rail margin before | Rail margin after |
|---|---|---|---|---|---|---|
| tt | 6.04 to 7.49 | 6.77 to 7.76 | 6.15 to 8.39 | 6.09 to 8.23 | 6.04 | 6.09 |
| ss (and ss_cold) | 11.78 to 13.80 | 11.60 to 12.93 | 11.17 to 13.90 | 10.86 to 13.02 | 1.10 | 1.98 |
| ff | 0.69 to 2.05 | 2.08 to 3.10 | 0.56 to 3.19 | 1.92 to 3.94 | 0.56 | 1.92 |
| ff_hot | 1.27 to 2.40 | 2.46 to 3.25 | 1.23 to 3.56 | 1.93 to 4.15 | 1.23 | 1.93 |
| ss_rlow | 3.86 to 5.81 | 3.91 to 5.14 | 3.11 to 5.71 | 2.98 to 5.57 | 3.11 | 2.98 |
| ff_rhigh | 8.87 to 10.00 | 9.96 to 10.79 | 8.76 to 11.37 | 9.48 to 11.55 | 3.63 | 3.45 |

The same runs compare the replica at half the supply with the driver's leg in the bench load at the settled codes. The worst difference fell from 0.87% to 0.34% at ss and from 1.52% to 0.60% at ss_rlow, against 1.4%. The mean step is 3.37% to 3.44% of the leg at tt and about 4.0% at ff 100 °C (`python3 -m benches.replica --corner tt` and `--corner ff`).

The driver deck at code 7 (`python3 -m benches.deck benches/driver.sp`, as `make bench B=driver`, schematic) gave these figures before and after.

| Corner | Figure | Before | After |
|---|---|---|---|
| ss | swing | 607 mVppd | 606 mVppd |
| ss | pad edge, 20% to 80% | 12.2 ps | 14.0 ps |
| tt | pad edge, 20% to 80% | 10.0 ps | 11.8 ps |
| tt | driver supply | 2864 µW (0.115 pJ/bit) | 3010 µW (0.120 pJ/bit) |
| tt | pre-driver supply | 1978 µW (0.079 pJ/bit) | 2249 µW (0.090 pJ/bit) |

The lane, the swing bench and the zout bench were not run with the new legs.
