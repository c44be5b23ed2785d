# Lane: launches from clk_ser in the lane deck

The lane launches each word's ser_d, and the step of the code lines, from its own clk_ser edges inside the lane deck. A controlled source senses clk_ser without loading it and drives a lossless line of 1 kΩ, matched at both ends, whose delay is the flow's arrival less the pin delay (279.1 − 1.1 ps at tt and ss, 107.0 − 1.1 ps at ff). Each ser_d source follows the delayed clock, clipped at 10 and 90% of the supply, inside a window of a quarter word either side of its word's nominal launch, and holds its level outside the window. It drives the pin through the port's 500 Ω and wire as before. The two decks of ser16to4 and ffemux that placed the PWL edges on the clk_ser edges of a separate run of the same words (design note "Lane: ser_d at the flow's arrival") are gone.

An XSPICE flop was not used, because adc_bridge moves its output to the next time point, up to the lane's 5 ps step, against a launch tolerance of 2 ps. The line is interpolated between time points, and the lane prints its error. launch_line_error_ps is the largest difference between a delayed clk_ser edge and its clk_ser edge plus the line delay, and ser_pin_delay_ps is the mean delay from the delayed edge to the mid-supply crossing of ser_d. The check that every ser_d edge lies within 2 ps of the arrival after the lane's own clk_ser edge is unchanged.

## Breakpoints of the line

With ngspice's default breakpoint control the line set a breakpoint a line delay after every ripple on clk_ser, from about 400 ps on, and held the lane's step near 1.3 ps. The tt lane took 5,059 time points against 2,067 and 751 CPU s against 415 s (`python3 -m benches.lane --corner tt` on commit efdcba6). With rel=10, as on the channel's lines, the first 1.6 ns of the same deck took 347 time points against 346 before the change, and the whole transient took 2,016.

## Cursors and drive delay from the slot pulses

