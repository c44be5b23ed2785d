# Thrisk

Thrisk is a 25 Gb/s NRZ transmitter slice for the host link of an accelerator chip, designed at transistor level on the ASAP7 predictive FinFET models (0.7 V ±5%, 0 to 100 °C). It takes 32-bit words at 781.25 MHz into its logic (thrisk_digital), which hands 16 lanes at 1.5625 Gb/s to the analog top. The analog top serialises them with a CMOS latch-mux tree and three quarter-rate 4:1 muxes, and drives a differential signal through a 16-slice source-series-terminated (SST) driver with a three-tap FFE in sixteenths of swing. A replica of four driver slices, an off-chip 200 Ω precision resistor and a StrongARM comparator with a resistor-ladder offset trim hold every leg of the driver at 50 Ω.

```
 tx_word[31:0] ─► thrisk_digital (clk_ser): registers, PRBS7/31, 32:16, sequencer, offset trim, zcal loop, tap search
      │ ser_d[15:0] 1.5625 Gb/s        ▲ cmp_out     │ pu/pd codes, slice_sel, cmp_trim, cmp_clk, cal_sel, rep_en
      │        rst_n ─► rstsync (ck0) ─► div2 ─► div2 ─► clk_ser ─► thrisk_digital
      ▼
 ser16to4: latch-mux 16 → 8 (clk_ser) → 4 (ck_div2), lanes at 6.25 Gb/s
      ▼
 ffemux: bank A (ck270), bank B (ck90), 12 retiming latches, mux4 ×3 ◄── clkbuf ×5 ◄── ck0 ck90 ck180 ck270
      │ main x[n], pre x[n+1], post x[n-1] at 25 Gb/s
      ▼
 driver: 16 × (tapsel → predrv p/n → sstslice p/n), pads 150 fF ─► txp, txn ─► channel ─► bench receiver
 zcal: replica PU ×4 against rext (200 Ω off chip), replica PU ×4 over PD ×4,
       refdiv, trimdac, tgate select, strongarm ─► cmp_out
```

## Results

The figures below are those of the signoff run in .ci/run on a clean clone of 7ed80b0 pinned to two cores (`taskset -c 0,1 bash .ci/run`, which runs `signoff run signoff/thrisk.toml`), which ended in SIGNOFF PASS. Lane, data path, hand-off, swing and FFE figures are from ngspice on the transistor schematic (no layout is drawn on ASAP7). The lane runs carried 9 words of PRBS7 from rst_n through thrisk_tx, the channel and the bench receiver, and compared 127 bits after 8 bits of fill, so they prove no low error rate. Model figures are estimates from the model of each corner, which the model bench characterised in its own run folder from that corner's transistors.

