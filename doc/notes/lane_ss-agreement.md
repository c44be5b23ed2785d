# Model and transistor eyes at the slow corner

The model builds the far-end eye of the lane's 127 PRBS7 bits by superposition of one far-end pulse for each mux slot, each taken from an isolated 1 through the transistor ffemux and driver into the bench load and carried through the channel's network (model/stateye.py, benches/pulses.py). At tt and ff it lands within 10% of the transistor lane. At ss it reads high.

| Corner | Transistor lane eye | Model eye of the same bits | Agreement |
|---|---|---|---|
| tt | 120.3 mV | 114.2 mV | 5.1% |
| ff | 131.0 mV | 121.6 mV | 7.2% |
| ss | 63.4 mV | 103.0 mV | 62.4% |

The figures are from the lane bench under `signoff run signoff/thrisk.toml` with the slvt serialiser cells, on the schematic, with 127 compared bits.

## Cause

With junction areas on every device, the lane at ss first failed on late lanes in the retiming (see the note on lane edges against the bank a masters). After that repair the lane carries every bit, but its eye is about half the tt eye, while the isolated pulses at ss are only 12% smaller than at tt. In a deck of the serialiser, ffemux and sixteen tap selectors at ss, the crossings of each stream spread over 5.9 ps and those of a tap selector output over 9.9 ps, and a bit after a run of equal bits is the one that closes the eye. The spread depends on the data pattern, and a superposition of isolated pulses cannot carry it, so the model misses it.

## Attempts

1. Model from isolated single-bit pulses per mux slot, by superposition. Met at tt and ff, missed at ss (about 62%).

The agreement row stays on the pending list with this figure. The repair that would move it belongs to the circuit (the tap selector and mux4 edges at ss, which also fail the routing corner), or to a model that carries pattern-dependent edges (rising and falling step responses per slot, or a pulse per preceding run length).
