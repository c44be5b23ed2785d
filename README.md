# Thrisk

Thrisk is a 25 Gb/s NRZ transmitter slice for the host link of an accelerator chip, designed at transistor level on the ASAP7 predictive FinFET models (0.7 V ±5%, 0 to 100 °C). It takes 16 lanes at 1.5625 Gb/s from the word-rate logic, serialises them with a CMOS latch-mux tree and three quarter-rate 4:1 muxes, and drives a differential signal through a 16-slice source-series-terminated (SST) driver with a three-tap FFE in sixteenths of swing. A replica of four driver slices, an off-chip 200 Ω precision resistor and a StrongARM comparator with a resistor-ladder offset trim hold every leg of the driver at 50 Ω.

```
 ser_d[15:0] 1.5625 Gb/s
      │        rst_n ─► rstsync (ck0) ─► div2 ─► div2 ─► clk_ser ─► logic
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

Every figure below is from ngspice on the transistor schematic (no layout is drawn on ASAP7). The lane and channel figures are those of `signoff run signoff/thrisk.toml` in CI on this revision. The lane runs carried 9 words of PRBS7 from rst_n through thrisk_tx, the channel and the bench receiver, and compared 127 bits after 8 bits of fill. 127 bits prove no low error rate.

| Figure | Limit | tt (0.70 V, 25 °C) | ss (0.665 V, 100 °C) | ff (0.735 V, 0 °C) | Run |
|---|---|---|---|---|---|
| Bit errors in 127 compared bits | 0 | 0 | 0 | 0 | lane |
| PRBS order carried | 7 | 7 | 7 | 7 | lane |
| Far-end eye height, no added noise | ≥ 30 mV at ss | 120.9 mV | 113.0 mV | 137.9 mV | lane |
| Far-end eye width | ≥ 0.5 UI at ss | 0.825 UI | 0.825 UI | 0.85 UI | lane |
| Energy per bit, trained taps, clock buffers and comparator | ≤ 0.5 pJ/bit at tt | 0.257 pJ/bit | 0.229 pJ/bit | 0.287 pJ/bit | lane |
| Comparator trim, pull-up code, pull-down code | | 32, 6, 6 | 32, 13, 12 | 32, 1, 1 | lane, search on the zcal transistors |
| Taps (pre, post slices) | | 2, 4 | 2, 4 | 1, 4 | lane, from the transistor pulse response |
| Channel loss at 12.5 GHz, scikit-rf network | 14 to 14.5 dB | 14.25 dB | | | channel (passive) |
| Channel loss at 12.5 GHz, ngspice ladder | 14 to 14.5 dB | 14.24 dB | | | channel |
| Ladder pulse against the network's FFT | ≤ 5% | 1.26% | | | channel |
| Swing, FFE off, 100 Ω load, code 7 | ≥ 0.36 Vppd at ss | 703 mVppd | 607 mVppd | 804 mVppd | benches/driver.sp |
| Leg impedance at code 7, pull-up and pull-down | | 49.6, 49.6 Ω | 60.2, 59.1 Ω | 41.2, 41.6 Ω | benches/driver.sp |
| ck0 edges from reset release to clk_ser | fixed | 9 | 9 | 9 | benches/startup.sp |
| Retiming setup and hold, worst latch input | | 61, 57 ps | 54, 62 ps | 65, 53 ps | benches/ffemux.sp |
| Replica against four driver slices at code 7 | within 1% | 1.000 | | | benches/replica.sp |
| Pull-up change with pd_code stepped 0 to 15 | 0 | 0% (pull-down 37%) | | | benches/pdstep.sp |

The energy at tt splits into the driver (0.166 pJ/bit), pre-drivers and tap selectors (0.063), retiming and muxes (0.008), clock buffers (0.004), serialiser with dividers and reset (0.002) and the calibration window (109.5 pJ over 8,192 bits, 0.013 pJ/bit). The logic's power is not included. With the mux and pre-driver wire loads doubled, the lane at ss still carried 127 bits without error, with a far-end eye of 95.2 mV and 0.70 UI. The far-end eye at tt is plotted in doc/eye_tt.png, and the channel's loss in doc/channel_loss.png. Every block bench figure was taken with the cells as committed here.

The rows of the specification that are not met yet, mostly because their part is not built, are listed with their reasons in `signoff/pending`. The statistical model, the logic with its cocotb benches, the OpenROAD flow, the mismatch impedance bench and the swing and FFE rows are among them.

## Calibration

The replica of four pull-up legs sits against the 200 Ω resistor on rext, and a second replica pull-up sits over four pull-down legs at pdmid. Both replicas are switched by their own pre-drivers from rep_en, so no switch carries replica current. The comparator compares the selected node (cal_sel) with the trimmed reference. The trim moves the reference by a resistor ladder (trimdac) in 2.5 mV steps about VS/2, so it does not drift with the comparator's currents.

| Decision | q = 1 means | Action |
|---|---|---|
| offset (cal_sel 00) | the reference input wins | cmp_trim up |
| pull-up (cal_sel 01) | rext is above VS/2, the pull-up is too strong | pu_code down |
| pull-down (cal_sel 1x) | pdmid is above VS/2, the pull-down is too weak | pd_code up |

Until the logic exists, the lane bench runs these searches itself on the transistor comparator and replicas (benches/calibrate.py): a 6-bit successive approximation of the trim, then a one-step walk of each code from 7 until the decision flips. The lower code of the dither pair is used.

The sequencer that the logic will hold must obey two rules that the design review added. A code held at a rail never counts as settled, so an open or shorted resistor ends in the calibration time-out, and link_ready stays low on any calibration error flag as well as on a closed eye.

## Set-up and use

Two commands do all the set-up on a fresh machine of this project's kind (Debian with ngspice 45, the ASAP7 models under `$PDK_ROOT` and signoff on the PATH):

```
bash .ci/run          # installs the Python packages, then runs the tests and signoff (make test)
make lane CORNER=tt   # the whole lane at the typical corner, about 11 CPU minutes
```

`make test` runs the project's pytest, then `signoff run signoff/thrisk.toml` whole, and prints `signoff/pending`. `make bench B=ffemux CORNER=ss` runs one block deck at one corner, and `make plots` remakes the PNG plots in doc/.

signoff is a tool that the project needs. It is installed on the machine, not in this repository, and it judges the benches against the locked limits in `signoff/thrisk.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in `signoff/pending`, which holds every row and part of the specification that is not met or not built yet, with its reason.

## Repository

| Folder | Contents |
|---|---|
| cells/ | leaf cells, one SPICE subcircuit a file, with the reason for each size beside the device |
| blocks/ | hierarchy levels: ser16to4, ffemux, slice, driver, zcal, thrisk_tx |
| benches/ | plain ngspice decks, one or more for each block |
| model/ | channel, calibration search, lane bench and its measurements |
| signoff/ | signoff configuration, the copy of the locked limits, the pending list |
| doc/ | design review table, design notes, plots |
| tests/ | pytest for the measurement code |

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

## Packages

The model and benches use Python 3.11 with NumPy, SciPy, Matplotlib, scikit-rf and pytest from PyPI, pinned in requirements.txt.
