# Statistical model: far-end pulse against the ngspice ladder

The model forms each mux slot's far-end pulse from its near-end pulse into the lumped bench load (100 Ω across the pads, with the pads' own 150 fF). The driver is taken as that pulse behind its leg resistance, which is read from the settled low state of the same transient run, ahead of the first pulse. The far end then follows from the scikit-rf network of the channel and the bench receiver (100 Ω differential, 150 fF a pad), as written out in model/stateye.py.

The approximation was checked once at tt (0.70 V, 25 °C) with pu_code and pd_code at 6. The same ffemux and driver transistors, with the same clocks and lane sources, drove the ngspice ladder of the channel (`channel.write_ladder`) into the bench receiver, with one isolated 1 in each slot, 25 bits apart. The far end settles for several nanoseconds after the supply ramp, so a second run with every lane at zero gave the baseline, and the far-end response is the difference of the two runs. The pulses overlap at this spacing, and the model's prediction holds the same overlapping tails. The check is `check()` in benches/pulses.py (the `--check` option) and costs about 11 CPU minutes, so it is not part of CI.

| Slot | Peak, model (mV) | Peak, ladder (mV) | Peak difference | Largest difference, cursors −1 to +9 |
|---|---|---|---|---|
| 0 | 263.0 | 259.6 | +1.3% | 3.6 mV (1.4% of the peak) |
| 1 | 266.3 | 262.8 | +1.3% | 3.6 mV (1.4%) |
| 2 | 264.4 | 260.7 | +1.4% | 3.7 mV (1.4%) |
| 3 | 266.6 | 264.6 | +0.8% | 3.7 mV (1.4%) |

The cursor differences alternate in sign along the tail (post-cursor 2 is 3.5 mV higher on the ladder, post-cursor 9 is 1.5 mV higher), which is the ripple of the ladder's discrete sections rather than an error of the source model. The ladder itself differs from the network's FFT pulse by 1.26% (the ladder row of the project results), so the source model adds little to that.
