# Flow: ser_d budget

The ser_d outputs are constrained by the capture window of the first ser16to4 stage, measured on the transistors from the rising edge at the clk_ser port (see the note on the 16:8 capture clock). The stage captures on the falling edge 320 ps after the edge that launches the word, through clock buffers matched to the one that drives clk_ser, and the hand-off bench's last captured arrival at ss is 284.2 ps after the port's edge (capture_latest_ps, first lost at 286.7 ps, on b74a96e). The SDC takes that edge for its maximum output delay, and the earliest arrival captured at ff for its minimum. The logic's own tree latency is counted in its arrival.

Before the capture clocks were matched, the budget was a guess of 280 ps. The first routed run (`python3 flow/flow.py`, with the platform's default clock tree and a buffer on every port) missed it by 25.2 ps at the slow Liberty corner with the 5% derate. The worst path was ser_d[2], from the routed layout with extracted parasitics:

| Part of the path (ps) | Default tree, port buffer | Final configuration |
|---|---|---|
| clock latency at the ser_d flop | 150.1 | 113.3 |
| flop clock to QN | 96.6 | 124.1 |
| inverter to the true output | 21.4 | 41.1 |
| port buffer and port | 37.1 | 0.6 |
| arrival | 305.2 | 279.1 |
| slack against 280 ps | −25.2 | 0.9 |

The default tree used BUFx8 at the root and first branch and clusters of about 10 sinks, so the clock passed three buffers of 40 to 57 ps. The only ASAP7 flop with an asynchronous reset (DFFASRHQNx1) has an inverted output alone, so every true output costs an inverter, and ORFS puts a buffer on every port.

The tree is now built from BUFx16f with clusters of up to 40 sinks (CTS_BUF_LIST, CTS_CLUSTER_SIZE, CTS_CLUSTER_DIAMETER), and only the inputs get a port buffer (BUFFER_PORTS_ARGS = -inputs). The resizer makes the inverter an INVx2 to drive the port, which loads the flop and lengthens its clock-to-QN. The tree settings were chosen on the placed design before routing, with placement parasitics and the same derate, by a diagnostic timing script that is not committed. The latency at the ser_d flop was 155 ps with the default tree, 143 ps with clusters of 40 on the default buffers, 137 ps with BUFx24 alone in clusters of 30, 141 ps with sink clustering off, 124 ps with BUFx16f and BUFx24 in clusters of 30, and 121 ps with BUFx16f alone in clusters of 40.

Against the 280 ps guess, ser_d had 0.9 ps left, and a further buffer level in the tree, or a port buffer, broke it. Pins for ser_d and clk_ser placed together on one edge, with the host's ports on the opposite edge, were tried and gave 0.7 ps, so no pin plan was kept.

With the measured window the routed logic meets its timing as follows (`python3 flow/flow.py` on 6efa953, routed layout with extracted parasitics, 5% derate, four threads, 1,222 CPU s and 548 s of wall time beside two ngspice runs). The SDC's late edge was 285.2 ps before, from an older search, and the flow bench on it in the signoff run in .ci/run on a clean clone of 76f29c9 gave the second column.

| Figure | 6efa953, edge 284.2 ps | 76f29c9, edge 285.2 ps |
|---|---|---|
| latest ser_d arrival, slow corner | 279.049 ps (ser_d[7]) | 279.05 ps (ser_d[7]) |
| latest arrival to the window's late edge, slow corner | 5.15 ps | 6.15 ps |
| earliest ser_d arrival, fast corner | 107.013 ps (ser_d[8]) | 107.78 ps (ser_d[1]) |
| worst setup slack, slow corner | 4.23 ps (inside the logic, not on ser_d) | 4.23 ps |
| worst setup slack, fast corner | 141.99 ps (ser_d[7]) | 142.99 ps |
| worst hold slack, slow corner | 20.87 ps | 20.87 ps |
| worst hold slack, fast corner | 7.09 ps | 7.09 ps |
| routing violations | 0 | 0 |
| clk_ser load, slow corner | 2.304 fF of wire and 2.176 fF of the root buffer's pin | the same |
| logic power, typical | 1,290.2 µW | 1,290 µW |

The benches launch ser_d at the flow's arrival, rounded outwards to 0.1 ps: 279.1 ps after clk_ser at ss and tt and 107.0 ps after it at ff, with clk_ser loaded by 4.48 fF (benches/handoff.py). The hand-off bench at ff on 293de48 took four words at 107.0 ps with no wrong bit. The goal handoff_window_margin_ps holds the hand-off bench's last captured arrival at ss less the latest arrival to at least 3.7 ps (see the note on the hand-off window margin).