| Figure | Limit | tt (0.70 V, 25 °C) | ss (0.665 V, 100 °C) | ff (0.735 V, 0 °C) | Run |
|---|---|---|---|---|---|
| Bit errors in 127 compared bits | 0 | 0 | 0 | 0 | lane |
| PRBS order carried | 7 | 7 | 7 | 7 | lane |
| 127-bit far-end eye height, no added noise | ≥ 30 mV at ss | 116.9 mV | 104.7 mV | 116.0 mV | lane |
| 127-bit far-end eye width | ≥ 0.5 UI at ss | 0.825 UI | 0.8 UI | 0.8 UI | lane |
| Model eye of the same 127 bits, and agreement | ≤ 20% | 110.8 mV, 5.19% | 103.2 mV, 1.50% | 116.0 mV, 0.00% | lane |
| Worst-case linear eye of the lane's own pulses, height and width | | 84.5 mV, 0.669 UI | 80.0 mV, 0.675 UI | 87.6 mV, 0.663 UI | lane (model on the transistor pulses) |
| Latency, measured and predicted from the stages | within 0.5 UI | 59.15, 59.22 UI | 59.29, 59.37 UI | 59.06, 59.13 UI | lane |
| Energy per bit, trained taps, clock buffers and comparator | ≤ 0.5 pJ/bit at tt | 0.331 pJ/bit | 0.297 pJ/bit | 0.371 pJ/bit | lane |
| Trim, pull-up and pull-down code found by the logic | | 32, 7, 7 | 32, 14, 12 | 32, 2, 2 | lane (cocotb on the model) |
| Taps found by the logic (pre, post slices) | | 1, 4 | 1, 4 | 1, 4 | lane (cocotb on the model) |
| Taps chosen from the far-end pulse of slot 0 that the lane characterised (pre, post) | | 2, 4 | 1, 4 | 2, 4 | lane (transistors) |
| Swing, FFE off, bench load, at the codes of its own search on the zcal transistors (trim, pull-up, pull-down) | ≥ 0.36 Vppd at ss | | 0.653 Vppd (32, 12, 11) | | swing |
| FFE settings measured (post, pre) | 5, 3 | 5, 3 | 5, 3 | 5, 3 | ffe |
| Worst FFE step against one sixteenth | ≤ 20% | 0.16% | 0.40% | 0.11% | ffe |
| Smallest isolated-bit swing of the data path, mux to switch gates, every leg enabled | ≥ 0.9 of the rail | 0.952 | 0.920 | 0.967 | datapath |
| Spread of the tap selector's y and yb crossings | ≤ 5 ps | 0.62 ps | 2.21 ps | 0.38 ps | datapath |
| Overlap of neighbouring slot pulses at half supply, and the gap | ≤ 2 ps | 0, 2.56 ps | 0, 3.96 ps | 0, 2.24 ps | datapath |
| Overlap of neighbouring slot pulses where the gates start to conduct, and the gap | ≤ 2 ps | 1.75 ps, 0 | 1.20 ps, 0 | 1.83 ps, 0.05 ps | datapath |
| Smallest lead of a leg's switch turning off before its opposite turns on, at half supply | ≥ 0 ps | 1.56 ps | 2.65 ps | 0.94 ps | datapath |
| The same lead where the switches start to conduct (open, signoff/pending) | | −2.41 ps | −2.94 ps | −2.38 ps | datapath |
| ser_d capture window from the clk_ser port, latest and earliest arrival captured | | 294.3, −341.0 ps | 284.2, −345.7 ps | 298.6, −337.3 ps | handoff |
| Wrong bits of four ser_d words at the flow's arrival (279.1 ps at tt and ss, 107.0 ps at ff) | 0 | 0 of 64 | 0 of 64 | 0 of 64 | handoff |
| Statistical eye at 1e-12, 1 mV rms noise, 0.6 ps rms jitter | ≥ 15 mV, 0.25 UI at ss | 82.1 mV, 0.563 UI | 76.6 mV, 0.569 UI | 85.8 mV, 0.563 UI | model |
| Failed cocotb cases of the model bench (training, bring-up, ramp, supply step) | 0 | 0 | 0 | 0 | model (cocotb) |
| Reset to link_ready | < 100 µs | 42.3 µs | 44.6 µs | 44.6 µs | model (cocotb) |
| Worst leg error through the 0 to 100 °C ramp in 200 µs | ≤ 15% | 5.5% | 4.3% | 8.3% | model (cocotb) |
| Leg impedance after calibration, 16 dies with every device drawn plainly at 10.1 mV (pooled 10.081 mV), 0 and 100 °C | 42.5 to 57.5 Ω | 46.9 to 52.8 Ω | 47.8 to 52.9 Ω | 47.2 to 53.4 Ω | zout |
| Trim residue with the comparator's input pair at ±3 sigma, larger of both senses, trimmed at 100 and 0 °C | ≤ 2.625 mV | 1.896, 1.984 mV | 1.272, 1.272 mV | 2.433, 2.433 mV | zout |
| Unquantised codes from a rail; replica against the driver's leg | ≥ 1.5 steps; ≤ 1.4% | 6.09; 0.22% | 1.99; 0.34% | 1.97; 0.15% | replica |
| Largest code step in one update during the ramp | ≤ 1 | 1 | 1 | 1 | model (cocotb) |
| Recovery after a 5% supply step, down and up | ≤ 2 µs | 0 µs | 0 µs | 0 µs | model (cocotb) |
| Channel loss at 12.5 GHz, network and ngspice ladder | 14 to 14.5 dB | 14.25, 14.25 dB | | | channel (passive) |
| Ladder pulse against the network's FFT | ≤ 5% | 1.35% | | | channel |
| Even- and odd-mode impedance of the board pair, Scc21 at 12.5 GHz | | 55.6, 50.1 Ω, −13.6 dB | | | channel |
| Logic cases failed, of cases run | 0 | 0 of 18 | | | logic (Icarus, on the typical model) |
| Routed logic: worst setup slack (slow) and hold slack (fast), 5% derate | ≥ 0 ps | 4.23 ps, 7.09 ps | | | flow (OpenROAD, extracted) |
| Hand-off window margin: the last ser_d arrival captured at ss (284.2 ps, handoff) less the routed logic's latest arrival (279.049 ps, slow) | ≥ 3.7 ps | 5.15 ps | | | handoff and flow (goal) |
| Routed logic: routing violations, clk_ser period | 0; ≤ 640 ps | 0; 640 ps | | | flow |
| clk_ser period as OpenSTA reads the constraints on the synthesised logic | ≤ 640 ps | 640 ps | | | flow_synth |
| Logic power at typical with PRBS7, routed netlist | | 1,290 µW (0.052 pJ/bit) | | | flow (gate-level VCD) |

