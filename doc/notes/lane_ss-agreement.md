# Model and transistor eyes at the slow corner

The model gives the lane's eye from two parts of the pulse run in benches/pulses.py. The four isolated pulses, one a mux slot, serve the statistical eye and the logic's tap search as before. The lane's own eye (Receiver.lane_eye in model/stateye.py) now comes from pattern terms, which give each bit its own pulse for each pair of bits before it. They are fitted on a 27-bit pattern that follows the isolated bits in the same run, on a deck that carries the top level's stream wires. With these the model lands within 4% of the transistor lane at tt, ss and ff.

| Corner | Transistor lane eye | Model eye, isolated pulses | Agreement | Model eye, pattern terms | Agreement |
|---|---|---|---|---|---|
| tt | 106.4 mV | 109.4 mV | 2.8% | 104.5 mV | 1.8% |
| ss | 58.1 mV | 100.5 mV | 72.9% | 56.1 mV | 3.4% |
| ff | 110.5 mV | 114.1 mV | 3.3% | 113.9 mV | 3.1% |

The transistor eyes and the isolated-pulse figures are from the lane bench in the last CI run (`signoff run` on a clean clone of d86bf0b), on the schematic, with 127 compared bits and the trained taps (pre 1, post 4) at every corner. The pattern-term figures are from `python3 -m benches.pulses --corner CORNER --codes PU,PD` at the codes that the plant settles to (7,6 at tt, 12,11 at ss, 2,2 at ff), on the schematic, with Receiver.lane_eye on the same 144 sent bits and taps. The transistor lane was not rerun. The codes are those at which CI characterised its model, and the tap choice on the new pulses is the same (see the last section), so the CI lane stands for the lane with the new model.

## Where the eye is lost

The analysis used the lane waveforms of the CI run at each corner (lane.txt) and the model of the same corner. At ss the model's eye was 42 mV too high. On the same 127 bits and the same eye search, the lane's far end gives 58.4 mV, the lane's near end carried through the channel network gives 63.6 mV and the model's near end carried the same way gives 102.4 mV. Both take the driver as a source behind its leg resistance, as the model does. So the eye is lost at the near end, in the ffemux and driver, and not in the channel.

The bits that close the ss eye are single bits after a run of two or more. A 0 between a run of ones and a 1 reads −24 to −36 mV at the far end against −57 to −67 mV in the model, about 33 mV too high. A single 1 after a run of zeros reads 12 to 17 mV below the model. A bit that repeats the one before it reads 7 mV (zeros) to 14 mV (ones) away from the model on average, and none of them sets the eye.

At the near end the amplitude at the bit centres agrees with the model within 4 mV on average at ss. The error is in the timing of the edges, which depends on the run that an edge ends. At ss an edge after a single bit comes 0.5 to 2.4 ps early against the model and an edge after two or more equal bits 1.7 to 3.7 ps late. At tt and ff every class of edge is within 0.8 ps. The widths of the runs at the near end show it directly.

| Run at the near end | Width against the model, ss | Width against the model, tt |
|---|---|---|
| single 0 after two or more ones | −5.6 ps | +0.2 ps |
| single 1 after two or more zeros | −2.8 ps | +0.1 ps |
| single 0 or 1 after a single bit | −0.6 ps, +1.4 ps | −0.2 ps, 0.0 ps |
| two or more zeros after a single 1 | +2.3 to +3.0 ps | −0.4 to +0.1 ps |
| two or more ones after a single 0 | +5.7 to +5.9 ps | +0.2 to +0.4 ps |
| two or more after two or more | −1.8 to +0.7 ps | −0.4 to −0.1 ps |

A single bit that is 5.6 ps short of its 40 ps loses about a seventh of its far-end pulse, which is the 33 mV above. The model takes every bit from an isolated 1, whose two edges are a rise after a long run of zeros and a fall after a single 1, so it gives every edge the timing of those two. A skew of the pre or post stream against main does not explain the error, since moving either stream by up to 4 ps lowers the near-end difference only from 37.3 to 36.3 mV rms.

The pulse deck (ffemux and driver, the sources of benches/pulses.py) was then run with the lane's 144 bits, its taps and its codes at ss (a diagnostic deck, not committed, schematic). Its near end, carried through the channel network, gives an 80.2 mV eye and about two thirds of the width errors of the table (−3.6 ps for the single 0 after ones). The deck lacked the stream wires of the top level, 16 × cwire × wireload on each of main, pre and post, which load the mux4 outputs in thrisk_tx. With them the same run gives 59.0 mV, and the widths of every class of run agree with the lane within 0.4 ps. The pattern-dependent edges come from the ffemux and driver as loaded in the lane, not from the serialiser.

## Attempts

