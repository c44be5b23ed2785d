ffemux bench, prbs7 words from rst_n through ser16to4 and the retiming banks into the main, pre and post streams
.include ../cells/clkbuf.sp
.include ../cells/latch.sp
.include ../cells/rstsync.sp
.include ../cells/div2.sp
.include ../cells/mux2.sp
.include ../cells/mux4.sp
.include ../blocks/ser16to4.sp
.include ../blocks/ffemux.sp

* timing of the lane bench
* ck0 rises 50 ps in, rst_n is released at 130 ps, and word w is launched at 1850 ps plus w words,
* about 120 ps after the clk_ser edge at ss and 135 ps at tt
.param ck0_delay=50p
.param release=130p
.param launch=1850p
.param word=640p
.param words=8
.param stop=7800p

* bit 0 of a word reaches main this long after the clk_ser edge that launched it, 15.77 UI at tt
* and ss in this deck. clk_ser has left the dividers earlier since the 16 to 8 stage got clock
* buffers of its own, so the lane's 15.2 UI now predicts the slot before.
.param pipeline_ui=15.8

* supplies ramped from zero, because the operating point of the latch loops does not converge
vser vdd_ser 0 pwl(0 0 100p {vdd})
vmux vdd_mux 0 pwl(0 0 100p {vdd})
vclk vdd_clk 0 pwl(0 0 100p {vdd})
vgnd vss 0 0

* phases at 6.25 GHz, 15 ps edges, 100 ohm source and 5 fF of route
vck0 sck0 vss pulse(0 {vdd} {ck0_delay} 15p 15p 65p 160p)
vck90 sck90 vss pulse(0 {vdd} {ck0_delay+40p} 15p 15p 65p 160p)
vck180 sck180 vss pulse(0 {vdd} {ck0_delay+80p} 15p 15p 65p 160p)
vck270 sck270 vss pulse(0 {vdd} {ck0_delay+120p} 15p 15p 65p 160p)
rck0 sck0 ck0 100
rck90 sck90 ck90 100
rck180 sck180 ck180 100
rck270 sck270 ck270 100
cck0 ck0 vss 5f
cck90 ck90 vss 5f
cck180 ck180 vss 5f
cck270 ck270 vss 5f

* reset, 1 kohm source and 2 fF of route
vrst srst vss pwl(0 0 {release} 0 {release+20p} {vdd})
rrst srst rst_n 1k
crst rst_n vss 2f

