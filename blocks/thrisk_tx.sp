* analog top of the transmitter slice
.include ser16to4.sp
.include ffemux.sp
.include driver.sp
.include zcal.sp

.subckt thrisk_tx ser_d15 ser_d14 ser_d13 ser_d12 ser_d11 ser_d10 ser_d9 ser_d8 ser_d7 ser_d6 ser_d5 ser_d4 ser_d3 ser_d2 ser_d1 ser_d0 ck0 ck90 ck180 ck270 rst_n clk_ser
+ pu3 pu2 pu1 pu0 pd3 pd2 pd1 pd0 sel31 sel30 sel29 sel28 sel27 sel26 sel25 sel24 sel23 sel22 sel21 sel20 sel19 sel18 sel17 sel16 sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ cmp_trim5 cmp_trim4 cmp_trim3 cmp_trim2 cmp_trim1 cmp_trim0 cmp_clk cal_sel1 cal_sel0 rep_en cmp_out txp txn rext
+ vdd_drv vdd_pre vdd_mux vdd_clk vdd_ser vdd_cal vss

* serialiser with reset and dividers
xser ser_d15 ser_d14 ser_d13 ser_d12 ser_d11 ser_d10 ser_d9 ser_d8 ser_d7 ser_d6 ser_d5 ser_d4 ser_d3 ser_d2 ser_d1 ser_d0 ck0_local rst_n clk_ser lane3 lane2 lane1 lane0 vdd_ser vss ser16to4

* retiming, ffe streams and clock buffers
xffe lane3 lane2 lane1 lane0 ck0 ck90 ck180 ck270 main mainb pre preb post postb ck0_local vdd_mux vdd_clk vss ffemux

* slices and pads
xdrv main mainb pre preb post postb sel31 sel30 sel29 sel28 sel27 sel26 sel25 sel24 sel23 sel22 sel21 sel20 sel19 sel18 sel17 sel16 sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ pu3 pu2 pu1 pu0 pd3 pd2 pd1 pd0 txp txn vdd_drv vdd_pre vss driver

* impedance calibration
xcal pu3 pu2 pu1 pu0 pd3 pd2 pd1 pd0 cmp_trim5 cmp_trim4 cmp_trim3 cmp_trim2 cmp_trim1 cmp_trim0
+ cmp_clk cal_sel1 cal_sel0 rep_en cmp_out rext vdd_drv vdd_cal vss zcal

* stream wires across the sixteen slices
cmain main vss {16*cwire*wireload}
cmainb mainb vss {16*cwire*wireload}
cpre pre vss {16*cwire*wireload}
cpreb preb vss {16*cwire*wireload}
cpost post vss {16*cwire*wireload}
cpostb postb vss {16*cwire*wireload}
clane3 lane3 vss {cwire}
clane2 lane2 vss {cwire}
clane1 lane1 vss {cwire}
clane0 lane0 vss {cwire}
cck0 ck0_local vss {cwire}
.ends thrisk_tx