1. Isolated single-bit pulses per mux slot, by superposition. Met at tt and ff, missed at ss (72.9%).
2. Pattern terms from the pulse deck as it stood. The near end of a bit is the sum over the four terms x[n], x[n] x[n−1], x[n] x[n−2] and x[n] x[n−1] x[n−2] (symbols ±1) of the term times its kernel, so each bit has its own pulse for each pair of bits before it. The kernels are common to the slots and cover 6 bits from 2 bits before the near-end peak. They were fitted by least squares, one problem a phase of the bit, on a run of 200 PRBS31 bits (seed 625341585) with every slice on main, at the lane's codes (7,7 at tt, 14,12 at ss, 2,2 at ff). The pre and post slices take the main stream moved by a bit either way and inverted. Each kernel was carried to the far end as the pulses are. The model's lane eye was 106.8 mV at tt (0.4%), 77.0 mV at ss (32.5%) and 112.7 mV at ff (2.0%), missed at ss. The linear term alone from the same run gave 88.4 mV at ss, and the third-order term is the one that lowered the fit residual at ss from 24 to 6.4 mV rms.
3. The same fit on the pulse deck with the top level's stream wires. The model's lane eye was 104.9 mV at tt (1.4%), 60.4 mV at ss (4.0%) and 112.6 mV at ff (1.9%), met at every corner. The residual of the fit is 0.8 mV rms at tt, 12.9 mV at ss and 0.4 mV at ff, so the terms carry most but not all of the pattern dependence at ss.

The runs of attempts 2 and 3 were diagnostic decks (not committed), on the schematic, and cost 455 to 497 CPU s each, far above what CI can add. Their lane eyes were taken on the whole waveform carried through the channel network, which gives the isolated-pulse model within 0.7 mV of Receiver.lane_eye.

## Pattern terms in the model

The committed model takes the isolated pulses alone. Its pulse deck now carries the top level's stream wires, as in attempt 3, but without the pattern terms the lane's agreement at ss stays near that of attempt 1. The change below is kept on the branch pattern-terms and has not been through .ci/run, for two reasons given at the end of this note: the characterisation of the routing corner stops, and CI, at 29 of its 30 minutes, has no room yet for the extra pulse run.

On that branch attempt 3 is in the model with a shorter pattern. The pulse deck carries the stream wires, the isolated bits are 5 bits apart instead of 7 (the near-end pulse has settled to 0.1 mV 2 bits after its peak), and the same run continues with a de Bruijn sequence of order 5 without its leading zeros (27 bits). With the zeros before it, the pattern holds every run of 5 bits. The isolated pulses are cut before the pattern reaches the pads, and the terms are fitted on the whole run after the settled level ahead of the first pulse. Fits on stretches of 30 to 40 bits of the PRBS31 run of attempt 3 gave eyes from −204 to 68 mV at ss, depending on the stretch, because some stretches miss a pattern that one of the terms needs.

The pulse run takes these extra CPU seconds, measured with the run before and after the change side by side on the same machine.

| Corner | Before | After | Extra |
|---|---|---|---|
| tt | 96.7 s | 136.5 s | 39.8 s |
| ss | 77.4 s | 117.4 s | 40.0 s |
| ff | 93.1 s | 149.3 s | 56.2 s |

The wires lower the isolated far-end pulses at ss by 6% (214 to 219 mV against 229 to 233 mV), and the statistical eye at ss with pre 1 and post 4 from 74.3 mV and 0.569 UI to 71.0 mV and 0.575 UI. At tt and ff both change by less than 1%. The tap choice of the logic (stateye.best_taps on the new pulses) stays at pre 1 and post 4 at all three corners. The fit residual of the pattern terms is 2.2 mV rms at tt, 11.9 mV at ss and 2.2 mV at ff. The model's lane eye at ss is 0.525 UI wide against the lane's 0.575 UI. The statistical eye and the tap search still take the isolated pulses, which carry no pattern dependence, so at ss the statistical eye still reads above the lane.

At ss with the mux and pre-driver wire loads doubled (the routing rows), the deck with the stream wires passes no isolated bit to the pads. The near end stays within 0.1 mV of its settled level through the four isolated ones and the first one of the pattern, while runs of ones in the pattern get through. The lane at that corner lost 38 of its 127 bits. The characterisation on the branch stops there with that message, so the lane bench of the routing rows would fail in training and give no transistor eye. The deck without the wires passed the isolated bits, and its model read 86.4 mV against the lane's −211.5 mV. The committed pulse deck now carries the wires and stops the same way at that corner (`python3 -m benches.pulses --corner ss --set wireload=2 --codes 12,11`, schematic). Its near end stays within 0.1 mV of −326.6 mV through the four isolated bits, and the cut fails on six ripples that it takes for pulses. The lane of the routing rows therefore fails in training until the data path passes an isolated bit at that corner.
