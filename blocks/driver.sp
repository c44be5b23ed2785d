* sixteen sst slices and the two pads
.include slice.sp

.subckt driver main mainb pre preb post postb sel31 sel30 sel29 sel28 sel27 sel26 sel25 sel24 sel23 sel22 sel21 sel20 sel19 sel18 sel17 sel16
+ sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ pu3 pu2 pu1 pu0 pd3 pd2 pd1 pd0 txp txn vdd_drv vdd_pre vss

xs0 main mainb pre preb post postb sel1 sel0 pu3 pu2 pu1 pu0 pd3 pd2 pd1 pd0 txp txn vdd_drv vdd_pre vss slice
xs1 main mainb pre preb post postb sel3 sel2 pu3 pu2 pu1 pu0 pd3 pd2 pd1 pd0 txp txn vdd_drv vdd_pre vss slice
xs2 main mainb pre preb post postb sel5 sel4 pu3 pu2 pu1 pu0 pd3 pd2 pd1 pd0 txp txn vdd_drv vdd_pre vss slice
xs3 main mainb pre preb post postb sel7 sel6 pu3 pu2 pu1 pu0 pd3 pd2 pd1 pd0 txp txn vdd_drv vdd_pre vss slice
xs4 main mainb pre preb post postb sel9 sel8 pu3 pu2 pu1 pu0 pd3 pd2 pd1 pd0 txp txn vdd_drv vdd_pre vss slice
xs5 main mainb pre preb post postb sel11 sel10 pu3 pu2 pu1 pu0 pd3 pd2 pd1 pd0 txp txn vdd_drv vdd_pre vss slice
xs6 main mainb pre preb post postb sel13 sel12 pu3 pu2 pu1 pu0 pd3 pd2 pd1 pd0 txp txn vdd_drv vdd_pre vss slice
xs7 main mainb pre preb post postb sel15 sel14 pu3 pu2 pu1 pu0 pd3 pd2 pd1 pd0 txp txn vdd_drv vdd_pre vss slice
xs8 main mainb pre preb post postb sel17 sel16 pu3 pu2 pu1 pu0 pd3 pd2 pd1 pd0 txp txn vdd_drv vdd_pre vss slice
xs9 main mainb pre preb post postb sel19 sel18 pu3 pu2 pu1 pu0 pd3 pd2 pd1 pd0 txp txn vdd_drv vdd_pre vss slice
xs10 main mainb pre preb post postb sel21 sel20 pu3 pu2 pu1 pu0 pd3 pd2 pd1 pd0 txp txn vdd_drv vdd_pre vss slice
xs11 main mainb pre preb post postb sel23 sel22 pu3 pu2 pu1 pu0 pd3 pd2 pd1 pd0 txp txn vdd_drv vdd_pre vss slice
xs12 main mainb pre preb post postb sel25 sel24 pu3 pu2 pu1 pu0 pd3 pd2 pd1 pd0 txp txn vdd_drv vdd_pre vss slice
xs13 main mainb pre preb post postb sel27 sel26 pu3 pu2 pu1 pu0 pd3 pd2 pd1 pd0 txp txn vdd_drv vdd_pre vss slice
xs14 main mainb pre preb post postb sel29 sel28 pu3 pu2 pu1 pu0 pd3 pd2 pd1 pd0 txp txn vdd_drv vdd_pre vss slice
xs15 main mainb pre preb post postb sel31 sel30 pu3 pu2 pu1 pu0 pd3 pd2 pd1 pd0 txp txn vdd_drv vdd_pre vss slice

xpadp txp vss pad
xpadn txn vss pad
.ends driver
