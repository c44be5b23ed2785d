* 16:4 serialiser with its reset synchroniser and clock dividers
.subckt ser16to4 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 ck0 rst_n clk_ser lane3 lane2 lane1 lane0 vdd vss
* reset and dividers
Xrst rst_n ck0 div_rst vdd vss rstsync
Xdiv1 ck0 div_rst ck_div2 ck_div2b vdd vss div2
Xdiv2 ck_div2 div_rst ck_ser ck_serb vdd vss div2
Xclk ck_ser clk_ser vdd vss clkbuf

* The 16 to 8 stage captures on its own clkbufs, so that its edges follow the clk_ser edge from
* which the logic's timing counts. No trim capacitor is added, because the stage's clock pins load
* each buffer about as much as the routed tree loads clk_ser (4.48 fF).
* same cell as Xclk, ck_cap rises 1.1 ps ahead of clk_ser at ss
Xcap ck_ser ck_cap vdd vss clkbuf
* same cell, ck_capb leads clk_ser's fall by up to 6 ps at ss, as ck_serb leads ck_ser out of the div2
Xcapb ck_serb ck_capb vdd vss clkbuf

* 16 to 8 on ck_cap, d(m) while ck_cap is low, d(m+8) while it is high
Xs1a0 d0 ck_cap ck_capb s1a0 vdd vss latch
Xs1b0 d8 ck_cap ck_capb s1b0 vdd vss latch
Xs1c0 s1b0 ck_capb ck_cap s1c0 vdd vss latch
Xs1m0 s1a0 s1c0 ck_capb ck_cap x8_0 vdd vss mux2
Xs1a1 d1 ck_cap ck_capb s1a1 vdd vss latch
Xs1b1 d9 ck_cap ck_capb s1b1 vdd vss latch
Xs1c1 s1b1 ck_capb ck_cap s1c1 vdd vss latch
Xs1m1 s1a1 s1c1 ck_capb ck_cap x8_1 vdd vss mux2
Xs1a2 d2 ck_cap ck_capb s1a2 vdd vss latch
Xs1b2 d10 ck_cap ck_capb s1b2 vdd vss latch
Xs1c2 s1b2 ck_capb ck_cap s1c2 vdd vss latch
Xs1m2 s1a2 s1c2 ck_capb ck_cap x8_2 vdd vss mux2
Xs1a3 d3 ck_cap ck_capb s1a3 vdd vss latch
Xs1b3 d11 ck_cap ck_capb s1b3 vdd vss latch
Xs1c3 s1b3 ck_capb ck_cap s1c3 vdd vss latch
Xs1m3 s1a3 s1c3 ck_capb ck_cap x8_3 vdd vss mux2
Xs1a4 d4 ck_cap ck_capb s1a4 vdd vss latch
Xs1b4 d12 ck_cap ck_capb s1b4 vdd vss latch
Xs1c4 s1b4 ck_capb ck_cap s1c4 vdd vss latch
Xs1m4 s1a4 s1c4 ck_capb ck_cap x8_4 vdd vss mux2
Xs1a5 d5 ck_cap ck_capb s1a5 vdd vss latch
Xs1b5 d13 ck_cap ck_capb s1b5 vdd vss latch
Xs1c5 s1b5 ck_capb ck_cap s1c5 vdd vss latch
Xs1m5 s1a5 s1c5 ck_capb ck_cap x8_5 vdd vss mux2
Xs1a6 d6 ck_cap ck_capb s1a6 vdd vss latch
Xs1b6 d14 ck_cap ck_capb s1b6 vdd vss latch
Xs1c6 s1b6 ck_capb ck_cap s1c6 vdd vss latch
Xs1m6 s1a6 s1c6 ck_capb ck_cap x8_6 vdd vss mux2
Xs1a7 d7 ck_cap ck_capb s1a7 vdd vss latch
Xs1b7 d15 ck_cap ck_capb s1b7 vdd vss latch
Xs1c7 s1b7 ck_capb ck_cap s1c7 vdd vss latch
Xs1m7 s1a7 s1c7 ck_capb ck_cap x8_7 vdd vss mux2

