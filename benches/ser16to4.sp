ser16to4 bench, two complementary words alternating from reset into the ck270 load latches
.include ../cells/clkbuf.sp
.include ../cells/latch.sp
.include ../cells/rstsync.sp
.include ../cells/div2.sp
.include ../cells/mux2.sp
.include ../blocks/ser16to4.sp

* release, first ck0 edge that sees rst_n high, clk_ser start and word timing
.param release=250p
.param first_edge=2
.param start_cycles=9
.param word_start={(first_edge+start_cycles)*160p}
.param data_delay=210p
.param stop={word_start+15*160p}

* supplies ramped from zero, because the operating point of the latch loops does not converge
vser vdd_ser 0 pwl(0 0 100p {vdd})
vclk vdd_clk 0 pwl(0 0 100p {vdd})
vload vdd_load 0 pwl(0 0 100p {vdd})
vgnd vss 0 0

* phases at 6.25 GHz, 15 ps edges, 100 ohm source, buffered as in ffemux
vck0 sck0 vss pulse(0 {vdd} 152.5p 15p 15p 65p 160p)
vck90 sck90 vss pulse(0 {vdd} 32.5p 15p 15p 65p 160p)
vck270 sck270 vss pulse(0 {vdd} 112.5p 15p 15p 65p 160p)
rck0 sck0 ck0 100
rck90 sck90 ck90 100
rck270 sck270 ck270 100
xcb0 ck0 ck0_local vdd_clk vss clkbuf
xcb90 ck90 c90 vdd_clk vss clkbuf
xcb270 ck270 c270 vdd_clk vss clkbuf

* reset released between ck0 edges
vrst srst vss pwl(0 0 {release-10p} 0 {release+10p} {vdd})
rrst srst rst_n 500

* words 0xb52b and 0x4ad4 alternating, launched about 100 ps after clk_ser rising
vd0 sd0 vss pulse(0 {vdd} {word_start+data_delay} 15p 15p 625p 1280p)
vd1 sd1 vss pulse(0 {vdd} {word_start+data_delay} 15p 15p 625p 1280p)
vd2 sd2 vss pulse({vdd} 0 {word_start+data_delay} 15p 15p 625p 1280p)
vd3 sd3 vss pulse(0 {vdd} {word_start+data_delay} 15p 15p 625p 1280p)
vd4 sd4 vss pulse({vdd} 0 {word_start+data_delay} 15p 15p 625p 1280p)
vd5 sd5 vss pulse(0 {vdd} {word_start+data_delay} 15p 15p 625p 1280p)
vd6 sd6 vss pulse({vdd} 0 {word_start+data_delay} 15p 15p 625p 1280p)
vd7 sd7 vss pulse({vdd} 0 {word_start+data_delay} 15p 15p 625p 1280p)
vd8 sd8 vss pulse(0 {vdd} {word_start+data_delay} 15p 15p 625p 1280p)
vd9 sd9 vss pulse({vdd} 0 {word_start+data_delay} 15p 15p 625p 1280p)
vd10 sd10 vss pulse(0 {vdd} {word_start+data_delay} 15p 15p 625p 1280p)
vd11 sd11 vss pulse({vdd} 0 {word_start+data_delay} 15p 15p 625p 1280p)
vd12 sd12 vss pulse(0 {vdd} {word_start+data_delay} 15p 15p 625p 1280p)
vd13 sd13 vss pulse(0 {vdd} {word_start+data_delay} 15p 15p 625p 1280p)
vd14 sd14 vss pulse({vdd} 0 {word_start+data_delay} 15p 15p 625p 1280p)
vd15 sd15 vss pulse(0 {vdd} {word_start+data_delay} 15p 15p 625p 1280p)
rd0 sd0 d0 500
rd1 sd1 d1 500
rd2 sd2 d2 500
rd3 sd3 d3 500
rd4 sd4 d4 500
rd5 sd5 d5 500
rd6 sd6 d6 500
rd7 sd7 d7 500
rd8 sd8 d8 500
rd9 sd9 d9 500
rd10 sd10 d10 500
rd11 sd11 d11 500
rd12 sd12 d12 500
rd13 sd13 d13 500
rd14 sd14 d14 500
rd15 sd15 d15 500

xdut d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 ck0_local rst_n clk_ser lane3 lane2 lane1 lane0 vdd_ser vss ser16to4

