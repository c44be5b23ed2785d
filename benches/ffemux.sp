ffemux bench, prbs7 lanes through the retiming banks into the main, pre and post streams
.include ../cells/clkbuf.sp
.include ../cells/latch.sp
.include ../cells/mux4.sp
.include ../blocks/ffemux.sp

* supplies
vmux vdd_mux 0 {vdd}
vclk vdd_clk 0 {vdd}
vgnd vss 0 0

* phases at 6.25 GHz, 15 ps edges, 100 ohm source
vck0 sck0 vss pulse(0 {vdd} 152.5p 15p 15p 65p 160p)
vck90 sck90 vss pulse(0 {vdd} 32.5p 15p 15p 65p 160p)
vck180 sck180 vss pulse(0 {vdd} 72.5p 15p 15p 65p 160p)
vck270 sck270 vss pulse(0 {vdd} 112.5p 15p 15p 65p 160p)
rck0 sck0 ck0 100
rck90 sck90 ck90 100
rck180 sck180 ck180 100
rck270 sck270 ck270 100

* lanes, prbs7 (x^7 + x^6 + 1, seed all ones) from bit 0
* lane k holds bit 4j+k from 160j-115 ps to 160j+45 ps, 500 ohm source
vlane0 slane0 vss pwl(
+ 0p {vdd} 197.5p {vdd} 212.5p 0 677.5p 0 692.5p {vdd} 837.5p {vdd} 852.5p 0 1157.5p 0
+ 1172.5p {vdd} 1317.5p {vdd} 1332.5p 0 1637.5p 0 1652.5p {vdd} 1957.5p {vdd} 1972.5p 0 2117.5p 0
+ 2132.5p {vdd} 2437.5p {vdd} 2452.5p 0 2597.5p 0 2612.5p {vdd} 2757.5p {vdd} 2772.5p 0 2917.5p 0
+ 2932.5p {vdd} 3237.5p {vdd} 3252.5p 0 3397.5p 0 3412.5p {vdd} 4037.5p {vdd} 4052.5p 0 4197.5p 0
+ 4212.5p {vdd})
vlane1 slane1 vss pwl(
+ 0p {vdd} 197.5p {vdd} 212.5p 0 357.5p 0 372.5p {vdd} 517.5p {vdd} 532.5p 0 837.5p 0
+ 852.5p {vdd} 997.5p {vdd} 1012.5p 0 1157.5p 0 1172.5p {vdd} 1637.5p {vdd} 1652.5p 0 1797.5p 0
+ 1812.5p {vdd} 2277.5p {vdd} 2292.5p 0 2597.5p 0 2612.5p {vdd} 2917.5p {vdd} 2932.5p 0 3237.5p 0
+ 3252.5p {vdd} 3397.5p {vdd} 3412.5p 0 3557.5p 0 3572.5p {vdd} 3717.5p {vdd} 3732.5p 0 3877.5p 0
+ 3892.5p {vdd} 4037.5p {vdd} 4052.5p 0 4197.5p 0 4212.5p {vdd})
vlane2 slane2 vss pwl(
+ 0p {vdd} 197.5p {vdd} 212.5p 0 1157.5p 0 1172.5p {vdd} 1317.5p {vdd} 1332.5p 0 2117.5p 0
+ 2132.5p {vdd} 2437.5p {vdd} 2452.5p 0 3077.5p 0 3092.5p {vdd} 3237.5p {vdd} 3252.5p 0 3397.5p 0
+ 3412.5p {vdd} 3557.5p {vdd} 3572.5p 0 4037.5p 0 4052.5p {vdd})
vlane3 slane3 vss pwl(
+ 0p {vdd} 37.5p {vdd} 52.5p 0 517.5p 0 532.5p {vdd} 677.5p {vdd} 692.5p 0 837.5p 0
+ 852.5p {vdd} 1157.5p {vdd} 1172.5p 0 1477.5p 0 1492.5p {vdd} 1957.5p {vdd} 1972.5p 0 2117.5p 0
+ 2132.5p {vdd} 2277.5p {vdd} 2292.5p 0 2437.5p 0 2452.5p {vdd} 2597.5p {vdd} 2612.5p 0 2917.5p 0
+ 2932.5p {vdd} 3717.5p {vdd} 3732.5p 0 3877.5p 0 3892.5p {vdd} 4037.5p {vdd} 4052.5p 0)
rlane0 slane0 lane0 500
rlane1 slane1 lane1 500
rlane2 slane2 lane2 500
rlane3 slane3 lane3 500

xdut lane3 lane2 lane1 lane0 ck0 ck90 ck180 ck270 main pre post ck0_local vdd_mux vdd_clk vss ffemux

* loads
* each stream drives 16 tap selector inputs (3 fF) and the stream wire, ck0_local a few divider gates
cmain main vss {3f+16*cwire*wireload}
cpre pre vss {3f+16*cwire*wireload}
cpost post vss {3f+16*cwire*wireload}
cck0 ck0_local vss 3f

* start from zero, because the operating point of the closed latches does not converge
.tran 1p 4.48n uic

.control
run
let vhalf = v(vdd_mux)[0]/2
let vlow = 0.2*v(vdd_mux)[0]
let vhigh = 0.8*v(vdd_mux)[0]

* supply power after start-up
meas tran imux avg i(vmux) from=0.48n to=4.48n
meas tran iclk avg i(vclk) from=0.48n to=4.48n
let power_mux_uw = -imux*v(vdd_mux)[0]*1e6
let power_clk_uw = -iclk*v(vdd_clk)[0]*1e6
echo power_mux_uw = $&power_mux_uw
echo power_clk_uw = $&power_clk_uw

