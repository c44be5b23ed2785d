* pull-down code step, pull-up code held at 7
.include ../cells/predrv.sp
.include ../cells/sstslice.sp

Vdd vdd 0 {vdd}
Vhigh one 0 {vdd}

* pu code 7, pd code set by the loop
Vpd3 pd3 0 0
Vpd2 pd2 0 0
Vpd1 pd1 0 0
Vpd0 pd0 0 0

* one side of one slice driving high, and a copy driving low
xpreu one 0 one one one pd3 pd2 pd1 pd0 gpu4 gpu3 gpu2 gpu1 gpu0 gnu4 gnu3 gnu2 gnu1 gnu0 vdd 0 predrv
xsstu gpu4 gpu3 gpu2 gpu1 gpu0 gnu4 gnu3 gnu2 gnu1 gnu0 outu vdd 0 sstslice
xpred 0 0 one one one pd3 pd2 pd1 pd0 gpd4 gpd3 gpd2 gpd1 gpd0 gnd4 gnd3 gnd2 gnd1 gnd0 vdd 0 predrv
xsstd gpd4 gpd3 gpd2 gpd1 gpd0 gnd4 gnd3 gnd2 gnd1 gnd0 outd vdd 0 sstslice

* outputs held at the operating point of the 100 ohm load, a quarter of the supply across each leg
Vou outu 0 {0.75*vdd}
Vod outd 0 {0.25*vdd}

* 10 Gohm from every node to ground, because the operating point at ff fails on some codes without it
.option rshunt=1e10

.control
* printed resistances are one slice leg divided by 16, the leg of a whole driver side
op
let vsupply = v(vdd)
set vsupply = $&vsupply
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let b3 = floor($code/8)
  let b2 = floor($code/4) - 2*floor($code/8)
  let b1 = floor($code/2) - 2*floor($code/4)
  let b0 = $code - 2*floor($code/2)
  alter vpd3 dc = b3*$vsupply
  alter vpd2 dc = b2*$vsupply
  alter vpd1 dc = b1*$vsupply
  alter vpd0 dc = b0*$vsupply
  op
  let r_pu = 0.25*$vsupply/i(vou)/16
  let r_pd = 0.25*$vsupply/(-i(vod))/16
  echo r_pd{$code}_ohm = $&r_pd
  echo r_pu{$code}_ohm = $&r_pu
  if $code = 0
    set rpd_first = $&r_pd
    set rpu_first = $&r_pu
  end
  set rpd_last = $&r_pd
  set rpu_last = $&r_pu
end
let pd_change_pct = 100*($rpd_first - $rpd_last)/$rpd_first
let pu_change_pct = 100*($rpu_first - $rpu_last)/$rpu_first
echo pd_change_pct = $&pd_change_pct
echo pu_change_pct = $&pu_change_pct
.endc
.end