* 8 to 4 on ck_div2, x8(k) while ck_div2 is low, x8(k+4) while it is high
Xs2a0 x8_0 ck_div2 ck_div2b s2a0 vdd vss latch
Xs2b0 x8_4 ck_div2 ck_div2b s2b0 vdd vss latch
Xs2c0 s2b0 ck_div2b ck_div2 s2c0 vdd vss latch
Xs2m0 s2a0 s2c0 ck_div2b ck_div2 lane0 vdd vss mux2
Xs2a1 x8_1 ck_div2 ck_div2b s2a1 vdd vss latch
Xs2b1 x8_5 ck_div2 ck_div2b s2b1 vdd vss latch
Xs2c1 s2b1 ck_div2b ck_div2 s2c1 vdd vss latch
Xs2m1 s2a1 s2c1 ck_div2b ck_div2 lane1 vdd vss mux2
Xs2a2 x8_2 ck_div2 ck_div2b s2a2 vdd vss latch
Xs2b2 x8_6 ck_div2 ck_div2b s2b2 vdd vss latch
Xs2c2 s2b2 ck_div2b ck_div2 s2c2 vdd vss latch
Xs2m2 s2a2 s2c2 ck_div2b ck_div2 lane2 vdd vss mux2
Xs2a3 x8_3 ck_div2 ck_div2b s2a3 vdd vss latch
Xs2b3 x8_7 ck_div2 ck_div2b s2b3 vdd vss latch
Xs2c3 s2b3 ck_div2b ck_div2 s2c3 vdd vss latch
Xs2m3 s2a3 s2c3 ck_div2b ck_div2 lane3 vdd vss mux2

Cdivrst div_rst vss {cwire}
Cckdiv2 ck_div2 vss {cwire}
Cckdiv2b ck_div2b vss {cwire}
Cckser ck_ser vss {cwire}
Cckserb ck_serb vss {cwire}
Cckcap ck_cap vss {cwire}
Cckcapb ck_capb vss {cwire}
Cs1a0 s1a0 vss {cwire}
Cs1b0 s1b0 vss {cwire}
Cs1c0 s1c0 vss {cwire}
Cs1a1 s1a1 vss {cwire}
Cs1b1 s1b1 vss {cwire}
Cs1c1 s1c1 vss {cwire}
Cs1a2 s1a2 vss {cwire}
Cs1b2 s1b2 vss {cwire}
Cs1c2 s1c2 vss {cwire}
Cs1a3 s1a3 vss {cwire}
Cs1b3 s1b3 vss {cwire}
Cs1c3 s1c3 vss {cwire}
Cs1a4 s1a4 vss {cwire}
Cs1b4 s1b4 vss {cwire}
Cs1c4 s1c4 vss {cwire}
Cs1a5 s1a5 vss {cwire}
Cs1b5 s1b5 vss {cwire}
Cs1c5 s1c5 vss {cwire}
Cs1a6 s1a6 vss {cwire}
Cs1b6 s1b6 vss {cwire}
Cs1c6 s1c6 vss {cwire}
Cs1a7 s1a7 vss {cwire}
Cs1b7 s1b7 vss {cwire}
Cs1c7 s1c7 vss {cwire}
Cx80 x8_0 vss {cwire}
Cx81 x8_1 vss {cwire}
Cx82 x8_2 vss {cwire}
Cx83 x8_3 vss {cwire}
Cx84 x8_4 vss {cwire}
Cx85 x8_5 vss {cwire}
Cx86 x8_6 vss {cwire}
Cx87 x8_7 vss {cwire}
Cs2a0 s2a0 vss {cwire}
Cs2b0 s2b0 vss {cwire}
Cs2c0 s2c0 vss {cwire}
Cs2a1 s2a1 vss {cwire}
Cs2b1 s2b1 vss {cwire}
Cs2c1 s2c1 vss {cwire}
Cs2a2 s2a2 vss {cwire}
Cs2b2 s2b2 vss {cwire}
Cs2c2 s2c2 vss {cwire}
Cs2a3 s2a3 vss {cwire}
Cs2b3 s2b3 vss {cwire}
Cs2c3 s2c3 vss {cwire}
.ends ser16to4
