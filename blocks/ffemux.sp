* ffe retiming and the three quarter-rate muxes
.include ../cells/inv.sp
.subckt ffemux lane3 lane2 lane1 lane0 ck0 ck90 ck180 ck270 main mainb pre preb post postb ck0_local vdd_mux vdd_clk vss

* local phases for the latches
xcb0 ck0 c0 vdd_clk vss clkbuf
xcb90 ck90 c90 vdd_clk vss clkbuf
xcb180 ck180 c180 vdd_clk vss clkbuf
xcb270 ck270 c270 vdd_clk vss clkbuf

* local phases for the slot pulses
* the muxes have buffers of their own, because the latch load moves the edges of the latch phases with the
* data (by up to 0.6 ps, and the duty cycle by up to 1.9 ps, at ss with doubled wire loads), and the
* overlap of neighbouring slot pulses moved with them.
xcm0 ck0 cmux0 vdd_clk vss clkbuf
xcm90 ck90 cmux90 vdd_clk vss clkbuf
xcm180 ck180 cmux180 vdd_clk vss clkbuf
xcm270 ck270 cmux270 vdd_clk vss clkbuf

* serialiser clock
* ck0_local has its own buffer, because the divider load on c0 would skew it against the other phases.
xcbser ck0 ck0_local vdd_clk vss clkbuf

* bank a, lanes sampled on c270 rising
xam0 lane0 c90 c270 m0 vdd_mux vss latch
xam1 lane1 c90 c270 m1 vdd_mux vss latch
xam2 lane2 c90 c270 m2 vdd_mux vss latch
xam3 lane3 c90 c270 m3 vdd_mux vss latch
xas0 m0 c270 c90 a0 vdd_mux vss latch
xas1 m1 c270 c90 a1 vdd_mux vss latch
xas2 m2 c270 c90 a2 vdd_mux vss latch
xas3 m3 c270 c90 a3 vdd_mux vss latch

* bank b, a2 and a3 sampled on c90 rising
xbm2 a2 c270 c90 bm2 vdd_mux vss latch
xbm3 a3 c270 c90 bm3 vdd_mux vss latch
xbs2 bm2 c90 c270 b2 vdd_mux vss latch
xbs3 bm3 c90 c270 b3 vdd_mux vss latch

* load matching
* ten inverters on each of c0 and c180 repeat the bank a and b clock load, which keeps the latch phases
* in quadrature. Only the gate load matters, so the outputs of each group are joined and left unloaded.
xload_c0_0 c0 load_c0 vdd_mux vss inv
xload_c0_1 c0 load_c0 vdd_mux vss inv
xload_c0_2 c0 load_c0 vdd_mux vss inv
xload_c0_3 c0 load_c0 vdd_mux vss inv
xload_c0_4 c0 load_c0 vdd_mux vss inv
xload_c0_5 c0 load_c0 vdd_mux vss inv
xload_c0_6 c0 load_c0 vdd_mux vss inv
xload_c0_7 c0 load_c0 vdd_mux vss inv
xload_c0_8 c0 load_c0 vdd_mux vss inv
xload_c0_9 c0 load_c0 vdd_mux vss inv
xload_c180_0 c180 load_c180 vdd_mux vss inv
xload_c180_1 c180 load_c180 vdd_mux vss inv
xload_c180_2 c180 load_c180 vdd_mux vss inv
xload_c180_3 c180 load_c180 vdd_mux vss inv
xload_c180_4 c180 load_c180 vdd_mux vss inv
xload_c180_5 c180 load_c180 vdd_mux vss inv
xload_c180_6 c180 load_c180 vdd_mux vss inv
xload_c180_7 c180 load_c180 vdd_mux vss inv
xload_c180_8 c180 load_c180 vdd_mux vss inv
xload_c180_9 c180 load_c180 vdd_mux vss inv

* slot 0 retiming, closes on c180 falling
* main0 and pre0 take the bank a masters instead of the lanes, so their hold time does not
* depend on the serialiser delay.
xrm0 m0 c180 c0 main0 vdd_mux vss latch
xrp0 m1 c180 c0 pre0 vdd_mux vss latch
xrq0 b3 c180 c0 post0 vdd_mux vss latch

* slot 1 retiming, closes on c270 falling
xrm1 a1 c270 c90 main1 vdd_mux vss latch
xrp1 a2 c270 c90 pre1 vdd_mux vss latch
xrq1 a0 c270 c90 post1 vdd_mux vss latch

* slot 2 retiming, closes on c0 falling
xrm2 a2 c0 c180 main2 vdd_mux vss latch
xrp2 a3 c0 c180 pre2 vdd_mux vss latch
xrq2 a1 c0 c180 post2 vdd_mux vss latch

* slot 3 retiming, closes on c90 falling
* pre3 takes lane0 itself. Through m0, which is transparent on the same phase, it needed two latch
* delays between the lane edge and c90 falling and failed at ss. Its hold is 40 ps plus the serialiser delay.
xrm3 b3 c90 c270 main3 vdd_mux vss latch
xrp3 lane0 c90 c270 pre3 vdd_mux vss latch
xrq3 b2 c90 c270 post3 vdd_mux vss latch

* streams
xmain main0 main1 main2 main3 cmux0 cmux90 cmux180 cmux270 main mainb vdd_mux vss mux4
xpre pre0 pre1 pre2 pre3 cmux0 cmux90 cmux180 cmux270 pre preb vdd_mux vss mux4
xpost post0 post1 post2 post3 cmux0 cmux90 cmux180 cmux270 post postb vdd_mux vss mux4

* bank nets
Cm0 m0 vss {cwire}
Cm1 m1 vss {cwire}
Cm2 m2 vss {cwire}
Cm3 m3 vss {cwire}
Ca0 a0 vss {cwire}
Ca1 a1 vss {cwire}
Ca2 a2 vss {cwire}
Ca3 a3 vss {cwire}
Cbm2 bm2 vss {cwire}
Cbm3 bm3 vss {cwire}
Cb2 b2 vss {cwire}
Cb3 b3 vss {cwire}

Cload_c0 load_c0 vss {cwire}
Cload_c180 load_c180 vss {cwire}

* mux inputs
Cmain0 main0 vss {cwire*wireload}
Cmain1 main1 vss {cwire*wireload}
Cmain2 main2 vss {cwire*wireload}
Cmain3 main3 vss {cwire*wireload}
Cpre0 pre0 vss {cwire*wireload}
Cpre1 pre1 vss {cwire*wireload}
Cpre2 pre2 vss {cwire*wireload}
Cpre3 pre3 vss {cwire*wireload}
Cpost0 post0 vss {cwire*wireload}
Cpost1 post1 vss {cwire*wireload}
Cpost2 post2 vss {cwire*wireload}
Cpost3 post3 vss {cwire*wireload}
.ends ffemux
