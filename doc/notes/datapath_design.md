# Data path from the mux to the switch gates

An isolated bit must settle on every node from mux4's shared node x to the switch gates of the pre-drivers within half a UI (20 ps), and the tap selector's outputs must cross on a common grid, whether the bit follows a run or a single bit. The datapath bench (benches/datapath.py) drives ffemux and the driver with the top level's stream wires, clocks through their source impedance and lanes through 500 Ω. Its pattern holds an isolated one and an isolated zero in every slot and runs of eight. For each node it finds the delay and polarity by matching the node to the sent bits, and then reads the swing of each isolated bit from the level ahead of it up to half a UI after the node crosses mid-rail, as a share of the rail. The tap spread is the range of the y and yb crossings of the first pre slice, a main slice and the last post slice against the sent edges. The slot pulses are read on the main mux at half supply and where the gates start to conduct (0.3 of the supply on the n gates, 0.7 on the p gates).

## Sizes

| Cell | Devices | Size | Reason |
|---|---|---|---|
| ffemux | slot pulse phases | four clock buffers of their own | the latch load moved the pulse edges with the data |
| mux4 | slot pulse, n gate | nand of 3+3-fin series n, 3-fin holding p, 4-fin closing p, then a 6p/5n inverter | overlap under 2 ps at the conduction level at every corner |
| mux4 | slot pulse, p gate | nor of 4+5-fin series p, 2-fin holding n, 3-fin closing n, then a 9p/8n inverter | as for the n gate |
| mux4 | data inverters | 5 p, 4 n fins, slvt, and for xb a 2p/2n inverter ahead of a 5p/4n one | drive x and xb through one gate each |
| mux4 | transmission gates | 4 n, 5 p fins, slvt, onto x and onto xb | x and xb at 0.9 of the rail at ss, wireload 2 |
| mux4 | output chains | 3p/3n, 12p/10n, 36p/26n, slvt, from x to y and from xb to yb | the stream wire and 16 polarity gates with their select nodes |
| tapsel | polarity gates | 2 n, 2 p fins on main, 1 n, 1 p fin on pre and post, slvt, taking each stream in both polarities | y and yb one gate and two inverters from the stream; a tap slice lags its lightly loaded stream as a main slice lags main |
| tapsel | cross-coupled pair | 2 p, 2 n fins | aligns ymid and ybmid |
| predrv | gn trim stacks | d device 2, 2, 3, 4 fins (gn0 to gn3) | settle at ss, wireload 2 |
| predrv | gp fast turn-off | 2, 3, 4 fins (gp0 to gp2) | keep the leg order |

## Figures

From `python3 -m benches.datapath --corner C` on commit 39e64d7, schematic, with the leg codes near where the logic settles them (7 and 7 at tt, 13 and 12 at ss, 3 and 2 at ff), pre 1 and post 4.

| Figure | tt | ss | ff | ss, wireload 2 |
|---|---|---|---|---|
| Smallest isolated-bit swing, of the rail | 0.963 | 0.919 | 0.972 | 0.906 |
| Node with it | ysel, post slice | x, post mux | ysel, pre slice | x, main mux |
| Tap selector crossing spread | 1.87 ps | 4.24 ps | 1.62 ps | 6.52 ps |
| Slot pulse width at half supply | 40.2 to 41.8 ps | 40.0 to 42.0 ps | 40.1 to 41.8 ps | 40.0 to 42.1 ps |
| Neighbour overlap of the slot pulses | 1.66 ps | 1.98 ps | 1.57 ps | 1.92 ps |
| Gap between the slot pulses | 0 | 0 | 0 | 0 |
| Leg order, smallest lead | 0.00 ps | 0.56 ps | -0.25 ps | 0.91 ps |
| Bench CPU time | 324 s | 299 s | 270 s | 283 s |

The leg order is smallest on the base leg at tt and ff, whose devices did not change. In these runs the transient ran 4.1 ns at a 2 ps step limit, and nearly all of the CPU time was ngspice. The bench now runs 3.86 ns at 3 ps (design note "Data path bench run time").

The mux and pre-driver supplies drew 76.7 fJ a bit over the bench's pattern at tt, against 67.3 fJ with the cells as they were (the same bench on the earlier cells, schematic). In the lane at tt (below) the energy rose from 0.317 to 0.333 pJ/bit, of which the pre-drivers and tap selectors take 0.115 pJ/bit (0.102 before) and the retiming and muxes 0.014 pJ/bit (0.011 before).

## Routing corner

At ss with doubled wire loads every node settles, but the tap selector's outputs spread by 6.5 ps against the 5 ps aimed at. The spread is mostly intersymbol interference. At y and yb an edge that follows a single bit crosses 3.5 to 4 ps earlier than one that follows a run, and 1.1 ps of that is already on the stream. The rest grows by 0.4 to 0.6 ps in each of the five stages from the stream to y (stream inverter, second inverter, polarity gate, mid inverter, output driver), and yb runs 1.5 ps ahead of y. Larger mid inverters or output drivers load the select nodes, and larger stream inverters load the stream, and each of those trials spread the crossings further (7.0 to 9.4 ps). The complementary streams from mux4 (design note "Tap selector crossing spread and the complementary streams") took the stream inverters out of the selector, and the spread fell to 3.7 ps, and to 3.25 ps with 1-fin polarity gates on the tap streams.

## Lane

The whole lane on these cells (`python3 -m benches.lane --corner C`, commit 3f14efc, schematic, trained codes and taps) gave the figures below. At ss the lane had read a far-end eye of 58.1 mV against 100.5 mV from its model, and at ss with doubled wire loads it had lost 38 of its 127 bits.

| Lane | tt | ss | ff | ss, wireload 2 |
|---|---|---|---|---|
| Errors in 127 bits | 0 | 0 | 0 | 0 |
| Far-end eye height | 111.5 mV | 102.0 mV | 112.1 mV | 87.4 mV |
| Far-end eye width | 0.80 UI | 0.775 UI | 0.775 UI | 0.70 UI |
| Model eye height | 110.1 mV | 101.9 mV | 115.2 mV | 99.9 mV |
| Agreement | 1.2% | 0.05% | 2.8% | 14.4% |
| Energy | 0.333 pJ/bit | 0.298 pJ/bit | 0.367 pJ/bit | 0.307 pJ/bit |
| Bench CPU time | 836 s | 948 s | 1211 s | 909 s |
