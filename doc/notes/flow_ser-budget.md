# Flow: ser_d budget

The ser_d outputs are constrained by the capture window of the first ser16to4 stage, measured on the transistors from the rising edge at the clk_ser port (see the note on the 16:8 capture clock). The stage captures on the falling edge 320 ps after the edge that launches the word, through clock buffers matched to the one that drives clk_ser, and a word is captured whole when ser_d arrives no later than 285.2 ps after the port's edge at ss. The SDC takes that edge for its maximum output delay, and the earliest arrival captured at ff for its minimum. The logic's own tree latency is counted in its arrival.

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

With the measured window the routed logic meets its timing as follows (`python3 flow/flow.py --threads 2` on 452012c, routed layout with extracted parasitics, 5% derate, 1,080 CPU s and 683 s of wall time):

| Figure | Value |
|---|---|
| latest ser_d arrival, slow corner | 279.05 ps (ser_d[7]) |
| latest arrival to the window's late edge (285.2 ps), slow corner | 6.15 ps |
| launch that the benches apply less the latest arrival (ser_d_launch_margin_ps) | 0.05 ps |
| earliest ser_d arrival, fast corner | 107.78 ps (ser_d[1]) |
| worst setup slack, slow and fast | 4.23 ps (slow, inside the logic, not on ser_d) |
| worst hold slack, slow and fast | 7.09 ps (fast) |
| routing violations | 0 |
| clk_ser load, slow corner | 2.304 fF of wire and 2.176 fF of the root buffer's pin |

The benches launch ser_d 279.1 ps after clk_ser at ss and tt and 107.7 ps after it at ff, and load clk_ser with 4.48 fF. The flow bench prints the launch that the benches apply less its own latest arrival (ser_d_launch_margin_ps), which must not be negative, so a route that arrives later than the benches launch fails.
