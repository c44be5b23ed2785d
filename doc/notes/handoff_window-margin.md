# Hand-off: window margin

The first ser16to4 stage takes a ser_d word whole up to a last arrival after the clk_ser port's rising edge, which the hand-off bench measures at ss on the transistor schematic (capture_latest_ps). The SDC takes that figure as the late edge of ser_d, and the goal handoff_window_margin_ps in signoff/thrisk.toml holds the same bench figure less the routed logic's latest arrival at the slow Liberty corner with the 5% derate (the flow's ser_d_latest_ps) to at least 3.7 ps. The goal reads the bench's figure of the run and not the SDC's literal, so a window that narrows fails it while the SDC still holds the older edge.

## Figures in the goal

A goal can name only the figures that the run records. The spec check records each row as spec.ROW, the row's worst value over its corners and conditions, and records nothing under the bench's own names. A throwaway configuration with a small command bench that printed a different figure at each corner showed both. Its goal on `tiny.capture_latest_ps` stopped with "this run measured no figure tiny.capture_latest_ps", and on `spec.tiny_latest`, a row at ss alone, it read the figure printed at ss. Two stretch rows therefore carry the figures into the goal. They gate nothing, and they share the runs of handoff_errors at ss and of the flow rows, so they add no simulation. The same rows and goal on two stub benches printing 284.2 and 279.049 ps read 5.151 ps and passed, and with 281.2 ps at ss they read 2.151 ps and failed.

| Row or goal | Figure | Corner | Bound |
|---|---|---|---|
| handoff_capture_latest | handoff.capture_latest_ps | ss | none (stretch) |
| flow_ser_d_latest | flow.ser_d_latest_ps | tt, where the flow times its own corners | none (stretch) |
| handoff_window_margin_ps | spec.handoff_capture_latest − spec.flow_ser_d_latest | | at least 3.7 ps |

## Floor

The search brackets the late edge between the last launch captured and the first one lost, 2.5 ps apart on its fine grid. Runs of the same circuit with other launches or another step limit read the edge differently as well. Four runs at ss with the circuit, the ss launch and the search of the bench gave the figures below, from the schematic. The first is `python3 -m benches.handoff --corner ss` on b74a96e. The others are the same bench with MAX_STEPS, SPAN or FINE_PROBES set by a driver script that is not committed, on b74a96e, 6efa953 and 293de48, which differ from each other only outside the ss deck.

| Search | Step limit | Last captured | First lost | Launch errors | CPU |
|---|---|---|---|---|---|
| the bench's own, six coarse launches from 240 to 340 ps, seven fine | 5 ps | 284.2 ps | 286.7 ps | 0 of 64 | 158.5 s |
| the bench's own | 2 ps | 285.2 ps | 287.3 ps | 0 of 64 | 354.2 s |
| coarse launches from 246.7 to 346.7 ps, six fine | 5 ps | 284.0 ps | 287.6 ps | 0 of 64 | 119.3 s |
| coarse launches from 233.3 to 333.3 ps, eight fine | 5 ps | 285.1 ps | 287.6 ps | 0 of 64 | 131.6 s |

The last captured arrival spreads over 1.2 ps between these runs, from 284.0 to 285.2 ps. The brackets agree with each other, since every run captured up to 285.1 ps or less at the 5 ps limit and lost from 286.7 ps or more. At the 2 ps limit the same launches read 0.6 to 1.0 ps later than at 5 ps. The floor is the bracket and this spread, 3.7 ps.

With the bench's own search the goal reads 284.2 − 279.049 = 5.151 ps. A window 3 ps narrower leaves about 2.2 ps and fails, which tests/test_handoff.py checks with the bench's search on a synthetic capture whose edge is known and with the goal read from signoff/thrisk.toml. The figure depends on where the grid places the launches, so a change of the search must be checked against the floor. The older search of 66cd52d, with fine launches 3.1 ps apart, gave 282.4 ps at ss, which would read 3.35 ps and fail.

## Late edge of the SDC

The SDC's late edge was 285.2 ps, typed from an older search, and lay inside the bracket of the run of dcfee89 (284.2 ps captured, 286.7 ps lost). It is now 284.2 ps, the last captured arrival of the run of b74a96e above, the same as that of dcfee89. The flow on that edge (`python3 flow/flow.py` on 6efa953) met setup and hold at both Liberty corners, with its latest ser_d arrival unchanged at 279.049 ps and its earliest 0.77 ps earlier, 107.013 ps, so the ff launch of the benches moved from 107.7 to 107.0 ps (see the note on the ser_d budget). The bench on 293de48, which launches there, gave these figures from the schematic.

| Corner | Last captured, first lost | Earliest captured, first lost | Launch | Launch errors | CPU |
|---|---|---|---|---|---|
| ss | 284.2, 286.7 ps | −345.7, −347.4 ps | 279.1 ps | 0 of 64 | 155.3 s |
| ff | 298.6, 300.4 ps | −337.3, −338.2 ps | 107.0 ps | 0 of 64 | 133.3 s |