* the ffemux bank a latches, and the logic's clock tree as the flow routes it: clk_ser's wire
* and the root buffer pin at the slow Liberty corner (clk_ser_wire_ff and clk_ser_pin_ff of the flow bench)
cser clk_ser vss 4.48f
xload0 lane0 c90 c270 bank0 vdd_load vss latch
xload1 lane1 c90 c270 bank1 vdd_load vss latch
xload2 lane2 c90 c270 bank2 vdd_load vss latch
xload3 lane3 c90 c270 bank3 vdd_load vss latch

.csparam word_start={word_start}
.csparam vdd={vdd}

* steps of 5 ps aborted at ff with a timestep error, 2 ps gives the 1 ps figures
.tran 1p {stop} 0 2p
.control
run
wrdata ser v(ck0_local) v(clk_ser) v(xdut.ck_div2) v(xdut.div_rst) v(lane0) v(lane1) v(lane2) v(lane3) v(xdut.x8_0) v(rst_n)
linearize v(ck0_local) v(lane0) v(lane1) v(lane2) v(lane3) i(vser)
let half = vdd/2

* buffered ck0 delay
let k = floor((word_start - time[0])/(time[1] - time[0]))
while v(ck0_local)[k] gt half
  let k = k + 1
end
while v(ck0_local)[k] lt half
  let k = k + 1
end
let buffer_delay = time[k] - 160p*floor(time[k]/160p + 0.5)

* expected words, d0 first
compose worda values 1 1 0 1 0 1 0 0 1 0 1 0 1 1 0 1
let wordb = 1 - worda

* lane k holds bit 4q+k of word w in interval 4w+q, three ck0 cycles after clk_ser starts
let errors = 0
let j = 0
while j < 12
  let w = floor(j/4)
  let q = j - 4*w
  let sample = word_start + (3 + j)*160p + buffer_delay + 120p
  let index = floor((sample - time[0])/(time[1] - time[0]) + 0.5)
  let lane = 0
  while lane < 4
    let bit = 4*q + lane
    let expected = worda[bit]
    if w - 2*floor(w/2) eq 1
      let expected = wordb[bit]
    end
    if lane eq 0
      let seen = v(lane0)[index] gt half
    end
    if lane eq 1
      let seen = v(lane1)[index] gt half
    end
    if lane eq 2
      let seen = v(lane2)[index] gt half
    end
    if lane eq 3
      let seen = v(lane3)[index] gt half
    end
    if seen ne expected
      let errors = errors + 1
    end
    let lane = lane + 1
  end
  let j = j + 1
end

* lane transitions after ck0 rising, once the words flow
let latest = 0
let earliest = 160p
let begin = floor((word_start + 2*160p - time[0])/(time[1] - time[0]))
let points = length(time)
let lane = 0
while lane < 4
  if lane eq 0
    let level = v(lane0) gt half
  end
  if lane eq 1
    let level = v(lane1) gt half
  end
  if lane eq 2
    let level = v(lane2) gt half
  end
  if lane eq 3
    let level = v(lane3) gt half
  end
  let k = begin
  while k lt points - 1
    if level[k] ne level[k+1]
      let phase = time[k] - buffer_delay - 160p*floor((time[k] - buffer_delay)/160p)
      if phase gt latest
        let latest = phase
      end
      if phase lt earliest
        let earliest = phase
      end
    end
    let k = k + 1
  end
  let lane = lane + 1
end

* block supply over one word pair in steady state
let first = floor((word_start + 640p - time[0])/(time[1] - time[0]))
let last = floor((word_start + 1920p - time[0])/(time[1] - time[0]))
let total = 0
let k = first
while k lt last
  let total = total - i(vser)[k]
  let k = k + 1
end
let power = total/(last - first)*vdd

let lane_errors = errors
let lane_settle_ps = latest*1e12
let lane_early_ps = earliest*1e12
let power_uw = power*1e6
let energy_fj_per_bit = power/25e9*1e15
echo "lane_errors = $&lane_errors"
echo "lane_settle_ps = $&lane_settle_ps"
echo "lane_early_ps = $&lane_early_ps"
echo "power_uw = $&power_uw"
echo "energy_fj_per_bit = $&energy_fj_per_bit"
.endc
.end