The lane runs no pulse deck of its own. The bench taps, pulse_main_mv, predicted_eye_mv and drive_delay_ps come from the far-end pulse of slot 0, which carries the first compared bit, in the pulses that the same run characterises for the model (benches/pulses.py). That deck now also writes main, and each slot records the middle of its bit at the driver input (main_middle_ps, after the bit's nominal launch). The drive delay is the time of the far-end main cursor less that middle, as before.

These pulses are taken before the logic runs, at the codes that the plant's own walk settles to. The logic then holds the same codes at ff, pull-down 7 against 6 at tt, and one to two codes more at ss (pull-up 14 against 12, pull-down 12 against 11). The lane prints the codes of its pulses as pulse_pu_code and pulse_pd_code. The old pulse deck (the driver alone from a main source of 200 Ω, commit a33e95f) was run once more at the model's codes to separate the codes from the deck.

| Corner | Pulse | Codes | Taps (pre, post) | Main cursor | Predicted eye | Drive delay |
|---|---|---|---|---|---|---|
| tt | old deck | 7, 7 (trained) | 2, 4 | 265.6 mV | 103 mV | 1,403 ps |
| tt | old deck | 7, 6 (model) | 2, 4 | 262.9 mV | 101.9 mV | 1,403 ps |
| tt | slot 0 | 7, 6 (model) | 2, 4 | 264.9 mV | 100.3 mV | 1,403 ps |
| ss | old deck | 14, 12 (trained) | 2, 4 | 252.6 mV | 96.73 mV | 1,410 ps |
| ss | old deck | 12, 11 (model) | 2, 4 | 246.8 mV | 93.99 mV | 1,411 ps |
| ss | slot 0 | 12, 11 (model) | 1, 4 | 240.9 mV | 94.99 mV | 1,412 ps |
| ff | old deck | 2, 2 (trained) | 2, 4 | 277.8 mV | 107.6 mV | 1,397 ps |
| ff | slot 0 | 2, 2 (model) | 2, 4 | 279.7 mV | 106.1 mV | 1,396 ps |

The codes lower the main cursor by 1.0% at tt and 2.3% at ss and move the drive delay by 1 ps at most. The slot pulse, driven by the mux stream with its wire load and carried through the channel network, reads 0.8% above the old deck at tt and 2.4% below it at ss, with the drive delay within 1 ps. The lane keeps the model's pulses. The latency prediction moves by 0.05 UI at most against its 0.5 UI bound, and the bench's tap choice is now made on the pulses on which the logic chose its own taps (1 pre and 4 post at ss, where the old deck preferred 2 pre). The figures of the old deck were from `python3 -m benches.lane --corner C` on a33e95f, and those at the model's codes from its pulse_response alone at those codes, on the schematic.

## Before and after

From `python3 -m benches.lane --corner C` on commits a33e95f and 1de5141, on the schematic, two lane runs side by side beside other runs on the machine. The CPU seconds of each ngspice run were read from getrusage around it.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| clk_ser_first_ps | 1,736 | 1,736 | 1,758.6 | 1,758.6 | 1,722.7 | 1,722.7 |
| clk_ser_pattern_ps | 1.14 | 1.33 | 1.57 | 1.38 | 0.925 | 1.65 |
| ser_launch_ps | 279.4 | 279.4 | 279 | 279.2 | 107.2 | 107.3 |
| ser_launch_spread_ps | 0.592 | 0.223 | 0.289 | 0.118 | 0.649 | 0.576 |
| launch_line_error_ps | | 0.296 | | 0.155 | | 0.396 |
| ser_pin_delay_ps | | 1.25 | | 1.17 | | 1.27 |
| bit_errors, bits_compared | 0, 127 | 0, 127 | 0, 127 | 0, 127 | 0, 127 | 0, 127 |
| eye_height_mv, eye_width_ui | 114.1, 0.825 | 116.9, 0.825 | 103.2, 0.8 | 104.7, 0.8 | 118.1, 0.8 | 116, 0.8 |
| model_eye_height_mv | 110.8 | 110.8 | 103.2 | 103.2 | 116 | 116 |
| agreement_pct | 2.843 | 5.185 | 0.04121 | 1.501 | 1.77 | 0.0004217 |
| latency_ui, predicted | 59.15, 59.22 | 59.15, 59.22 | 59.29, 59.33 | 59.29, 59.37 | 59.03, 59.13 | 59.06, 59.13 |
| latency_error_ui | −0.0703 | −0.0716 | −0.0453 | −0.0858 | −0.101 | −0.0675 |
| code_step_bit | 62.59 | 62.57 | 62.39 | 62.39 | 58.32 | 58.3 |
| code_step_after_clk_ser_ps | 288 | 287.1 | 284.6 | 284.8 | 112.5 | 111.9 |
| energy_pj_per_bit | 0.3308 | 0.3308 | 0.2972 | 0.2972 | 0.3711 | 0.3713 |
| lane transient, time points | 2,067 | 2,016 | 2,064 | 2,006 | 2,045 | 1,992 |

clk_ser_pattern_ps was the spread of the words deck's edges about a word grid from the probe deck's second edge, and is now the spread of the lane's own edges about a word grid from its second edge. On the lanes before the change that reads 1.11, 1.58 and 0.90 ps. The lane's clk_ser edges agree within 0.3 ps at tt and ss and within 0.9 ps at ff. The old ser_drive_ps (11.1 ps at every corner) was counted from the start of a 20 ps source ramp, and ser_pin_delay_ps from the middle of the source edge.

The eye moved by +2.8, +1.5 and −2.1 mV. Between the lanes before and after at tt the far end at the sampling instant of each compared bit differs by up to 3 mV either way, which is the 5 ps step on two different time grids (the PWL sources and their breakpoints are gone). The same lane with the step held near 1.3 ps by the line's breakpoints (efdcba6) read 116.6 mV at tt. The agreement moves with the eye, and the model eye is unchanged. The latency error moved by 0.04 UI at ss, where the drive delay of the pulses is 2 ps longer.

| Part | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| pulse deck | 35.4 s | | 35.9 s | | 40.1 s | |
| first clock deck | 29.2 s | | 28.1 s | | 32.1 s | |
| words deck | 85.2 s | | 83.0 s | | 91.6 s | |
| lane transient | 414.8 s | 361.3 s | 380.2 s | 337.1 s | 484.5 s | 483.5 s |
| zcal window | 125.1 s | 119.1 s | 123.7 s | 123.1 s | 119.2 s | 119.2 s |
| model characterisation, logic and the bench's Python | 241.0 s | 207.9 s | 263.3 s | 230.6 s | 229.3 s | 238.9 s |
| bench_cpu_s | 930.7 s | 688.3 s | 914.1 s | 690.8 s | 996.9 s | 841.5 s |

The routing corner (`--corner ss --set wireload=2`, the same commits, run side by side) gave 0 errors in 127 bits before and after, ser_d at 279.1 and 279.2 ps with a spread of 0.292 and 0.165 ps, an eye of 98.74 and 100.2 mV with 0.775 UI, agreement of 2.425 and 0.9545%, a latency error of −0.0863 and −0.0859 UI and 0.3053 and 0.3054 pJ/bit. The drive delay read 1,415 ps from both pulses, and the main cursor 250 mV from the old deck against 232.1 mV from the slot pulse, whose mux stream carries the doubled wire load. The bench took 810.0 CPU s before and 695.3 s after, of which the three decks were 132.4 s and the lane transient 334.5 and 336.0 s (2,063 and 2,002 time points).

The three decks cost 149.8, 146.9 and 163.9 CPU s in the runs at tt, ss and ff. The remaining parts vary by several percent from run to run on the shared machine, and the plant runs two of its decks side by side, so its share is given as a whole.