A recovery of 0 µs means that no leg left ±15% after the step. The supply and ramp cases run the logic in cocotb on each corner's model with the die and supply moving, so the codes follow the plant from its own transistor characterisation at 0 and 100 °C and at 0.95, 1 and 1.05 times the supply. The ramp's duration and span and the supply step are read from the supply and temperature that the plant evaluated at the logic's comparator decisions: the first and last decision inside the ramp, which holds 0 and 100 °C for one update period at its ends, and the last decision before each step against the first after it. The swing bench searches its own trim and codes on the zcal transistors at ss and finds pull-up 12 and pull-down 11, where the logic on the ss model holds 14 and 12 at link_ready. At those codes of the logic the swing was 0.668 Vppd in the signoff run in .ci/run on a clean clone of 0b7e8ea. The latency counts whole bits from the stages and adds the measured clock path, mux4 delay, and driver and channel delay, and the lane fails if it reads more than 0.5 UI from that prediction. The hand-off window is the last ser_d arrival, after the rising edge at the clk_ser port, at which the 16:8 stage still captures a whole word, searched to 2.5 ps with the routed tree's 4.48 fF on clk_ser. The goal on its margin is at least 3.7 ps, the search's 2.5 ps bracket and a spread of 1.2 ps between runs, and the SDC's late edge is the bench's 284.2 ps.

127 bits of PRBS7 miss the worst pattern of the lane's pulses, so the lane also prints the worst-case linear eye of the pulses that its model took from the same corner's transistors at the logic's taps. At ss it lies 24.7 mV below the 127-bit eye. The statistical eye adds the noise and jitter that it assumes to the same pulses.

The energy at tt splits into the driver (0.169 pJ/bit), pre-drivers and tap selectors (0.096), retiming and muxes (0.030), clock buffers (0.007), serialiser with dividers and reset (0.003) and one zcal update window of 209.8 pJ over its 8,192 bits (0.026 pJ/bit), simulated on the zcal transistors with the logic's schedule and the calibrated trim. The routed logic adds 1,290 µW at typical, 0.052 pJ/bit, so Thrisk takes 0.382 pJ/bit at tt in all, and the energy row counts thrisk_tx alone. The datapath bench runs ffemux and the driver with every leg enabled (codes 15, 15) on a 1 ps step, and reads the slot pulses and the legs' order at half supply and where the gates start to conduct (0.3 of the supply on an n gate, 0.7 on a p gate). Each stream leaves mux4 in both polarities, so the tap selector needs no stream inverter (design note "Tap selector crossing spread and the complementary streams"). With the mux and pre-driver wire loads doubled (ss, wireload 2) the lane carried its 127 bits without error, with a 127-bit eye of 100.2 mV and 0.775 UI, a worst-case linear eye of 80.1 mV and agreement 0.95%. The data path there settled to 0.908 of the rail, with a tap spread of 3.28 ps, a slot overlap of 1.21 ps at the conduction level and a lead of 2.94 ps at half supply. The routing section of doc/datasheet.rst gives both columns, and the impedance at the routing corner as the ss figure, because the wire loads are capacitors and zout's figures are DC operating points. The datasheet (doc/datasheet.rst) plots the far-end eyes at tt, ss and ff, the statistical eye's bathtub at ss, the logic's training trace on the ss model and the impedance margins, drawn from the same run. The channel's loss is in doc/channel_loss.png.

