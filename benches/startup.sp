startup bench, ser16to4 leaves reset from rst_n alone, twice, at two release phases
.include ../cells/clkbuf.sp
.include ../cells/latch.sp
.include ../cells/rstsync.sp
.include ../cells/div2.sp
.include ../cells/mux2.sp
.include ../blocks/ser16to4.sp

* supplies ramped from zero, because the operating point of the latch loops does not converge
vser vdd_ser 0 pwl(0 0 100p {vdd})
vclk vdd_clk 0 pwl(0 0 100p {vdd})
vgnd vss 0 0

* ck0 at 6.25 GHz, 15 ps edges, 100 ohm source, buffered as in ffemux
vck0 sck0 vss pulse(0 {vdd} 152.5p 15p 15p 65p 160p)
rck0 sck0 ck0 100
xcb0 ck0 ck0_local vdd_clk vss clkbuf

* rst_n released 65 ps before a ck0 edge, asserted again while clk_ser runs, released 65 ps after an edge
vrst srst vss pwl(0 0 1060p 0 1080p {vdd} 2890p {vdd} 2910p 0 3590p 0 3610p {vdd})
rrst srst rst_n 500

* data held low, the serialiser stages idle
xdut vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss ck0_local rst_n clk_ser lane3 lane2 lane1 lane0 vdd_ser vss ser16to4
cser clk_ser vss 10f
clane0 lane0 vss 0.3f
clane1 lane1 vss 0.3f
clane2 lane2 vss 0.3f
clane3 lane3 vss 0.3f

.csparam vdd={vdd}
* steps of 5 ps aborted at ff with a timestep error, 2 ps gives the 1 ps figures
.tran 1p 5300p 0 2p
.control
run
wrdata startup v(ck0_local) v(rst_n) v(xdut.div_rst) v(xdut.ck_div2) v(clk_ser)
linearize v(ck0_local) v(rst_n) v(xdut.div_rst) v(clk_ser)
let half = vdd/2
let points = length(time)
compose release values 1000p 3500p

let pass = 0
while pass < 2

* release, first ck0 edge to see rst_n high, reset fall and clk_ser start
  let k = floor((release[pass] - time[0])/(time[1] - time[0]))
  while v(rst_n)[k] lt half
    let k = k + 1
  end
  let free = time[k]
  while v(ck0_local)[k] gt half
    let k = k + 1
  end
  while v(ck0_local)[k] lt half
    let k = k + 1
  end
  let seen = time[k]

* rising ck0 edges counted until the reset falls and until clk_ser rises
  let edges = 0
  let reset_edges = -1
  let start_edges = -1
  while k lt points - 1
    if v(ck0_local)[k] lt half
      if v(ck0_local)[k+1] ge half
        let edges = edges + 1
      end
    end
    if reset_edges lt 0
      if v(xdut.div_rst)[k+1] lt half
        let reset_edges = edges
      end
    end
    if v(clk_ser)[k] lt half
      if v(clk_ser)[k+1] ge half
        let start_edges = edges
        let delay = (time[k+1] - seen)*1e12
        let k = points
      end
    end
    let k = k + 1
  end

  if pass eq 0
    let start_cycles = start_edges
    let reset_cycles = reset_edges
    let start_delay_ps = delay
    echo "start_cycles = $&start_cycles"
    echo "reset_cycles = $&reset_cycles"
    echo "start_delay_ps = $&start_delay_ps"
  end
  if pass eq 1
    let restart_cycles = start_edges
    let restart_reset_cycles = reset_edges
    let restart_delay_ps = delay
    echo "restart_cycles = $&restart_cycles"
    echo "restart_reset_cycles = $&restart_reset_cycles"
    echo "restart_delay_ps = $&restart_delay_ps"
  end
  let pass = pass + 1
end
.endc
.end