* ser_d, eight words of prbs7 (x^7 + x^6 + 1, register all ones), bit 16w+m on ser_d(m)
* 20 ps edges, 500 ohm source and 2 fF of route
vd0 sd0 vss pwl(0 0 5050p 0 5070p {vdd} 6330p {vdd} 6350p 0)
vd1 sd1 vss pwl(0 0 3770p 0 3790p {vdd} 4410p {vdd} 4430p 0 5050p 0 5070p {vdd} 5690p {vdd} 5710p 0)
vd2 sd2 vss pwl(0 0 2490p 0 2510p {vdd} 5050p {vdd} 5070p 0 6330p 0 6350p {vdd})
vd3 sd3 vss pwl(0 0 3770p 0 3790p {vdd} 4410p {vdd} 4430p 0 5050p 0 5070p {vdd} 6330p {vdd} 6350p 0)
vd4 sd4 vss pwl(0 0 2490p 0 2510p {vdd} 4410p {vdd} 4430p 0 5050p 0 5070p {vdd} 5690p {vdd} 5710p 0 6330p 0 6350p {vdd})
vd5 sd5 vss pwl(0 0 3130p 0 3150p {vdd} 6330p {vdd} 6350p 0)
vd6 sd6 vss pwl(0 0 1850p 0 1870p {vdd} 2490p {vdd} 2510p 0 5050p 0 5070p {vdd})
vd7 sd7 vss pwl(0 0 3770p 0 3790p {vdd} 4410p {vdd} 4430p 0 5690p 0 5710p {vdd} 6330p {vdd} 6350p 0)
vd8 sd8 vss pwl(0 0 2490p 0 2510p {vdd} 3770p {vdd} 3790p 0 4410p 0 4430p {vdd} 5690p {vdd} 5710p 0 6330p 0 6350p {vdd})
vd9 sd9 vss pwl(0 0 2490p 0 2510p {vdd} 3770p {vdd} 3790p 0 4410p 0 4430p {vdd})
vd10 sd10 vss pwl(0 0 2490p 0 2510p {vdd} 3770p {vdd} 3790p 0 5690p 0 5710p {vdd})
vd11 sd11 vss pwl(0 0 2490p 0 2510p {vdd} 3130p {vdd} 3150p 0 4410p 0 4430p {vdd} 5050p {vdd} 5070p 0 5690p 0 5710p {vdd})
vd12 sd12 vss pwl(0 0 1850p 0 1870p {vdd} 2490p {vdd} 2510p 0 3130p 0 3150p {vdd} 5050p {vdd} 5070p 0 6330p 0 6350p {vdd})
vd13 sd13 vss pwl(0 0 1850p 0 1870p {vdd} 2490p {vdd} 2510p 0 3770p 0 3790p {vdd} 4410p {vdd} 4430p 0 5050p 0 5070p {vdd} 5690p {vdd} 5710p 0 6330p 0 6350p {vdd})
vd14 sd14 vss pwl(0 0 2490p 0 2510p {vdd})
vd15 sd15 vss pwl(0 0 5690p 0 5710p {vdd} 6330p {vdd} 6350p 0)
rd0 sd0 ser_d0 500
rd1 sd1 ser_d1 500
rd2 sd2 ser_d2 500
rd3 sd3 ser_d3 500
rd4 sd4 ser_d4 500
rd5 sd5 ser_d5 500
rd6 sd6 ser_d6 500
rd7 sd7 ser_d7 500
rd8 sd8 ser_d8 500
rd9 sd9 ser_d9 500
rd10 sd10 ser_d10 500
rd11 sd11 ser_d11 500
rd12 sd12 ser_d12 500
rd13 sd13 ser_d13 500
rd14 sd14 ser_d14 500
rd15 sd15 ser_d15 500
cd0 ser_d0 vss 2f
cd1 ser_d1 vss 2f
cd2 ser_d2 vss 2f
cd3 ser_d3 vss 2f
cd4 ser_d4 vss 2f
cd5 ser_d5 vss 2f
cd6 ser_d6 vss 2f
cd7 ser_d7 vss 2f
cd8 ser_d8 vss 2f
cd9 ser_d9 vss 2f
cd10 ser_d10 vss 2f
cd11 ser_d11 vss 2f
cd12 ser_d12 vss 2f
cd13 ser_d13 vss 2f
cd14 ser_d14 vss 2f
cd15 ser_d15 vss 2f

* serialiser and retiming, connected as in thrisk_tx
xser ser_d15 ser_d14 ser_d13 ser_d12 ser_d11 ser_d10 ser_d9 ser_d8 ser_d7 ser_d6 ser_d5 ser_d4 ser_d3 ser_d2 ser_d1 ser_d0
+ ck0_local rst_n clk_ser lane3 lane2 lane1 lane0 vdd_ser vss ser16to4
xffe lane3 lane2 lane1 lane0 ck0 ck90 ck180 ck270 main mainb pre preb post postb ck0_local vdd_mux vdd_clk vss ffemux