The signoff run in .ci/run on a clean clone of 7ed80b0, pinned to two cores, ended in SIGNOFF PASS after 79.5 minutes of wall time and 156.6 CPU minutes, against the 100 minutes and 200 CPU minutes aimed at for a whole run on a machine of 2 cores (the design note doc/notes/ci_run-time.md gives each bench and fault rerun). The run of a33e95f took 38.4 minutes on 8 cores and 231.8 CPU minutes. The four planted faults were caught: the tap-selector fault by a statistical eye of −571.4 mV at ss, the slice fault by a replica mismatch of 1.625% at ss, the logic fault by 7 failed cases and the layout fault by a clk_ser period of 1,280 ps on the synthesised logic (row flow_synth_period). The lane's clocks are limited sines with a 5 ps step limit (doc/notes/lane_runtime.md). Every row at tt, ss, ff and the routing corner is met. The project's own targets that are not met yet (the lead at the conduction level and the lane's CPU time) are listed with their reasons in `signoff/pending`.

| Block bench (schematic) | tt | ss | ff |
|---|---|---|---|
| ck0 edges from reset release to clk_ser, ck0 running, and held high or low for 1 µs after rst_n rises (benches/startup.sp, signoff run in .ci/run on a clean clone of 7ed80b0 pinned to two cores) | 9 | 9 | 9 |
| Retiming behind the serialiser: errors in 126 bits, least setup and hold (benches/ffemux.sp, not run by signoff: errors and setup from a run by hand on c3c33cd, hold from the run of fc6387f) | 0; 55.4 ps (pre1), 62.8 ps (post0) | 0; 46.3 ps (pre1), 71.4 ps (post2) | 0; 61.0 ps (pre1), 57.4 ps (post0) |
| ser16to4 lane edges after ck0 (benches/ser16to4.sp, not run by signoff: a run by hand on c3c33cd) | 33 to 41 ps | 44 to 56 ps | 27 to 33 ps |
| Crossed corners (benches/crossed.py, doc/crossed_corners.md) | every block passes at ss 0 °C, ff 100 °C at 0.665 V and with the resistor spread against the transistors | | |

## Calibration and bring-up

The replica of four pull-up legs sits against the 200 Ω resistor on rext, and a second replica pull-up sits over four pull-down legs at pdmid. Both replicas are switched by their own pre-drivers from rep_en, so no switch carries replica current. The comparator compares the selected node (cal_sel) with the trimmed reference. The trim moves the reference by a resistor ladder (trimdac) in 2.5 mV steps about VS/2, so it does not drift with the comparator's currents.

| Decision | cmp_out = 1 means | Action |
|---|---|---|
| offset (cal_sel 00) | the reference input wins | cmp_trim up |
| pull-up (cal_sel 01) | rext is above VS/2, the pull-up is too strong | pu_code down |
| pull-down (cal_sel 1x) | pdmid is above VS/2, the pull-down is too weak | pd_code up |

thrisk_digital (rtl/) runs the bring-up after reset: the offset trim, the calibration, the tap search, and then link_ready. The offset trim is a 6-bit successive approximation from 32, each bit decided by a majority of 15 comparisons at word/8. The calibration loop then runs for ever, in traffic. Each update window of 256 word clocks holds the trim, enables the replicas for words 0 to 63 (cal_sel 01 for words 0 to 31 and 10 for words 32 to 63), takes 15 decisions a leg at word/2 after 2 words of settling, and moves each code one step toward its majority. Both codes start at 7. A code is settled once its direction has reversed at one of the last two updates and it is not at 0 or 15, so a code held at a rail never counts as settled. The tap search tries post 0 to 4 and pre 0 to 2, asks the bench receiver for 32 threshold steps at each setting (64 word clocks a step), and keeps the setting with the longest run of zero-error steps, which must be at least 2. Pre slices are taken from slice 0 upward and post slices from slice 15 downward.

| err bit | Set when | link_ready |
|---|---|---|
| 0 | every comparison of the offset trim gave the same answer (comparator stuck) | low |
| 1 | calibration not done after 32 updates | low |
| 2 | a code has been at 0 or 15 for 16 consecutive updates | low |
| 3 | no scan_done within 256 words of a scan_req (receiver silent) | low |
| 4 | no tap setting reached a span of 2 (closed eye, swapped pads) | low |

The error bits are sticky until reset, a write of 1 to the bit, or a start command. An open or shorted rext ends in err[2] at about update 23, before the time-out of err[1] would fire.

The lane and model benches characterise the model of their corner in their own run folder every time they run (benches/train.py), and the lane takes the trim, codes and taps that the logic finds in cocotb on that model. The model is characterised from the corner's transistors: the replica and leg resistances against code at 0 and 100 °C and at 0.95, 1 and 1.05 times the corner's supply, the trimmed reference, the comparator's threshold and its memory at word/8 and word/2 (benches/plant.py, model/plant.py), and the far-end pulse of each mux slot (benches/pulses.py, model/stateye.py). The swing and FFE benches take their pull-up and pull-down codes from their own searches on the transistor zcal block at the bench's corner, supply and temperature (benches/calibrate.py): the offset trim by successive approximation, then the pull-up and pull-down walks. They print cmp_trim, pu_code, pd_code, the number of comparison runs (calibrate_runs) and the search's CPU seconds (calibrate_cpu_s), and `--codes PU,PD` runs them at given codes. Benches share no results and keep no cache, so no bench reads a file that another bench wrote. The logic bench, which takes no process corner, reads tests/cases/model_tt.json, a case generated by `make cases` (benches/cases.py) that holds the command and the sha256 of every cell and block it was characterised from, and tests/test_cases.py fails when those files change. The lane takes its cursors and drive delay from the far-end pulse of slot 0 in its own characterisation, prints the tap choice on that pulse beside the logic's as bench_pre_taps and bench_post_taps, and launches ser_d from its own clk_ser through a matched line in the lane deck (design note "Lane: launches from clk_ser in the lane deck"). With `--cross-check` (as `make lane` runs it) it also runs the bench's own searches on the transistor comparator and replicas (benches/calibrate.py) and prints bench_cmp_trim, bench_pu_code and bench_pd_code. The bench search reports the lower code of a dither pair, and the logic reports the code it holds when link_ready rises, which may be the upper one. signoff leaves these searches out of the lane, because the replica bench prints the unquantised codes at every corner and zout searches them on the transistors.

## Set-up and use

Two commands do all the set-up on a fresh machine of this project's kind (Debian with ngspice 45, Icarus Verilog 13, Yosys with read_slang, the ASAP7 models under `$PDK_ROOT` and signoff on the PATH):

```
bash .ci/run          # installs the Python packages, then runs the tests and signoff (make test)
make lane CORNER=tt   # the whole lane at the typical corner, trained by the logic on the model (647.5 CPU s at tt in signoff, which leaves the cross-check searches out)
```

`make test` runs the project's pytest, then `signoff run signoff/thrisk.toml` whole, and prints `signoff/pending`. `make bench B=ffemux CORNER=ss` runs one block deck at one corner, `make model`, `make swing`, `make ffe`, `make replica`, `make handoff` and `make datapath` (with CORNER), `make zout` (with CORNER and TEMP) and `make logic` run the command benches one at a time, `make flow` runs the logic's OpenROAD flow and its timing on one thread (786 CPU s in the signoff run in .ci/run on a clean clone of 7ed80b0 pinned to two cores), `make cases` characterises the typical case files of tests/cases, `make crossed` and `make replica-crossed` run the block decks and the code range at the crossed corners (doc/crossed_corners.md), `make mismatch-lane` runs the lane at ss with 10 mV threshold mismatch (outside CI), and `make plots` redraws the PNG plots in doc/ from the signoff run that `make test` leaves in build/signoff/thrisk, without simulating. Each command bench runs as one process, and ends by printing bench_cpu_s, the CPU seconds of its own process and of the ngspice, Icarus, Yosys and OpenROAD runs that it started, pass or fail.

signoff is a tool that the project needs. It is installed on the machine, not in this repository, and it judges the benches against the locked limits in `signoff/thrisk.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in `signoff/pending`, which holds every row and part of the specification that is not met or not built yet, with its reason.

`signoff run signoff/thrisk.toml --release` applies the release bars, under which nothing may be open. It was run once on a clean clone of 5d29071, outside CI, and ended in SIGNOFF FAIL after 41.6 minutes: 41 of 42 spec items met, with agreement at ss (72.9%) the only failure, and the four faults caught. Agreement at ss is met on the present circuits, and the release run has not been repeated on them.

## Repository

| Folder | Contents |
|---|---|
| cells/ | leaf cells, one SPICE subcircuit a file, with the reason for each size beside the device |
| blocks/ | hierarchy levels: ser16to4, ffemux, slice, driver, zcal, thrisk_tx |
| benches/ | plain ngspice decks for each block, and the command benches (lane, model, swing, ffe, replica, zout, datapath, handoff, logic, channel) with their ngspice plumbing and characterisation |
| model/ | the model: channel, calibration plant, statistical eye and bench receiver, measurements |
| rtl/ | thrisk_digital in SystemVerilog, one module a file |
| flow/ | the OpenROAD-flow-scripts configuration and SDC of thrisk_digital on asap7, and flow.py, which runs the stock flow to a routed design and times it at the slow and fast corners |
| tb/ | the cocotb testbench closed around the model, and the Icarus reset test |
| signoff/ | signoff configuration, the copy of the locked limits, the pending list |
| doc/ | datasheet, design review table, crossed corners, design notes, plots |
| tests/ | pytest for the measurement and model code; cases/ holds the typical model file and recorded comparator decisions, faults/ the planted faults |

## Interface of thrisk_tx

| Port | Direction | Meaning |
|---|---|---|
| ser_d15 … ser_d0 | in | lanes from the logic, ser_d0 the earliest bit of a 16-bit group, launched on clk_ser rising |
| ck0, ck90, ck180, ck270 | in | 6.25 GHz quarter-rate phases |
| rst_n | in | chip reset, asynchronous; the dividers start 9 ck0 edges after the first ck0 edge that sees it high |
| clk_ser | out | 1.5625 GHz to the logic |
| pu3 … pu0, pd3 … pd0 | in | pull-up and pull-down leg codes, shared by all slices and the replicas |
| sel31 … sel0 | in | two bits a slice: 00 main, 01 pre inverted, 10 post inverted |
| cmp_trim5 … cmp_trim0 | in | comparator reference trim, 2.5 mV a step at 0.7 V, offset binary |
| cmp_clk, cal_sel1, cal_sel0, rep_en | in | comparator clock, its input (00 offset, 01 pull-up, 1x pull-down), replica enable |
| cmp_out | out | comparator decision |
| txp, txn | out | driver pads |
| rext | inout | pad to the off-chip 200 Ω resistor to ground |
| vdd_drv, vdd_pre, vdd_mux, vdd_clk, vdd_ser, vdd_cal, vss | supply | one 0.7 V supply, brought out on six pins so that each branch's energy can be read |

## Interface of thrisk_digital

| Port | Direction | Meaning |
|---|---|---|
| clk_ser, rst_n | in | the only clock (1.5625 GHz), and reset, asserted asynchronously and released through a two-flop synchroniser on the second clk_ser edge |
| reg_addr[5:0], reg_wdata[31:0], reg_we, reg_re | in | register port, synchronous to clk_ser |
| reg_rdata[31:0] | out | read data, valid the cycle after reg_re |
| tx_word[31:0] | in | host word, sampled at the clk_ser edge where word_clk rises; tx_word[0] leaves first |
| word_clk | out | clk_ser divided by two; the word phase is the clk_ser cycle in which it is low |
| ser_d[15:0] | out | to ser16to4, launched on clk_ser rising; word[15:0] in the word phase after sampling, word[31:16] in the cycle after it |
| pu_code[3:0], pd_code[3:0], cmp_trim[5:0] | out | leg codes (reset 7) and comparator trim (reset 32) |
| slice_sel[31:0] | out | two bits a slice: 00 main, 01 pre, 10 post |
| cmp_clk, cal_sel[1:0], rep_en | out | comparator clock (16 clk_ser cycles a period in the trim, 4 in the loop), input select, replica enable |
| cmp_out | in | through a two-flop synchroniser, read late in its cmp_clk period |
| scan_req, scan_thr[5:0] | out | one-cycle request for one threshold step of the bench receiver |
| scan_done, scan_errors[15:0] | in | the step's error count, valid while scan_done is high |
| link_ready, err[4:0] | out | ready, and the error flags of the table above |

A write takes effect on the clk_ser edge at which reg_we is high. Unmapped addresses and unused bits read 0. An overridden code counts as settled and never as held at a rail, and an override should be set before bring-up starts.

| Address | Name | Access | Reset |
|---|---|---|---|
| 0x00 | CONTROL | read, write | 0x0000_0001 |
| 0x01 | COMMAND | write, reads 0 | |
| 0x02 | STATUS | read, write 1 to clear the error bits | 0x0000_0000 |
| 0x03 | CODES | read | 0x0000_2077 |
| 0x04 | OVERRIDE | read, write | 0x0000_2077 |
| 0x05 | SEARCH | read | 0x0000_0000 |
| 0x06 | LOOP | read | 0x0000_0000 |

| Register | Bits | Field | Meaning |
|---|---|---|---|
| CONTROL | 0 | auto | bring-up starts from idle without a command (reset 1) |
| CONTROL | 1 | step | the sequencer stops after the trim, the calibration and the tap search until a step command |
| CONTROL | 3:2 | prbs | ser_d source: 0 tx_word, 1 PRBS7 (x^7 + x^6 + 1), 2 PRBS31 (x^31 + x^28 + 1), 3 tx_word |
| CONTROL | 4 | hold | no further update windows start, so the codes hold (a window in progress finishes) |
| CONTROL | 5 | pu override | pu_code follows OVERRIDE and the loop leaves it alone |
| CONTROL | 6 | pd override | pd_code follows OVERRIDE and the loop leaves it alone |
| CONTROL | 7 | trim override | cmp_trim follows OVERRIDE and the offset trim is skipped |
| CONTROL | 8 | taps override | the taps follow OVERRIDE and the tap search is skipped |
| COMMAND | 0 | start | clears the error flags and restarts bring-up from the offset trim, one clk_ser cycle after the write |
| COMMAND | 1 | step | lets a sequencer that waits in step mode go on to its next stage |
| STATUS | 0 | link_ready | the link_ready output |
| STATUS | 1 | waiting | a stage has finished and the sequencer waits for a step command |
| STATUS | 6:4 | state | 0 idle, 1 offset trim, 2 calibration, 3 tap search, 4 ready, 5 failed |
| STATUS | 12:8 | err | the err output, sticky; a 1 written to a bit clears it |
| STATUS | 16 | pu settled | the pull-up code met the settling rule at the last update |
| STATUS | 17 | pd settled | the pull-down code met the settling rule at the last update |
| STATUS | 18 | loop running | the calibration loop runs (from calibration on) |
| CODES | 3:0 | pu_code | |
| CODES | 7:4 | pd_code | |
| CODES | 13:8 | cmp_trim | |
| CODES | 17:16 | pre | pre-cursor slices |
| CODES | 22:20 | post | post-cursor slices |
| OVERRIDE | 3:0, 7:4, 13:8, 17:16, 22:20 | | values for the overrides, laid out as in CODES |
| SEARCH | 1:0 | best pre | pre-cursor slices of the widest setting |
| SEARCH | 6:4 | best post | post-cursor slices of the widest setting |
| SEARCH | 13:8 | best span | its run of zero-error threshold steps, 0 when no setting counted |
| LOOP | 15:0 | updates | updates since the loop started, wrapping |
| LOOP | 21:16 | calibration updates | updates that the calibration took, or the count so far |

## Packages

The model and benches use Python 3.11 with NumPy, SciPy, Matplotlib, scikit-rf, cocotb and pytest from PyPI, pinned in requirements.txt. The logic is simulated with Icarus Verilog 13 through cocotb and checked with Yosys (read_slang, then synth).
