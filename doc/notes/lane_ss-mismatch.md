# Lane at ss with threshold mismatch

`make mismatch-lane` runs the whole lane at the slow corner (ss, 0.665 V, 100 °C, resistors +15%) with a 10 mV one-sigma threshold offset on every transistor, seed 1 (`python3 -m benches.lane --corner ss --set vthsigma=0.01`). It is not part of CI. The run below is from the transistor schematic with the re-centred legs and the scaled pre-drivers, and it compared 127 PRBS7 bits, which prove no low error rate.

| Figure | With mismatch | Without mismatch |
|---|---|---|
| Bit errors, bits compared | 0 of 127 | 0 of 127 |
| PRBS order | 7 | 7 |
| Far-end eye | 32.8 mV, 0.45 UI | 61.2 mV, 0.55 UI |
| Trim, pull-up, pull-down code found by the logic on the model | 38, 13, 11 | 32, 14, 12 |
| Taps found by the logic (pre, post) | 1, 4 | 1, 4 |
| Bench search on the transistor zcal block: trim, codes; taps from the transistor pulse | 29, 12, 11; 2, 4 | |
| Energy | 0.281 pJ/bit | 0.285 pJ/bit |

The column without mismatch is a lane run at the same corner with the codes and taps given (`--codes 32,14,12,1,4`), not a CI run.

The eye with mismatch is about half the eye without it and falls below the 0.5 UI that the specification asks of the lane without mismatch. Mismatch skews the 16 slices and the four mux slots against each other, and at ss the pattern-dependent edges of the tap selector and pre-driver chain leave little timing margin (see the note on the ss agreement). The error count stays at 0.

Note that every ngspice deck of the run draws its own mismatch. The model is characterised from the plant and pulse decks, the bench's search from the zcal deck and the lane from the whole thrisk_tx deck, so each is a different die of the same seed. That is why the logic's trim (38) and the bench's (29) differ by 9 steps. The codes and taps are still those of a trained die, and the lane's driver slices are other devices than the replicas, as on silicon.

The plant's comparator trains first forced each decision 10 mV about the untrimmed reference. With mismatch the comparator's own threshold lay further out than that, so the trains decided the same way every time and the characterisation stopped. The trains are now forced about the threshold that the plant has just measured at each temperature end.
