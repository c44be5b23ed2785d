zcal bench, trim ladder, comparator decisions, replica nodes and calibration power
.include ../cells/inv.sp
.include ../cells/tgate.sp
.include ../cells/refdiv.sp
.include ../cells/trimdac.sp
.include ../cells/strongarm.sp
.include ../cells/predrv.sp
.include ../cells/sstslice.sp
.include ../cells/pad.sp
.include ../blocks/zcal.sp

* supplies
vdrv vdd_drv 0 {vdd}
vcal vdd_cal 0 {vdd}
vbench vdd_bench 0 {vdd}

* codes, the dc value for the sweeps and a pwl for the transient
* the bits are decoded from the code voltage by the bench and driven through 200 ohm
* the trim steps between 31 and 33 0.2 ns after each decision's clock falls, 4.92 ns before the next
vtrimcode trimcode 0 dc 32 pwl(0 31 5.82n 31 5.83n 33 16.06n 33 16.07n 31 26.30n 31 26.31n 33)
vpucode pucode 0 dc 7
vpdcode pdcode 0 dc 7
Btrim5 trim5_src 0 V = {vdd}*(floor(v(trimcode)/32+1e-6) - 2*floor(v(trimcode)/64+1e-6))
Btrim4 trim4_src 0 V = {vdd}*(floor(v(trimcode)/16+1e-6) - 2*floor(v(trimcode)/32+1e-6))
Btrim3 trim3_src 0 V = {vdd}*(floor(v(trimcode)/8+1e-6) - 2*floor(v(trimcode)/16+1e-6))
Btrim2 trim2_src 0 V = {vdd}*(floor(v(trimcode)/4+1e-6) - 2*floor(v(trimcode)/8+1e-6))
Btrim1 trim1_src 0 V = {vdd}*(floor(v(trimcode)/2+1e-6) - 2*floor(v(trimcode)/4+1e-6))
Btrim0 trim0_src 0 V = {vdd}*(floor(v(trimcode)+1e-6) - 2*floor(v(trimcode)/2+1e-6))
Bpu3 pu3_src 0 V = {vdd}*(floor(v(pucode)/8+1e-6) - 2*floor(v(pucode)/16+1e-6))
Bpu2 pu2_src 0 V = {vdd}*(floor(v(pucode)/4+1e-6) - 2*floor(v(pucode)/8+1e-6))
Bpu1 pu1_src 0 V = {vdd}*(floor(v(pucode)/2+1e-6) - 2*floor(v(pucode)/4+1e-6))
Bpu0 pu0_src 0 V = {vdd}*(floor(v(pucode)+1e-6) - 2*floor(v(pucode)/2+1e-6))
Bpd3 pd3_src 0 V = {vdd}*(floor(v(pdcode)/8+1e-6) - 2*floor(v(pdcode)/16+1e-6))
Bpd2 pd2_src 0 V = {vdd}*(floor(v(pdcode)/4+1e-6) - 2*floor(v(pdcode)/8+1e-6))
Bpd1 pd1_src 0 V = {vdd}*(floor(v(pdcode)/2+1e-6) - 2*floor(v(pdcode)/4+1e-6))
Bpd0 pd0_src 0 V = {vdd}*(floor(v(pdcode)+1e-6) - 2*floor(v(pdcode)/2+1e-6))
Rtrim5 trim5_src trim5 200
Rtrim4 trim4_src trim4 200
Rtrim3 trim3_src trim3 200
Rtrim2 trim2_src trim2 200
Rtrim1 trim1_src trim1 200
Rtrim0 trim0_src trim0 200
Rpu3 pu3_src pu3 200
Rpu2 pu2_src pu2 200
Rpu1 pu1_src pu1 200
Rpu0 pu0_src pu0 200
Rpd3 pd3_src pd3 200
Rpd2 pd2_src pd2 200
Rpd1 pd1_src pd1 200
Rpd0 pd0_src pd0 200

* control inputs, offset select and replicas on
vsel1 sel1_src 0 0
vsel0 sel0_src 0 0
vrepen rep_src 0 {vdd}
Rsel1 sel1_src cal_sel1 200
Rsel0 sel0_src cal_sel0 200
Rrepen rep_src rep_en 200

* comparator clocks at the logic's rates
* the trim search decides at word/8 (10.24 ns, high for four words), so that the trim input, which
* settles through 20 to 50 kohm into 20 fF, has settled at every decision. At 1 GHz the threshold moves
* by 1.3 mV between a first and a sixth decision. The loop decides at word/2 (2.56 ns, high for one word),
* the highest comparator rate in the design, which fits its 15 decisions into each replica's 32 words.
* The lone comparator runs at that rate, its edges 0.4 ns off those of cmp_clk.
vclk clk_src 0 pulse(0 {vdd} 0.5n 15p 15p 5.105n 10.24n)
Rclk clk_src cmp_clk 200
vlclk lclk_src 0 pulse(0 {vdd} 0.9n 15p 15p 1.265n 2.56n)
Rlclk lclk_src lone_clk 200

* precision resistor off chip, no spread
Rext rext 0 200