* loads
* each stream and its complement drive 16 tap selector inputs (3 fF) and the stream wire, clk_ser the logic's clock tree
* (clk_ser_wire_ff and clk_ser_pin_ff of the flow bench at the slow Liberty corner)
clane0 lane0 vss {cwire}
clane1 lane1 vss {cwire}
clane2 lane2 vss {cwire}
clane3 lane3 vss {cwire}
cck0local ck0_local vss {cwire}
cser clk_ser vss 4.48f
cmain main vss {3f+16*cwire*wireload}
cmainb mainb vss {3f+16*cwire*wireload}
cpre pre vss {3f+16*cwire*wireload}
cpreb preb vss {3f+16*cwire*wireload}
cpost post vss {3f+16*cwire*wireload}
cpostb postb vss {3f+16*cwire*wireload}

.csparam vdd={vdd}
.csparam launch={launch}
.csparam word={word}
.csparam words={words}
.csparam stop={stop}
.csparam pipeline_ui={pipeline_ui}

* steps of 2 ps, as in the serialiser benches
.tran 1p {stop} 0 2p

.control
run
let vhalf = vdd/2
let vlow = 0.2*vdd
let vhigh = 0.8*vdd

* supply power while the words flow
meas tran iser avg i(vser) from=2.5n to=7.5n
meas tran imux avg i(vmux) from=2.5n to=7.5n
meas tran iclk avg i(vclk) from=2.5n to=7.5n
let power_ser_uw = -iser*vdd*1e6
let power_mux_uw = -imux*vdd*1e6
let power_clk_uw = -iclk*vdd*1e6
echo power_ser_uw = $&power_ser_uw
echo power_mux_uw = $&power_mux_uw
echo power_clk_uw = $&power_clk_uw

* clock buffer delay and output edges
meas tran dclk trig v(ck0) val=$&vhalf rise=3 targ v(xffe.c0) val=$&vhalf rise=3
meas tran trise trig v(main) val=$&vlow td=2.5n rise=5 targ v(main) val=$&vhigh td=2.5n rise=5
meas tran tfall trig v(main) val=$&vhigh td=2.5n fall=5 targ v(main) val=$&vlow td=2.5n fall=5
let clock_delay_ps = dclk*1e12
let rise_ps = trise*1e12
let fall_ps = tfall*1e12
echo clock_delay_ps = $&clock_delay_ps
echo rise_ps = $&rise_ps
echo fall_ps = $&fall_ps

* uniform time steps from here on, in a plot of their own
linearize v(main) v(pre) v(post) v(clk_ser) v(ck0_local) v(lane0) v(lane1) v(lane2) v(lane3) v(xffe.c0) v(xffe.c90) v(xffe.c180) v(xffe.c270) v(xffe.m0) v(xffe.m1) v(xffe.a0) v(xffe.a1) v(xffe.a2) v(xffe.a3) v(xffe.b2) v(xffe.b3) v(ser_d0) v(ser_d1) v(ser_d2) v(ser_d3) v(ser_d4) v(ser_d5) v(ser_d6) v(ser_d7) v(ser_d8) v(ser_d9) v(ser_d10) v(ser_d11) v(ser_d12) v(ser_d13) v(ser_d14) v(ser_d15)
let vhalf = vdd/2
let dt = time[1] - time[0]
let npoints = length(time)

* first clk_ser edge and the c0 edge that launched it
* the search starts at 1 ns, after the supply ramp, so that a level following the ramp is not taken for an edge
let clk = v(clk_ser)
let i = floor(1n/dt)
while (clk[i] gt vhalf) or (clk[i+1] lt vhalf)
  let i = i + 1
  if i ge npoints - 1
    echo "error: clk_ser never rises"
    quit 1
  end
end
let clk_start = time[i] + dt*(vhalf - clk[i])/(clk[i+1] - clk[i])
let c0 = v(xffe.c0)
while (c0[i] gt vhalf) or (c0[i+1] lt vhalf)
  let i = i - 1
end
let e0 = time[i] + dt*(vhalf - c0[i])/(c0[i+1] - c0[i])
let clk_start_ps = (clk_start - e0)*1e12
echo clk_ser_after_c0_ps = $&clk_start_ps

