# Mismatch impedance bench: the plain draw and the input pair at three sigma

The zout bench printed vth_sigma_mv as 10.000 at every corner, because each die's offsets were shifted to a mean of zero and scaled to a sample sigma of exactly 10 mV before they were written into the decks. The figure could not fall below its 10 mV floor whatever the draw did. Every device is now drawn plainly from numpy's generator at the seed, normal with the sigma of VTH_SIGMA_V, and nothing is centred or scaled afterwards.

## Stated sigma

A die holds 3,019 drawn devices: 555 in the zcal session with the comparator's load inverter and 2,464 in the driver. A plain draw of the sixteen seeds at 10 mV pools to 9.981 mV over the 48,304 devices, which is 0.998 of the stated sigma. The standard error of a pooled sigma of that many devices is about 0.03 mV. VTH_SIGMA_V is 10.1 mV, so the same seeds pool to 10.081 mV, about 2.5 standard errors above the floor of zout_sigma. A test draws the sixteen dies of the netlist and fails if the pooled sigma falls below the row's minimum.

The bench prints the pooled sigma of the read-back offsets of every device (vth_sigma_mv), of the comparator's input pair alone (pair_sigma_mv, 32 values) and of the twelve replica slices (replica_sigma_mv, 1,920 values), with the stated sigma as drawn_sigma_mv.

| Figure | Centred and scaled at 10 mV (a33e95f) | Plain draw at 10.1 mV |
|---|---|---|
| vth_sigma_mv | 10.000 | 10.081 |
| pair_sigma_mv | 7.099 | 7.090 |
| replica_sigma_mv | 9.954 | 10.040 |

a33e95f printed neither of the last two, so they were computed from its draw_die for the same seeds. The input pair is the pair of devices whose offset the trim must cancel, and the sixteen dies drew it well under the stated sigma. The pair decks below cover that.

## Input pair at three sigma

Each run trims the comparator twice more in a deck of the trim path alone, with every device at zero offset except the input pair. One deck sets inp to +30.3 mV and inn to −30.3 mV (three times the stated sigma on each device, in opposite senses, a difference of 60.6 mV), the other the reverse. The trim is the same successive approximation as a seed's, at the other temperature end. The comparator is then switched to rext (cal_sel 01, as in the pull-up walk) with the trim held, and an 11-step bisection on the level behind rext, over ±90 mV around VS/2, finds the threshold to 0.088 mV. The residue is VS/2 at ref less that threshold. The bench prints the trim, whether it railed, the residue of each sense and the ladder step read from taps 31 and 33 of the same deck. A trim at a rail is printed as a finding of the run, with its residue, rather than failing the bench.

The ladder has 280 equal units across the supply, so one step is 1/280 of it: 2.375 mV at ss, 2.5 mV at tt and 2.625 mV at ff. A trim that stays in range leaves at most one step, so the project's row zout_pair_trim bounds the larger residue of the two senses by the step at the highest supply, 2.625 mV. The row holds at each corner and temperature end of the bench, and the pair decks of a run trim at the other end, so both ends are trimmed at every corner.

| Corner, bench temperature | Trim temperature | Trims, inp high and inn high | Residues | Step |
|---|---|---|---|---|
| ss, 100 °C | 0 °C | 57 and 6 | 1.272 and 1.185 mV | 2.375 mV |
| ss, 0 °C | 100 °C | 57 and 6 | 1.272 and 1.185 mV | 2.375 mV |
| tt, 0 °C | 100 °C | 56 and 7 | 0.665 and 1.896 mV | 2.500 mV |
| tt, 100 °C | 0 °C | 56 and 7 | 0.665 and 1.984 mV | 2.500 mV |
| ff, 0 °C | 100 °C | 55 and 8 | 0.234 and 2.433 mV | 2.625 mV |
| ff, 100 °C | 0 °C | 55 and 8 | 0.234 and 2.433 mV | 2.625 mV |

The trims stay 6 to 8 codes from the rails at every corner, so the 6-bit ladder spans a pair at three sigma with at least 15 mV to spare. With no other device mismatched, the threshold moved by less than the bisection's 0.088 mV between 0 and 100 °C at ss and ff, where the decisions of both ends fell in the same bracket. The largest residue, 2.433 mV at ff, sits 0.19 mV under the step, as a residue of nearly a whole step may.

## Runs

The figures are from the schematic. The ss 100 °C row is from `python3 -m benches.zout --corner ss --temp 100` on 5f37d35 (473.2 CPU s, the pair decks 20.8 s of it) and the tt 0 °C row from `python3 -m benches.zout --corner tt --temp 0` on 428c8a9 (436.3 CPU s, the pair decks 18.5 s). The other four rows ran the pair decks alone (benches.zout.pair_decks at the corner's header, 17.5 to 22.6 CPU s each) on c15716c, whose pair decks are those of 5f37d35. The centred figures are from `python3 -m benches.zout --corner ss --temp 100` on a33e95f.