xzcal pu3 pu2 pu1 pu0 pd3 pd2 pd1 pd0 trim5 trim4 trim3 trim2 trim1 trim0
+ cmp_clk cal_sel1 cal_sel0 rep_en cmp_out rext vdd_drv vdd_cal 0 zcal
xload cmp_out cmp_load vdd_cal 0 inv

* lone comparator, 1 mv steps of alternating sign around vdd/2, each step as its clock falls
vcmn cmn_src 0 {vdd/2}
vcmp cmp_src 0 pwl(0 {vdd/2+1m} 2.18n {vdd/2+1m} 2.19n {vdd/2-1m} 4.74n {vdd/2-1m} 4.75n {vdd/2+1m}
+ 7.30n {vdd/2+1m} 7.31n {vdd/2-1m})
Rcmn cmn_src cmn 500
Rcmp cmp_src cmp 500
xlone cmp cmn lone_clk lone_q vdd_bench 0 strongarm
xloneload lone_q lone_load vdd_bench 0 inv

* a 10 Gohm shunt on every node lets the operating point converge at ss 0 C and ff, where a node
* between two stacked devices that are both off is held by leakage alone
.options klu rshunt=1e10
.control
* ladder taps, mid-scale code and replica nodes at codes 7
op
let taps = vector(64)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let taps[$k] = v(xzcal.xtrim.tap$k)
end
let taps[32] = v(xzcal.ref)
let steps = taps[1,63] - taps[0,62]
let trim_step_mv = mean(steps) * 1000
let trim_dnl_lsb = vecmax(abs(steps / mean(steps) - 1))
let trim_mid_error_mv = (v(xzcal.trimref) - v(xzcal.ref)) * 1000
let half_supply_mv = v(vdd_drv) * 500
let rext_code7_mv = v(rext) * 1000
let pdmid_code7_mv = v(xzcal.pdmid) * 1000
echo trim_step_mv = $&trim_step_mv
echo trim_dnl_lsb = $&trim_dnl_lsb
echo trim_mid_error_mv = $&trim_mid_error_mv
echo half_supply_mv = $&half_supply_mv
echo rext_code7_mv = $&rext_code7_mv
echo pdmid_code7_mv = $&pdmid_code7_mv

* full scale through the selector
dc vtrimcode 0 63 63
let span = v(xzcal.trimref)
let trim_span_mv = (span[1] - span[0]) * 1000
let trim_low_mv = (span[0] - v(xzcal.ref)[0]) * 1000
echo trim_span_mv = $&trim_span_mv
echo trim_low_mv = $&trim_low_mv

* neighbours of code 7
dc vpucode 8 8 1
let rext_code8_mv = v(rext) * 1000
echo rext_code8_mv = $&rext_code8_mv
dc vpdcode 8 8 1
let pdmid_code8_mv = v(xzcal.pdmid) * 1000
echo pdmid_code8_mv = $&pdmid_code8_mv

* trim decisions at word/8, offset select with the trim at 31 and 33, replicas on
* lone decisions at word/2
* each decision is read just before the next rise, as the logic reads it
* steps of 1 ps, because with 2 ps the run stopped on a time step too small at tt where cmp_clk
* falls after the second decision
tran 1p 41.5n 0 1p
let half = v(vdd_cal)[0] / 2
meas tran q_trim31 find v(cmp_out) at=10.69n
meas tran q_trim33 find v(cmp_out) at=20.93n
meas tran q_trim31b find v(cmp_out) at=31.17n
meas tran q_trim33b find v(cmp_out) at=41.41n
meas tran lone_up1 find v(lone_q) at=3.41n
meas tran lone_down1 find v(lone_q) at=5.97n
meas tran lone_up2 find v(lone_q) at=8.53n
meas tran lone_down2 find v(lone_q) at=11.09n

* clock to output of the trimmed comparator at the second and third decisions, where q falls and rises
meas tran clk_to_q trig v(cmp_clk) val=$&half td=10.6n rise=1 targ v(cmp_out) val=$&half td=10.6n fall=1
meas tran clk_to_q_rise trig v(cmp_clk) val=$&half td=20.9n rise=1 targ v(cmp_out) val=$&half td=20.9n rise=1
meas tran idrv avg i(vdrv) from=10.74n to=31.22n
meas tran ical avg i(vcal) from=10.74n to=31.22n
let cmp_decisions_ok = (q_trim31 gt half) + (q_trim33 lt half) + (q_trim31b gt half) + (q_trim33b lt half)
let lone_1mv_ok = (lone_up1 gt half) + (lone_down1 lt half) + (lone_up2 gt half) + (lone_down2 lt half)
let power_cal_uw = -(idrv + ical) * v(vdd_cal)[0] * 1e6
let clk_to_q_ps = clk_to_q * 1e12
let clk_to_q_rise_ps = clk_to_q_rise * 1e12
echo cmp_decisions_ok = $&cmp_decisions_ok
echo lone_1mv_ok = $&lone_1mv_ok
echo clk_to_q_ps = $&clk_to_q_ps
echo clk_to_q_rise_ps = $&clk_to_q_rise_ps
echo power_cal_uw = $&power_cal_uw
.endc