* lane edges after ck0_local rising, once clk_ser runs
let local = v(ck0_local)
let i = npoints - 2
while (local[i] gt vhalf) or (local[i+1] lt vhalf)
  let i = i - 1
end
let local_rise = time[i] + dt*(vhalf - local[i])/(local[i+1] - local[i])
let lane_early_ps = 1000
let lane_settle_ps = 0
foreach k 0 1 2 3
  let d = v(lane$k)
  let high = d gt vhalf
  let change = abs(high[1,npoints-1] - high[0,npoints-2])
  let valid = change*(time[0,npoints-2] gt e0)
  if vecmax(valid) lt 0.5
    echo "error: lane$k never switches once clk_ser runs"
    quit 1
  end
  let edge = time[0,npoints-2] + dt*(vhalf - d[0,npoints-2])/(d[1,npoints-1] - d[0,npoints-2] + 1 - change)
  let after = (edge - local_rise - 160p*floor((edge - local_rise)/160p))*1e12
  let early = vecmin(after + 1000*(1 - valid))
  let late = vecmax(after*valid)
  if early lt lane_early_ps
    let lane_early_ps = early
  end
  if late gt lane_settle_ps
    let lane_settle_ps = late
  end
end
echo lane_early_ps = $&lane_early_ps
echo lane_settle_ps = $&lane_settle_ps

* sent bits, ser_d read in the middle of each word
let nbits = 16*words
let x = vector(nbits)*0
foreach m 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let d = v(ser_d$m)
  let w = 0
  while w lt words
    let i = floor((launch + (w + 0.5)*word)/dt + 0.5)
    let x[16*w + $m] = d[i] gt vhalf
    let w = w + 1
  end
end

* crossings of main after clk_ser starts, and their phase in the 40 ps slot grid of c0
let main = v(main)
let high = main gt vhalf
let change = abs(high[1,npoints-1] - high[0,npoints-2])
let valid = change*(time[0,npoints-2] gt e0)
let edge = time[0,npoints-2] + dt*(vhalf - main[0,npoints-2])/(main[1,npoints-1] - main[0,npoints-2] + 1 - change)
if mean(valid)*length(valid) lt 20
  echo "error: main barely switches"
  quit 1
end
let phase = edge - e0 - 40p*floor((edge - e0)/40p)
let early = vecmin(phase + 1 - valid)
let late = vecmax(phase*valid)
let shift = 0
if late - early gt 20p
  let shift = 20p
  let phase = edge - e0 + shift - 40p*floor((edge - e0 + shift)/40p)
  let early = vecmin(phase + 1 - valid)
  let late = vecmax(phase*valid)
end
let offset = (early + late)/2 - shift
let offset = offset - 40p*floor(offset/40p)
let crossing_spread_ps = (late - early)*1e12
echo crossing_spread_ps = $&crossing_spread_ps

* streams read in the middle of every slot after clk_ser starts
let nslots = floor((stop - e0 - offset - 25p)/40p)
let seen_main = vector(nslots)*0
let seen_pre = vector(nslots)*0
let seen_post = vector(nslots)*0
let pre = v(pre)
let post = v(post)
let m = 0
while m lt nslots
  let i = floor((e0 + m*40p + offset + 20p)/dt + 0.5)
  let seen_main[m] = main[i] gt vhalf
  let seen_pre[m] = pre[i] gt vhalf
  let seen_post[m] = post[i] gt vhalf
  let m = m + 1
end

* slot of bit 0 after e0, from the predicted latency
* it is not searched for, because a stream shifted by a bit would then compare without error
* bits 1 to nbits-2 are compared, so that pre and post have x[n+1] and x[n-1] from the sent words
let first = 1
let last = nbits - 2
let lag = floor((clk_start + pipeline_ui*40p - e0 - offset)/40p + 0.5)
if lag + last ge nslots
  echo "error: the run holds too few slots for the sent bits"
  quit 1
end

