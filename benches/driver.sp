* driver bench, ffe off, codes at 7, 100 ohm differential load
.include ../cells/tapsel.sp
.include ../cells/predrv.sp
.include ../cells/sstslice.sp
.include ../cells/pad.sp
.include ../blocks/driver.sp

* supplies and static configuration, ramped from zero
Vdrv vdd_drv 0 pwl(0 0 20p {vdd})
Vpredrv vdd_pre 0 pwl(0 0 20p {vdd})
Vone one 0 pwl(0 0 20p {vdd})
Vsel sel 0 0

* streams through 200 ohm, 40 ps unit interval, long runs then 32 bits of prbs7
Vmain main_src 0 pwl(0p 0 360p 0 372p {vdd} 680p {vdd} 692p 0 1080p 0 1092p {vdd} 1120p {vdd}
+ 1132p 0 1240p 0 1252p {vdd} 1280p {vdd} 1292p 0 1320p 0 1332p {vdd} 1400p {vdd} 1412p 0 1480p 0
+ 1492p {vdd} 1600p {vdd} 1612p 0 1640p 0 1652p {vdd} 1680p {vdd} 1692p 0 1720p 0 1732p {vdd}
+ 1760p {vdd} 1772p 0 1840p 0 1852p {vdd} 2040p {vdd} 2052p 0 2080p 0 2092p {vdd} 2120p {vdd}
+ 2132p 0)
Rmain main_src main 200
Vpre pre_src 0 pwl(0p 0 320p 0 332p {vdd} 640p {vdd} 652p 0 1040p 0 1052p {vdd} 1080p {vdd} 1092p 0
+ 1200p 0 1212p {vdd} 1240p {vdd} 1252p 0 1280p 0 1292p {vdd} 1360p {vdd} 1372p 0 1440p 0
+ 1452p {vdd} 1560p {vdd} 1572p 0 1600p 0 1612p {vdd} 1640p {vdd} 1652p 0 1680p 0 1692p {vdd}
+ 1720p {vdd} 1732p 0 1800p 0 1812p {vdd} 2000p {vdd} 2012p 0 2040p 0 2052p {vdd} 2080p {vdd}
+ 2092p 0)
Rpre pre_src pre 200
Vpost post_src 0 pwl(0p 0 400p 0 412p {vdd} 720p {vdd} 732p 0 1120p 0 1132p {vdd} 1160p {vdd}
+ 1172p 0 1280p 0 1292p {vdd} 1320p {vdd} 1332p 0 1360p 0 1372p {vdd} 1440p {vdd} 1452p 0 1520p 0
+ 1532p {vdd} 1640p {vdd} 1652p 0 1680p 0 1692p {vdd} 1720p {vdd} 1732p 0 1760p 0 1772p {vdd}
+ 1800p {vdd} 1812p 0 1880p 0 1892p {vdd} 2080p {vdd} 2092p 0 2120p 0 2132p {vdd} 2160p {vdd}
+ 2172p 0)
Rpost post_src post 200

* complements of the streams
Bmainb mainb_src 0 v=v(one)-v(main_src)
Rmainb mainb_src mainb 200
Bpreb preb_src 0 v=v(one)-v(pre_src)
Rpreb preb_src preb 200
Bpostb postb_src 0 v=v(one)-v(post_src)
Rpostb postb_src postb 200

xdrv main mainb pre preb post postb sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel
+ sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel
+ sel one one one sel one one one txp txn vdd_drv vdd_pre 0 driver

Rload txp txn 100

.control
* start from zero with ramped supplies, because the operating point of the full driver needs gmin stepping and takes minutes
* a 2 ps step limit moves the output crossing by less than 0.2 ps against 1 ps
option klu
tran 1p 2.36n 0 2p uic
let vd = v(txp) - v(txn)

* settled levels at the ends of the long runs
meas tran vhigh find vd at=670p
meas tran vlow find vd at=1000p
meas tran txp_high find v(txp) at=670p
meas tran txp_low find v(txp) at=1000p
meas tran vsupply find v(vdd_drv) at=670p
let vppd_mv = (vhigh - vlow)*1000
echo vppd_mv = $&vppd_mv

* 20 to 80% of the first rising edge
let v20 = vlow + 0.2*(vhigh - vlow)
let v80 = vlow + 0.8*(vhigh - vlow)
meas tran t20 when vd=$&v20 rise=1 from=360p to=670p
meas tran t80 when vd=$&v80 rise=1 from=360p to=670p
let edge_ps = (t80 - t20)*1e12
echo edge_ps = $&edge_ps

* p side legs from the settled levels, the load current is the differential voltage over 100 ohm
let z_pu_ohm = (vsupply - txp_high)/(vhigh/100)
let z_pd_ohm = txp_low/(-vlow/100)
echo z_pu_ohm = $&z_pu_ohm
echo z_pd_ohm = $&z_pd_ohm

* power over the prbs bits
meas tran idrv avg i(vdrv) from=1060p to=2340p
meas tran ipre avg i(vpredrv) from=1060p to=2340p
let power_drv_uw = -idrv*vsupply*1e6
let power_pre_uw = -ipre*vsupply*1e6
echo power_drv_uw = $&power_drv_uw
echo power_pre_uw = $&power_pre_uw
rusage totiter traniter
.endc
.end
