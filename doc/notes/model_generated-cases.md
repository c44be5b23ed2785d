# Generated tt model and plant cases

The logic bench closes its cocotb cases around tests/cases/model_tt.json, and several tests read it and tests/cases/plant_tt.json. Both were characterised once by hand, the model case before the pre-driver, tap selector and mux changes, and nothing showed when the cells moved on.

Both cases are now written by `make cases` (`python3 -m benches.cases`), which characterises tt from the cells and blocks of the tree with train.build_model, takes the plant case's transistor decisions of the zcal block near each flip (benches.plant's recorded_decisions) from the same plant, and stores with each case its command and the sha256 of every project file that its decks were built from. A cell or block counts when a deck pastes one of its subcircuits or includes it, and globals.sp counts through the corner header. The model case lists 19 files (every cell, blocks/driver.sp, ffemux.sp and slice.sp, globals.sp) and the plant case 17 (every cell, blocks/zcal.sp, globals.sp). tests/test_cases.py recomputes the hashes and fails with the files that changed and the command that regenerates the cases.

The committed cases came from a run on the tree of 3afe359 with the generator added (245.6 CPU s, schematic). A second run on 62c21ae from a clean export (240.7 CPU s) wrote the same files byte for byte. Against the cases of a33e95f they differ as follows:

| Part | Change |
|---|---|
| replica tables | 1.6e-5 relative at most |
| loop threshold after a 0 | 23.4 µV at most, one step of its search |
| trim and dither pairs at 0, 25 and 100 °C | unchanged (32, pull-up 7 and 8, pull-down 6 and 7) |
| recorded transistor decisions | unchanged |
| statistical eye at pre 1, post 4 | 80.81 mV to 82.11 mV, width 0.5625 UI unchanged |

The new eye is the one that the model bench characterises on the same tree (82.11 mV). The logic bench passed all 18 cases on the new model case (`python3 -m benches.logic` on 62c21ae, 117.6 CPU s, against 119.3 s on a33e95f), and no test held a number that the regeneration moved.

The cases were written again by `make cases` in b0d1879, after the characterisation's decks changed (noopiter on the plant decks, one leg sweep a temperature, a 40 ps step on the word/8 train, and the main stream written by the pulse deck), with the same cells and blocks.
