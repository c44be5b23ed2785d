replica bench, replica 1 pull-up against four driver slices at the same code
.include ../cells/inv.sp
.include ../cells/tgate.sp
.include ../cells/refdiv.sp
.include ../cells/trimdac.sp
.include ../cells/strongarm.sp
.include ../cells/predrv.sp
.include ../cells/sstslice.sp
.include ../cells/tapsel.sp
.include ../cells/pad.sp
.include ../blocks/zcal.sp
.include ../blocks/slice.sp

.param pu_code=7
.param pd_code=7

* supplies
vdrv vdd_drv 0 {vdd}
vcal vdd_cal 0 {vdd}

* codes and controls through 200 ohm
vone one 0 {vdd}
vzero zero 0 0
Bpu3 pu3_src 0 V = {vdd*(floor(pu_code/8) - 2*floor(pu_code/16))}
Bpu2 pu2_src 0 V = {vdd*(floor(pu_code/4) - 2*floor(pu_code/8))}
Bpu1 pu1_src 0 V = {vdd*(floor(pu_code/2) - 2*floor(pu_code/4))}
Bpu0 pu0_src 0 V = {vdd*(pu_code - 2*floor(pu_code/2))}
Bpd3 pd3_src 0 V = {vdd*(floor(pd_code/8) - 2*floor(pd_code/16))}
Bpd2 pd2_src 0 V = {vdd*(floor(pd_code/4) - 2*floor(pd_code/8))}
Bpd1 pd1_src 0 V = {vdd*(floor(pd_code/2) - 2*floor(pd_code/4))}
Bpd0 pd0_src 0 V = {vdd*(pd_code - 2*floor(pd_code/2))}
Rpu3 pu3_src pu3 200
Rpu2 pu2_src pu2 200
Rpu1 pu1_src pu1 200
Rpu0 pu0_src pu0 200
Rpd3 pd3_src pd3 200
Rpd2 pd2_src pd2 200
Rpd1 pd1_src pd1 200
Rpd0 pd0_src pd0 200
Rrepen one rep_en 200
Rsel1 zero cal_sel1 200
Rsel0 one cal_sel0 200
Rclk zero cmp_clk 200

* replica 1 into the precision resistor
Rext rext 0 200
xzcal pu3 pu2 pu1 pu0 pd3 pd2 pd1 pd0 one zero zero zero zero zero
+ cmp_clk cal_sel1 cal_sel0 rep_en cmp_out rext vdd_drv vdd_cal 0 zcal

* four driver slices with main high, the same 200 ohm on txp
xslice0 one zero zero zero zero pu3 pu2 pu1 pu0 pd3 pd2 pd1 pd0 txp txn0 vdd_drv vdd_cal 0 slice
xslice1 one zero zero zero zero pu3 pu2 pu1 pu0 pd3 pd2 pd1 pd0 txp txn1 vdd_drv vdd_cal 0 slice
xslice2 one zero zero zero zero pu3 pu2 pu1 pu0 pd3 pd2 pd1 pd0 txp txn2 vdd_drv vdd_cal 0 slice
xslice3 one zero zero zero zero pu3 pu2 pu1 pu0 pd3 pd2 pd1 pd0 txp txn3 vdd_drv vdd_cal 0 slice
xpadp txp 0 pad
Rtxp txp 0 200
Rtxn0 txn0 0 200
Rtxn1 txn1 0 200
Rtxn2 txn2 0 200
Rtxn3 txn3 0 200

* a 10 Gohm shunt on every node lets the operating point converge at ss 0 C and ff, where a node
* between two stacked devices that are both off is held by leakage alone
.options klu rshunt=1e10
.control
op
let replica_ohm = (v(vdd_drv) - v(rext)) / (v(rext) / 200)
let slices_ohm = (v(vdd_drv) - v(txp)) / (v(txp) / 200)
let replica_ratio = replica_ohm / slices_ohm
echo replica_ohm = $&replica_ohm
echo slices_ohm = $&slices_ohm
echo replica_ratio = $&replica_ratio
.endc