* clock buffer delay and output edges
meas tran dclk trig v(ck0) val=$&vhalf rise=1 td=1n targ v(xdut.c0) val=$&vhalf rise=1 td=1n
meas tran trise trig v(main) val=$&vlow rise=10 targ v(main) val=$&vhigh rise=10
meas tran tfall trig v(main) val=$&vhigh fall=10 targ v(main) val=$&vlow fall=10
let clock_delay_ps = dclk*1e12
let rise_ps = trise*1e12
let fall_ps = tfall*1e12
echo clock_delay_ps = $&clock_delay_ps
echo rise_ps = $&rise_ps
echo fall_ps = $&fall_ps

* uniform time steps from here on
linearize v(vdd_mux) v(main) v(pre) v(post) v(lane0) v(lane1) v(lane2) v(lane3) v(xdut.c0) v(xdut.c90) v(xdut.c180) v(xdut.c270) v(xdut.m0) v(xdut.m1) v(xdut.a0) v(xdut.a1) v(xdut.a2) v(xdut.a3) v(xdut.b2) v(xdut.b3)
let vhalf = v(vdd_mux)[0]/2
let tstart = 0.48n
let dt = time[1] - time[0]
let npoints = length(time)
let main = v(main)
let pre = v(pre)
let post = v(post)
let lane0 = v(lane0)
let lane1 = v(lane1)
let lane2 = v(lane2)
let lane3 = v(lane3)

* expected bits, lane k read in the middle of nibble j
let nbits = 116
let x = vector(nbits)*0
let n = 4
while n < nbits
  let j = floor(n/4)
  let lane = n - 4*j
  let i = floor((j*160p - 35p)/dt + 0.5)
  if lane eq 0
    let x[n] = lane0[i] gt vhalf
  end
  if lane eq 1
    let x[n] = lane1[i] gt vhalf
  end
  if lane eq 2
    let x[n] = lane2[i] gt vhalf
  end
  if lane eq 3
    let x[n] = lane3[i] gt vhalf
  end
  let n = n + 1
end

* crossings of main after start-up
let crossings = vector(200)*0
let ncross = 0
let i = floor(tstart/dt)
while i < npoints - 1
  if (main[i] gt vhalf) ne (main[i+1] gt vhalf)
    let crossings[ncross] = time[i] + dt*(vhalf - main[i])/(main[i+1] - main[i])
    let ncross = ncross + 1
  end
  let i = i + 1
end

* stream delay from a transition after three equal bits
let n = 20
while (x[n] eq x[n-1]) or (x[n-1] ne x[n-2]) or (x[n-2] ne x[n-3])
  let n = n + 1
end
let k = 0
while crossings[k] lt n*40p - 20p
  let k = k + 1
end
let delay = crossings[k] - n*40p
let stream_delay_ps = delay*1e12

* single bits at the main output
let slot_min_ps = 1000
let slot_max_ps = 0
let k = 1
while k < ncross
  let width = (crossings[k] - crossings[k-1])*1e12
  if width lt 60
    if width lt slot_min_ps
      let slot_min_ps = width
    end
    if width gt slot_max_ps
      let slot_max_ps = width
    end
  end
  let k = k + 1
end

* streams against x[n], x[n+1] and x[n-1], read at the slot centres
let main_errors = 0
let pre_errors = 0
let post_errors = 0
let bits_compared = 0
let n = 12
while (n*40p + delay + 20p lt 4.46n) and (n + 1 lt nbits)
  let i = floor((n*40p + delay + 20p)/dt + 0.5)
  let main_errors = main_errors + ((main[i] gt vhalf) ne x[n])
  let pre_errors = pre_errors + ((pre[i] gt vhalf) ne x[n+1])
  let post_errors = post_errors + ((post[i] gt vhalf) ne x[n-1])
  let bits_compared = bits_compared + 1
  let n = n + 1
end

* retiming latch inputs against their closing edges
* slot k closes on c((k+2)*90) falling
set latches = ( main0 pre0 post0 main1 pre1 post1 main2 pre2 post2 main3 pre3 post3 )
set sources = ( m0 m1 b3 a1 a2 a0 a2 a3 a1 b3 m0 b2 )
set clocks = ( c180 c180 c180 c270 c270 c270 c0 c0 c0 c90 c90 c90 )
let number = 1
foreach latch $latches
  set source = $sources[$&number]
  set clock = $clocks[$&number]
  let ck = v(xdut.$clock)
  let d = v(xdut.$source)
  let i = npoints - 2
  while (ck[i] lt vhalf) or (ck[i+1] gt vhalf)
    let i = i - 1
  end
  let close = time[i] + dt*(vhalf - ck[i])/(ck[i+1] - ck[i])
  let high = d gt vhalf
  let change = abs(high[1,npoints-1] - high[0,npoints-2])
  let valid = change*(time[0,npoints-2] gt tstart)
  let edge = time[0,npoints-2] + dt*(vhalf - d[0,npoints-2])/(d[1,npoints-1] - d[0,npoints-2] + 1 - change)
  let after = edge - close - 160p*floor((edge - close)/160p)
  let setup = vecmin(160p - after + 1 - valid)
  let hold = vecmin(after + 1 - valid)
  let setup_ps = setup*1e12
  let hold_ps = hold*1e12
  echo setup_{$latch}_ps = $&setup_ps
  echo hold_{$latch}_ps = $&hold_ps
  let number = number + 1
end

echo main_errors = $&main_errors
echo pre_errors = $&pre_errors
echo post_errors = $&post_errors
echo bits_compared = $&bits_compared
echo slot_min_ps = $&slot_min_ps
echo slot_max_ps = $&slot_max_ps
echo stream_delay_ps = $&stream_delay_ps
.endc
.end