* main against x[n], pre against x[n+1], post against x[n-1] in the same slot
let main_errors = 0
let pre_errors = 0
let post_errors = 0
let bits_compared = 0
let n = first
while n le last
  let m = lag + n
  if seen_main[m] ne x[n]
    let main_errors = main_errors + 1
    echo "main error at bit $&n"
  end
  if seen_pre[m] ne x[n+1]
    let pre_errors = pre_errors + 1
    echo "pre error at bit $&n"
  end
  if seen_post[m] ne x[n-1]
    let post_errors = post_errors + 1
    echo "post error at bit $&n"
  end
  let bits_compared = bits_compared + 1
  let n = n + 1
end

* latency of bit 0 from the first clk_ser edge, and the mux delay from the slot's opening edge
* lane k of nibble j reaches the retiming banks in the fourth c0 cycle after e0 plus j
let latency_ui = (e0 + lag*40p + offset - clk_start)/40p
let mux_delay_ps = ((lag - 16)*40p + offset)*1e12
echo latency_ui = $&latency_ui
echo mux_delay_ps = $&mux_delay_ps

* single bits at the main output
let slot_min_ps = 1000
let slot_max_ps = 0
let before = 0
let i = 0
while i lt npoints - 1
  if valid[i] gt 0
    let width = (edge[i] - before)*1e12
    if (width lt 60) and (before gt 0)
      if width lt slot_min_ps
        let slot_min_ps = width
      end
      if width gt slot_max_ps
        let slot_max_ps = width
      end
    end
    let before = edge[i]
  end
  let i = i + 1
end

* retiming latch inputs against their closing edges, after clk_ser starts
* slot k latches close on c((k+2)*90) falling
set latches = ( main0 pre0 post0 main1 pre1 post1 main2 pre2 post2 main3 pre3 post3 )
set sources = ( xffe.m0 xffe.m1 xffe.b3 xffe.a1 xffe.a2 xffe.a0 xffe.a2 xffe.a3 xffe.a1 xffe.b3 lane0 xffe.b2 )
set clocks = ( c180 c180 c180 c270 c270 c270 c0 c0 c0 c90 c90 c90 )
let setup_min_ps = 1000
let hold_min_ps = 1000
let number = 1
foreach latch $latches
  set source = $sources[$&number]
  set clock = $clocks[$&number]
  let ck = v(xffe.$clock)
  let d = v($source)
  let i = npoints - 2
  while (ck[i] lt vhalf) or (ck[i+1] gt vhalf)
    let i = i - 1
  end
  let close = time[i] + dt*(vhalf - ck[i])/(ck[i+1] - ck[i])
  let high = d gt vhalf
  let change = abs(high[1,npoints-1] - high[0,npoints-2])
  let valid = change*(time[0,npoints-2] gt e0)
  if mean(valid)*length(valid) lt 4
    echo "error: the input of $latch barely switches"
    quit 1
  end
  let edge = time[0,npoints-2] + dt*(vhalf - d[0,npoints-2])/(d[1,npoints-1] - d[0,npoints-2] + 1 - change)
  let after = edge - close - 160p*floor((edge - close)/160p)
  let setup_ps = vecmin(160p - after + 1 - valid)*1e12
  let hold_ps = vecmin(after + 1 - valid)*1e12
  echo setup_{$latch}_ps = $&setup_ps
  echo hold_{$latch}_ps = $&hold_ps
  if setup_ps lt setup_min_ps
    let setup_min_ps = setup_ps
  end
  if hold_ps lt hold_min_ps
    let hold_min_ps = hold_ps
  end
  let number = number + 1
end
echo setup_min_ps = $&setup_min_ps
echo hold_min_ps = $&hold_min_ps

echo main_errors = $&main_errors
echo pre_errors = $&pre_errors
echo post_errors = $&post_errors
echo bits_compared = $&bits_compared
echo slot_min_ps = $&slot_min_ps
echo slot_max_ps = $&slot_max_ps
.endc
.end
