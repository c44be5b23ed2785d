# Serialiser: 16:8 capture ahead of clk_ser

The first ser16to4 stage captured ser_d on ck_ser, straight from the second div2, while the logic receives clk_ser from the same div2 through a clkbuf of 39 to 41 ps at ss. The capture edge therefore came about 40 ps ahead of the clk_ser edge from which the flow times ser_d. On the transistors at ss, ser_d arriving 240 ps after the rising edge at the clk_ser port was captured, 250 ps lost 41 of 48 bits and 260 ps the whole word, while the constraints allowed 280 ps and the routed logic arrived at 279 ps. The serialiser bench launched ser_d about 100 ps after clk_ser, so it did not show the fault. Moving the 40 ps lead into the constraints instead would have left the flow's setup slack about 39 ps negative.

The 16:8 stage now runs on ck_cap and ck_capb, each from its own clkbuf on ck_ser and ck_serb, the same cell as the one that drives clk_ser. The stage's 24 latches and 8 muxes load each buffer about as much as the routed tree loads clk_ser (4.48 fF), so no trim capacitor is needed. At ss ck_cap rises 1.1 ps ahead of clk_ser and falls 1.3 ps ahead of it, and ck_capb leads by up to 6 ps, because ck_serb leads ck_ser by 4.5 ps out of the div2. The 8:4 stage stays on ck_div2.

The handoff bench measures the window from the clk_ser port with the routed load on clk_ser. The table gives its figures from the transistor schematic, `python3 -m benches.handoff --corner C`.

| Corner | Latest arrival captured (ps) | Earliest arrival captured (ps) | Errors at the flow's arrival | CPU (s) |
|---|---|---|---|---|
| tt | 293.8 | −338.8 | 0 of 64 at 279.1 ps | 392 |
| ss | 285.2 | −342.8 | 0 of 64 at 279.1 ps | 432 |
| ff | 299.9 | −335.1 | 0 of 64 at 107.7 ps | 385 |
| ss, wireload 2 | 284.7 | −343.3 | 0 of 64 at 279.1 ps | 394 |

A word is lost on the late side when the latches that close on the falling edge miss it, and on the early side when the next word overwrites them before they close. The figures in the table come from a search of nine coarse and seven fine launches a side, at a resolution of 2 to 4 ps, and are the last launch that was captured whole. The bench then started from the narrower spans of 240 to 340 ps and −300 to −380 ps with five coarse launches, which the table's windows lie inside at every corner, and its seven fine launches resolved about 3 ps. At ss this cut the bench from 432 to 267 CPU s with six fine launches (282.8 ps captured, 286.8 ps lost, the same edge as the wider search). The SDC takes the late edge at ss with the nominal wireload, and doubling the wireload moves it by 0.5 ps, inside that resolution. The bench now reads both edges from one span of launches (design note "Hand-off bench run time").

With its own buffers on the 16:8 stage, ck_ser drives two clkbuf inputs instead of the stage's clock pins, and clk_ser leaves the dividers earlier. In ffemux.sp clk_ser now rises 56.6 ps after c0 at tt, 73.9 ps at ss and 46.0 ps at ff, and bit 0 reaches main 15.77 UI after it at tt and ss and 15.75 UI at ff, where the lane had put it at 15.2 UI. The lanes themselves did not move (ser16to4.sp, lane edges 33 to 41 ps after ck0 at tt, 44 to 56 ps at ss and 27 to 33 ps at ff, with no error). The deck predicts the slot of bit 0 from the clk_ser edge, so with 15.2 UI it compared every stream one slot early and failed with 190 errors at each corner. Its latency is now 15.8 UI, and it passes at tt, ss and ff with no error and the retiming margins it gave before (least setup 55.4, 46.3 and 61.0 ps). The startup deck still counts 9 ck0 edges to the first clk_ser edge at every corner.
