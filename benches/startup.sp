startup bench, ser16to4 leaves reset from rst_n alone, with ck0 running and with ck0 held high and held low for 1 us
.include ../cells/clkbuf.sp
.include ../cells/latch.sp
.include ../cells/rstsync.sp
.include ../cells/div2.sp
.include ../cells/mux2.sp
.include ../blocks/ser16to4.sp

* case, set by alterparam in the control block
.param held=0 held_high=0 hold=1u
.param release={1070p - 640p*held}
.param restart={release + hold}
.param ck_start={152.5p + held*(restart + 80p*held_high - 152.5p)}
.param reassert={2890p + 2*hold*held}
.param quiet={1 - held}

* supplies ramped from zero, because the operating point of the latch loops does not converge
vser vdd_ser 0 pwl(0 0 100p {vdd})
vclk vdd_clk 0 pwl(0 0 100p {vdd})
vgnd vss 0 0

* ck0 at 6.25 GHz, 15 ps edges, 100 ohm source, buffered as in ffemux
* In the held cases ck0 runs one cycle in reset, stops high or low before rst_n rises, and runs again
* 1 us after the release. The three sources are in series, and only one of them is away from 0 V at a time.
vck0 sck0 ck_pre pulse(0 {vdd} {ck_start} 15p 15p 65p 160p)
vckpre ck_pre ck_hold pulse(0 {vdd*held} 152.5p 15p 15p 65p 160p 1)
vckhold ck_hold vss pwl(0 0 312.5p 0 327.5p {vdd*held_high} {restart} {vdd*held_high} {restart+15p} 0)
rck0 sck0 ck0 100
xcb0 ck0 ck0_local vdd_clk vss clkbuf

* rst_n released 65 ps before a ck0 edge, asserted again while clk_ser runs, released 65 ps after an edge
* the held cases release it once, their second reset falls past the end of the run
vrst srst vss pwl(0 0 {release-10p} 0 {release+10p} {vdd} {reassert} {vdd} {reassert+20p} 0 {reassert+700p} 0 {reassert+720p} {vdd})
rrst srst rst_n 500

* The held cases run with no step limit, so that the hold takes few steps. Steps of 5 ps stop the run
* with timestep too small where a latch switches, so these sources put a breakpoint every 8 ps while
* the circuit is active, which keeps each step under about 3 ps. They carry no signal, and in the
* running case they start after 1 s. A cell whose state moves during the hold can stop a held run
* the same way, which fails the bench.
vtick tick tick_run pulse(0 0 {quiet} 8p 8p 8p 32p 17)
vtickrun tick_run vss pulse(0 0 {restart - 32p + quiet} 8p 8p 8p 32p 63)
rtick tick vss 1k

* data held low, the serialiser stages idle
xdut vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss ck0_local rst_n clk_ser lane3 lane2 lane1 lane0 vdd_ser vss ser16to4
* the logic's clock tree, clk_ser_wire_ff and clk_ser_pin_ff of the flow bench at the slow Liberty corner
cser clk_ser vss 4.48f
clane0 lane0 vss 0.3f
clane1 lane1 vss 0.3f
clane2 lane2 vss 0.3f
clane3 lane3 vss 0.3f

.option klu
.csparam vdd={vdd}
.csparam restart={restart}
.csparam release={release}
.control
let half = vdd/2
let normal = 0
let worst = 0
let case = 0
while case < 3

* running ck0 with two releases, then ck0 held high, then held low
  if case eq 0
* steps of 5 ps aborted at ff with a timestep error
    tran 1p 5300p 0 2p
    wrdata startup v(ck0_local) v(rst_n) v(xdut.div_rst) v(xdut.ck_div2) v(clk_ser)
    compose releases values 1000p 3500p
    let passes = 2
  else
    if case eq 1
      alterparam held=1
      alterparam held_high=1
    else
      alterparam held_high=0
    end
    reset
    let stop = restart + 1.98n
    tran 1p $&stop 0 10n
    let releases = (release - 70p)*unitvec(2)
    let passes = 1
  end
  let points = length(time)
  let up = v(ck0_local) ge half
  let rising = (up[1,points-1] - up[0,points-2]) gt 0.5
  let earlier = time[0,points-2]

  let pass = 0
  while pass < passes

* release, the first ck0 edge that sees rst_n high, the reset fall and the clk_ser start
    let from = releases[pass]
    meas tran free when v(rst_n)=$&half rise=1 td=$&from
    meas tran seen when v(ck0_local)=$&half rise=1 td=$&free
    meas tran freed when v(xdut.div_rst)=$&half fall=1 td=$&free
    meas tran started when v(clk_ser)=$&half rise=1 td=$&free

* rising ck0 edges after the one that sees rst_n, until the reset falls and until clk_ser rises
* meas keeps seven digits, 1 ps at 1 us, so the edge that sees rst_n is passed by half a period
    let after = earlier gt seen + 80p
    let reset_edges = floor(mean(rising*after*(earlier lt freed))*(points - 1) + 0.5)
    let start_edges = floor(mean(rising*after*(earlier lt started))*(points - 1) + 0.5)
    let delay = (started - seen)*1e12

    if case eq 0
      if pass eq 0
        let normal = start_edges
        let start_cycles = start_edges
        let reset_cycles = reset_edges
        let start_delay_ps = delay
        echo "start_cycles = $&start_cycles"
        echo "reset_cycles = $&reset_cycles"
        echo "start_delay_ps = $&start_delay_ps"
      else
        let restart_cycles = start_edges
        let restart_reset_cycles = reset_edges
        let restart_delay_ps = delay
        echo "restart_cycles = $&restart_cycles"
        echo "restart_reset_cycles = $&restart_reset_cycles"
        echo "restart_delay_ps = $&restart_delay_ps"
      end
    end
    if case eq 1
      let held_high_cycles = start_edges
      let held_high_reset_cycles = reset_edges
      echo "held_high_cycles = $&held_high_cycles"
      echo "held_high_reset_cycles = $&held_high_reset_cycles"
    end
    if case eq 2
      let held_low_cycles = start_edges
      let held_low_reset_cycles = reset_edges
      echo "held_low_cycles = $&held_low_cycles"
      echo "held_low_reset_cycles = $&held_low_reset_cycles"
    end
    if abs(start_edges - normal) gt worst
      let worst = abs(start_edges - normal)
    end
    let pass = pass + 1
  end
  let case = case + 1
end

* largest difference of any count from the first release's
let start_edge_error = worst
echo "start_edge_error = $&start_edge_error"
.endc
.end
