Thrisk datasheet
================

Thrisk is a 25 Gb/s NRZ transmitter slice for the host link of an accelerator chip, designed at transistor level on the ASAP7 predictive FinFET models for one 0.7 V ±5% supply and a die from 0 to 100 °C. Its logic, thrisk_digital, takes 32-bit words at 781.25 MHz and hands 16 lanes at 1.5625 Gb/s to the analog top, thrisk_tx. The analog top serialises them with a CMOS latch-mux tree and three quarter-rate 4:1 muxes and drives the pads through a 16-slice source-series-terminated (SST) driver with a three-tap FFE set in sixteenths of the swing. A replica of four driver slices, an off-chip 200 Ω precision resistor and a StrongARM comparator with a resistor-ladder offset trim hold every leg of the driver at 50 Ω, and the logic runs this calibration, the comparator trim and the tap search.

Every figure below names the run that made it and whether it comes from the transistor schematic or from the model. No analog layout is drawn on ASAP7, so no figure comes from an extracted layout.

Block diagram
-------------

::

    tx_word[31:0] ─► thrisk_digital (clk_ser): registers, PRBS7/31, 32:16, sequencer, offset trim, zcal loop, tap search
         │ ser_d[15:0] 1.5625 Gb/s        ▲ cmp_out     │ pu/pd codes, slice_sel, cmp_trim, cmp_clk, cal_sel, rep_en
         │        rst_n ─► rstsync (ck0) ─► div2 ─► div2 ─► clk_ser ─► thrisk_digital
         ▼
    ser16to4: latch-mux 16 → 8 (clk_ser) → 4 (ck_div2), lanes at 6.25 Gb/s
         ▼
    ffemux: bank A (ck270), bank B (ck90), 12 retiming latches, mux4 ×3 ◄── clkbuf ×9 ◄── ck0 ck90 ck180 ck270
         │ main, mainb x[n], pre, preb x[n+1], post, postb x[n-1] at 25 Gb/s
         ▼
    driver: 16 × (tapsel → predrv p/n → sstslice p/n), pads 150 fF ─► txp, txn ─► channel ─► bench receiver
    zcal: replica PU ×4 against rext (200 Ω off chip), replica PU ×4 over PD ×4,
          refdiv, trimdac, tgate select, strongarm ─► cmp_out

Operation
---------

The four 6.25 GHz clock phases come from the chip's phase generator. rstsync retimes rst_n on ck0, and the two dividers start clk_ser 9 ck0 edges after the first ck0 edge that sees rst_n high, so the logic has no clock until the analog top gives it one. ser16to4 turns the 16 lanes into four lanes at 6.25 Gb/s, and ffemux retimes each of them for the main, pre-cursor and post-cursor streams (x[n], x[n+1] and x[n-1]) before its three mux4 stages. Each mux4 drives its stream in both polarities (main and mainb, pre and preb, post and postb). Every driver slice selects one of the three streams (slice_sel), and its tap selector takes both polarities of the stream with no inverter of its own, so a pre or post slice carries its stream inverted and subtracts one sixteenth of the swing. Pre slices are taken from slice 0 upward and post slices from slice 15 downward.

The pull-up replica sits against the resistor on rext, and a second pull-up replica sits over four pull-down legs at pdmid. Both replicas are switched by their own pre-drivers from rep_en, so no switch carries replica current. The comparator compares the node chosen by cal_sel with a reference that the trim moves in 2.5 mV steps of a resistor ladder about VS/2.

.. list-table::
   :header-rows: 1

   * - Decision
     - cmp_out = 1 means
     - Action of the logic
   * - offset (cal_sel 00)
     - the reference input wins
     - cmp_trim up
   * - pull-up (cal_sel 01)
     - rext is above VS/2, so the pull-up is too strong
     - pu_code down
   * - pull-down (cal_sel 1x)
     - pdmid is above VS/2, so the pull-down is too weak
     - pd_code up

After reset the sequencer runs the offset trim, the calibration and the tap search, and then raises link_ready. The offset trim is a 6-bit successive approximation from 32, each bit decided by a majority of 15 comparisons at word/8. The calibration loop then keeps running in traffic. Each update window of 256 word clocks holds the trim, enables the replicas for words 0 to 63 (cal_sel 01 for words 0 to 31 and 10 for words 32 to 63), takes 15 decisions a leg at word/2 after 2 words of settling, and moves each code one step toward its majority. Both codes start at 7. A code counts as settled once its direction has reversed at one of the last two updates and it is not at 0 or 15. The tap search tries post 0 to 4 and pre 0 to 2, asks the bench receiver for 32 threshold steps at each setting (64 word clocks a step), and keeps the setting with the longest run of zero-error steps, which must be at least 2.

.. list-table::
   :header-rows: 1

   * - err bit
     - Set when
   * - 0
     - every comparison of the offset trim gave the same answer (comparator stuck)
   * - 1
     - the calibration is not done after 32 updates
   * - 2
     - a code has been at 0 or 15 for 16 consecutive updates
   * - 3
     - no scan_done came within 256 words of a scan_req (receiver silent)
   * - 4
     - no tap setting reached a span of 2 (closed eye or swapped pads)

Any error bit holds link_ready low. The bits are sticky until reset, a write of 1 to the bit or a start command. An open or shorted rext ends in err[2] at about update 23, before the time-out of err[1].

Ports
-----

.. list-table:: thrisk_tx
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - ser_d15 … ser_d0
     - in
     - lanes from the logic, ser_d0 the earliest bit of a 16-bit group, launched on clk_ser rising
   * - ck0, ck90, ck180, ck270
     - in
     - 6.25 GHz quarter-rate phases
   * - rst_n
     - in
     - chip reset, asynchronous, after which the dividers start 9 ck0 edges after the first ck0 edge that sees it high
   * - clk_ser
     - out
     - 1.5625 GHz to the logic
   * - pu3 … pu0, pd3 … pd0
     - in
     - pull-up and pull-down leg codes, shared by all slices and the replicas
   * - sel31 … sel0
     - in
     - two bits a slice: 00 main, 01 pre inverted, 10 post inverted
   * - cmp_trim5 … cmp_trim0
     - in
     - comparator reference trim, 2.5 mV a step at 0.7 V, offset binary
   * - cmp_clk, cal_sel1, cal_sel0, rep_en
     - in
     - comparator clock, its input (00 offset, 01 pull-up, 1x pull-down), replica enable
   * - cmp_out
     - out
     - comparator decision
   * - txp, txn
     - out
     - driver pads
   * - rext
     - inout
     - pad to the off-chip 200 Ω resistor to ground
   * - vdd_drv, vdd_pre, vdd_mux, vdd_clk, vdd_ser, vdd_cal, vss
     - supply
     - one 0.7 V supply, brought out on six pins so that each branch's energy can be read

.. list-table:: thrisk_digital
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - clk_ser, rst_n
     - in
     - the only clock (1.5625 GHz), and reset, asserted asynchronously and released through a two-flop synchroniser on the second clk_ser edge
   * - reg_addr[5:0], reg_wdata[31:0], reg_we, reg_re
     - in
     - register port, synchronous to clk_ser
   * - reg_rdata[31:0]
     - out
     - read data, valid the cycle after reg_re
   * - tx_word[31:0]
     - in
     - host word, sampled at the clk_ser edge where word_clk rises, with tx_word[0] sent first
   * - word_clk
     - out
     - clk_ser divided by two, low in the clk_ser cycle of the word phase
   * - ser_d[15:0]
     - out
     - to ser16to4, launched on clk_ser rising, with word[15:0] in the word phase after sampling and word[31:16] in the cycle after it
   * - pu_code[3:0], pd_code[3:0], cmp_trim[5:0]
     - out
     - leg codes (reset 7) and comparator trim (reset 32)
   * - slice_sel[31:0]
     - out
     - two bits a slice: 00 main, 01 pre, 10 post
   * - cmp_clk, cal_sel[1:0], rep_en
     - out
     - comparator clock (16 clk_ser cycles a period in the trim, 4 in the loop), input select, replica enable
   * - cmp_out
     - in
     - through a two-flop synchroniser, read late in its cmp_clk period
   * - scan_req, scan_thr[5:0]
     - out
     - one-cycle request for one threshold step of the bench receiver
   * - scan_done, scan_errors[15:0]
     - in
     - the step's error count, valid while scan_done is high
   * - link_ready, err[4:0]
     - out
     - ready, and the error flags of the operation section

Registers
---------

The registers of thrisk_digital sit on its register port. A write takes effect on the clk_ser edge at which reg_we is high. Unmapped addresses and unused bits read 0. An overridden code counts as settled and never as held at a rail, and an override should be set before bring-up starts.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Reset
   * - 0x00
     - CONTROL
     - read, write
     - 0x0000_0001
   * - 0x01
     - COMMAND
     - write, reads 0
     -
   * - 0x02
     - STATUS
     - read, write 1 to clear the error bits
     - 0x0000_0000
   * - 0x03
     - CODES
     - read
     - 0x0000_2077
   * - 0x04
     - OVERRIDE
     - read, write
     - 0x0000_2077
   * - 0x05
     - SEARCH
     - read
     - 0x0000_0000
   * - 0x06
     - LOOP
     - read
     - 0x0000_0000

.. list-table::
   :header-rows: 1

   * - Register
     - Bits
     - Field
     - Meaning
   * - CONTROL
     - 0
     - auto
     - bring-up starts from idle without a command (reset 1)
   * - CONTROL
     - 1
     - step
     - the sequencer stops after the trim, the calibration and the tap search until a step command
   * - CONTROL
     - 3:2
     - prbs
     - ser_d source: 0 tx_word, 1 PRBS7 (x^7 + x^6 + 1), 2 PRBS31 (x^31 + x^28 + 1), 3 tx_word
   * - CONTROL
     - 4
     - hold
     - no further update windows start, so the codes hold (a window in progress finishes)
   * - CONTROL
     - 5
     - pu override
     - pu_code follows OVERRIDE and the loop leaves it alone
   * - CONTROL
     - 6
     - pd override
     - pd_code follows OVERRIDE and the loop leaves it alone
   * - CONTROL
     - 7
     - trim override
     - cmp_trim follows OVERRIDE and the offset trim is skipped
   * - CONTROL
     - 8
     - taps override
     - the taps follow OVERRIDE and the tap search is skipped
   * - COMMAND
     - 0
     - start
     - clears the error flags and restarts bring-up from the offset trim, one clk_ser cycle after the write
   * - COMMAND
     - 1
     - step
     - lets a sequencer that waits in step mode go on to its next stage
   * - STATUS
     - 0
     - link_ready
     - the link_ready output
   * - STATUS
     - 1
     - waiting
     - a stage has finished and the sequencer waits for a step command
   * - STATUS
     - 6:4
     - state
     - 0 idle, 1 offset trim, 2 calibration, 3 tap search, 4 ready, 5 failed
   * - STATUS
     - 12:8
     - err
     - the err output, sticky, and a 1 written to a bit clears it
   * - STATUS
     - 16
     - pu settled
     - the pull-up code met the settling rule at the last update
   * - STATUS
     - 17
     - pd settled
     - the pull-down code met the settling rule at the last update
   * - STATUS
     - 18
     - loop running
     - the calibration loop runs (from calibration on)
   * - CODES
     - 3:0
     - pu_code
     -
   * - CODES
     - 7:4
     - pd_code
     -
   * - CODES
     - 13:8
     - cmp_trim
     -
   * - CODES
     - 17:16
     - pre
     - pre-cursor slices
   * - CODES
     - 22:20
     - post
     - post-cursor slices
   * - OVERRIDE
     - 3:0, 7:4, 13:8, 17:16, 22:20
     -
     - values for the overrides, laid out as in CODES
   * - SEARCH
     - 1:0
     - best pre
     - pre-cursor slices of the widest setting
   * - SEARCH
     - 6:4
     - best post
     - post-cursor slices of the widest setting
   * - SEARCH
     - 13:8
     - best span
     - its run of zero-error threshold steps, 0 when no setting counted
   * - LOOP
     - 15:0
     - updates
     - updates since the loop started, wrapping
   * - LOOP
     - 21:16
     - calibration updates
     - updates that the calibration took, or the count so far

Results
-------

Every figure in this section is taken from the signoff run in .ci/run on a clean clone of 7ed80b0, pinned to two cores (``taskset -c 0,1 bash .ci/run``, which runs ``signoff run signoff/thrisk.toml``), which ended in SIGNOFF PASS, unless another run is named beside it. The plots name the run that they were drawn from. Every row of the specification was met (56 of 56), and so was the goal on the hand-off window (1 of 1). Its four planted faults were caught (tests/faults/): the tap selector's y pull-down by a statistical eye of −571.4 mV at ss, the fins of the SST slice's base pull-up switch by a replica mismatch of 1.625% at ss, the sign of the pull-down step by 7 failed logic cases, and the word period in the SDC by flow_synth_period at 1,280 ps. A figure marked schematic comes from ngspice on the transistor schematic. A figure marked model comes from the model of its corner, which the bench that prints it characterised in its own run folder from that corner's transistors (replica and leg resistances against code, the trimmed reference, the comparator's threshold and memory, and the far-end pulse of each mux slot), with the logic in cocotb closed around it. The lane compares 127 PRBS7 bits after 8 bits of fill and counts as compared only the bits whose sampling instants its far-end waveform holds, so a waveform that ends early reads fewer bits. 127 bits prove no low error rate, and the 127-bit eye misses the worst pattern of the lane's pulses. A model error rate is an estimate under the noise and jitter that it assumes (1 mV and 0.6 ps rms, Gaussian).

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply
     - Die
     - Resistors
   * - tt
     - typical
     - 0.70 V
     - 25 °C
     - nominal
   * - ss
     - slow
     - 0.665 V
     - 100 °C
     - +15%
   * - ff
     - fast
     - 0.735 V
     - 0 °C
     - −15%

A row whose limit names one corner is judged there only, and the figures at the other corners are those that the same benches printed. The zout rows give the figure at 0 °C first and at 100 °C second. Rows marked stretch are recorded and gate nothing. The goal is judged on the figures of two stretch rows.

.. list-table:: Rows of the specification
   :header-rows: 1
   :widths: 30 14 11 11 11 10 13

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Source
     - Bench
   * - PRBS bit errors through pads and channel at typical
     - 0 at tt
     - 0
     -
     -
     - schematic
     - lane
   * - PRBS bit errors through pads and channel
     - 0
     - 0
     - 0
     - 0
     - schematic
     - lane
   * - Bits compared
     - at least 127
     - 127
     - 127
     - 127
     - schematic
     - lane
   * - Order of the PRBS carried
     - at least 7
     - 7
     - 7
     - 7
     - schematic
     - lane
   * - Far-end 127-bit eye height, trained taps, no added noise
     - at least 30 mV at ss
     - 116.9 mV
     - 104.7 mV
     - 116.0 mV
     - schematic
     - lane
   * - Far-end 127-bit eye width, trained taps, no added noise
     - at least 0.5 UI at ss
     - 0.825 UI
     - 0.8 UI
     - 0.8 UI
     - schematic
     - lane
   * - Far-end 127-bit eye height, model against transistors
     - at most 20%
     - 5.19%
     - 1.50%
     - 0.0004%
     - schematic and model
     - lane
   * - Energy with trained taps, clock buffers and comparator
     - at most 0.5 pJ/bit at tt
     - 0.331 pJ/bit
     - 0.297 pJ/bit
     - 0.371 pJ/bit
     - schematic
     - lane
   * - Energy, stretch
     - at most 0.35 pJ/bit at tt
     - 0.331 pJ/bit
     -
     -
     - schematic
     - lane
   * - Far-end 127-bit eye height, mux and pre-driver wire loads doubled, stretch
     - at least 30 mV at ss
     -
     - 100.2 mV
     -
     - schematic
     - lane
   * - Far-end 127-bit eye width, mux and pre-driver wire loads doubled, stretch
     - at least 0.5 UI at ss
     -
     - 0.775 UI
     -
     - schematic
     - lane
   * - Differential swing, FFE off, bench load
     - at least 0.36 V at ss
     - 0.690 V (ffe)
     - 0.653 V
     - 0.726 V (ffe)
     - schematic
     - swing
   * - Post-cursor settings measured, 0 to 4 sixteenths
     - at least 5
     - 5
     - 5
     - 5
     - schematic
     - ffe
   * - Pre-cursor settings measured, 0 to 2 sixteenths
     - at least 3
     - 3
     - 3
     - 3
     - schematic
     - ffe
   * - Worst FFE step against one sixteenth of swing
     - at most 20%
     - 0.16%
     - 0.40%
     - 0.11%
     - schematic
     - ffe
   * - Lowest leg after calibration, trimmed comparator, mismatch
     - at least 42.5 Ω
     - 46.94, 47.62 Ω
     - 48.30, 47.80 Ω
     - 47.21, 47.89 Ω
     - schematic
     - zout
   * - Highest leg after calibration, trimmed comparator, mismatch
     - at most 57.5 Ω
     - 52.40, 52.79 Ω
     - 52.90, 52.23 Ω
     - 53.41, 52.23 Ω
     - schematic
     - zout
   * - Mismatch samples in the impedance bench
     - at least 16
     - 16, 16
     - 16, 16
     - 16, 16
     - schematic
     - zout
   * - Threshold offset one-sigma in the impedance bench, pooled over every device of the 16 dies
     - at least 10 mV
     - 10.081, 10.081 mV
     - 10.081, 10.081 mV
     - 10.081, 10.081 mV
     - schematic
     - zout
   * - Offset trim residue with the comparator's input pair 3 sigma from zero both ways, trimmed at the other temperature end
     - at most 2.625 mV
     - 1.896, 1.984 mV
     - 1.272, 1.272 mV
     - 2.433, 2.433 mV
     - schematic
     - zout
   * - Unquantised codes from either rail, with trim residue and dither pair, both temperature ends
     - at least 1.5 steps
     - 6.09 steps
     - 1.99 steps
     - 1.97 steps
     - schematic
     - replica
   * - Replica leg at VS/2 against the driver's leg in the bench load
     - at most 1.4%
     - 0.22%
     - 0.34%
     - 0.15%
     - schematic
     - replica
   * - ck0 edges from the first edge that sees rst_n high to the first clk_ser edge
     - exactly 9
     - 9
     - 9
     - 9
     - schematic
     - startup
   * - Start count after a second release and with ck0 held high and low for 1 µs, against the first
     - 0 difference
     - 0
     - 0
     - 0
     - schematic
     - startup
   * - Wrong bits of four ser_d words launched at the flow's arrival after the clk_ser port edge (latest at tt and ss, earliest at ff)
     - 0
     - 0 of 64
     - 0 of 64
     - 0 of 64
     - schematic
     - handoff
   * - Last ser_d arrival after the clk_ser port edge that the 16:8 latches still take whole, stretch
     - none, judged at ss by the goal
     -
     - 284.2 ps
     -
     - schematic
     - handoff
   * - Latest ser_d arrival of the routed logic after the clk_ser port edge, slow corner, 5% derate, stretch
     - none, judged by the goal
     - 279.049 ps
     -
     -
     - routed layout, extracted
     - flow
   * - Goal handoff_window_margin_ps: the last arrival captured at ss less the routed logic's latest arrival
     - at least 3.7 ps
     -
     - 5.151 ps
     -
     - schematic and routed layout
     - handoff and flow
   * - Smallest isolated-bit swing over the data-path nodes from the mux to the switch gates, every leg enabled
     - at least 0.9 of the rail
     - 0.952
     - 0.920
     - 0.967
     - schematic
     - datapath
   * - Spread of the tap selector's y and yb crossings, after runs and after single bits
     - at most 5 ps
     - 0.62 ps
     - 2.21 ps
     - 0.38 ps
     - schematic
     - datapath
   * - Overlap of the slot pulses of neighbouring mux slots at half supply
     - at most 2 ps
     - 0
     - 0
     - 0
     - schematic
     - datapath
   * - Overlap of the slot pulses of neighbouring mux slots where the gates start to conduct
     - at most 2 ps
     - 1.75 ps
     - 1.20 ps
     - 1.83 ps
     - schematic
     - datapath
   * - Smallest lead of a leg's switch turning off over its opposite turning on, at half supply, with the lead where the gates start to conduct in parentheses (open)
     - at least 0 ps
     - 1.56 ps (−2.41 ps)
     - 2.65 ps (−2.94 ps)
     - 0.94 ps (−2.38 ps)
     - schematic
     - datapath
   * - Smallest isolated-bit swing of the data path, wire loads doubled
     - at least 0.9 of the rail at ss
     -
     - 0.908
     -
     - schematic
     - datapath
   * - Tap selector crossing spread, wire loads doubled
     - at most 5 ps at ss
     -
     - 3.28 ps
     -
     - schematic
     - datapath
   * - Slot pulse overlap at half supply, wire loads doubled
     - at most 2 ps at ss
     -
     - 0
     -
     - schematic
     - datapath
   * - Slot pulse overlap where the gates start to conduct, wire loads doubled
     - at most 2 ps at ss
     -
     - 1.21 ps
     -
     - schematic
     - datapath
   * - Smallest lead of a leg at half supply, wire loads doubled, with the lead where the gates start to conduct in parentheses (open)
     - at least 0 ps at ss
     -
     - 2.94 ps (−2.85 ps)
     -
     - schematic
     - datapath
   * - Eye height at an estimated 1e-12 error rate
     - at least 15 mV at ss
     - 82.1 mV
     - 76.6 mV
     - 85.8 mV
     - model
     - model
   * - Eye width at an estimated 1e-12 error rate
     - at least 0.25 UI at ss
     - 0.563 UI
     - 0.569 UI
     - 0.563 UI
     - model
     - model
   * - Eye height at an estimated 1e-12 error rate, stretch
     - at least 25 mV at ss
     -
     - 76.6 mV
     -
     - model
     - model
   * - Random noise assumed by the statistical eye, rms
     - at least 1 mV at ss
     -
     - 1 mV
     -
     - model
     - model
   * - Random jitter assumed by the statistical eye, rms
     - at least 0.6 ps at ss
     -
     - 0.6 ps
     -
     - model
     - model
   * - Error rate at which the statistical eye is read, log10
     - at most −12 at ss
     -
     - −12
     -
     - model
     - model
   * - Impedance error through a 0 to 100 °C ramp
     - at most 15%
     - 5.50%
     - 4.29%
     - 8.30%
     - model
     - model
   * - Largest code step in one update during the ramp
     - at most 1
     - 1
     - 1
     - 1
     - model
     - model
   * - Duration of the temperature ramp
     - at most 200 µs
     - 199.956 µs
     - 199.956 µs
     - 199.956 µs
     - model
     - model
   * - Temperature span of the ramp
     - at least 100 °C
     - 100 °C
     - 100 °C
     - 100 °C
     - model
     - model
   * - Time to return within 15% after a supply step
     - at most 2 µs
     - 0 µs
     - 0 µs
     - 0 µs
     - model
     - model
   * - Size of the supply step
     - at least 5%
     - 5%
     - 5%
     - 5%
     - model
     - model
   * - Reset to link_ready, with trim, calibration and tap search
     - at most 100 µs
     - 42.3 µs
     - 44.6 µs
     - 44.6 µs
     - model
     - model
   * - Failed cocotb cases of the logic closed around the corner's model (training, bring-up, ramp, supply step)
     - 0
     - 0
     - 0
     - 0
     - model
     - model
   * - Differential insertion loss at 12.5 GHz, scikit-rf network
     - 14 to 14.5 dB
     - 14.25 dB
     -
     -
     - passive network
     - channel
   * - Differential insertion loss at 12.5 GHz, ngspice ladder
     - 14 to 14.5 dB
     - 14.25 dB
     -
     -
     - passive network
     - channel
   * - Ladder pulse response against an FFT of the network's S21
     - at most 5%
     - 1.35%
     -
     -
     - passive network
     - channel
   * - Failed cases of the logic's self-checking bench and reset test
     - 0
     - 0
     -
     -
     - RTL on the typical model
     - logic
   * - Cases run by the logic's bench
     - at least 8
     - 18
     -
     -
     - RTL on the typical model
     - logic
   * - Worst setup slack of the routed logic, slow and fast, 5% derate
     - at least 0 ps
     - 4.23 ps at the slow corner (141.99 ps at fast)
     -
     -
     - routed layout, extracted
     - flow
   * - Worst hold slack of the routed logic, slow and fast, 5% derate
     - at least 0 ps
     - 7.09 ps at the fast corner (20.87 ps at slow)
     -
     -
     - routed layout, extracted
     - flow
   * - Routing violations of the logic
     - 0
     - 0
     -
     -
     - routed layout, extracted
     - flow
   * - Timing derate applied by the flow
     - at least 5%
     - 5%
     -
     -
     - routed layout, extracted
     - flow
   * - Clock period of the 32:16 stage
     - at most 640 ps
     - 640 ps
     -
     -
     - routed layout, extracted
     - flow
   * - Clock period of the constraints as OpenSTA reads them on the synthesised logic, slow corner
     - at most 640 ps
     - 640 ps
     -
     -
     - synthesised netlist
     - flow_synth

The swing at tt and ff is the FFE bench's swing with every tap off, in the same bench load. The swing and FFE benches take their trim and leg codes from their own search on the zcal transistors at the bench's corner (benches/calibrate.py): trim 32 with pull-up and pull-down 7 and 6 at tt, 12 and 11 at ss, and 2 and 2 at ff. The FFE setting counts stop at the first step over the 20% limit, counted from FFE off along each chain.

The plant of each model records the time, supply and temperature of every comparator decision that the logic asks of it. The ramp's duration and span run from the first to the last decision inside the ramp, and the size of the supply step compares the supply at the last decision before each step with the first decision after it, as a share of the higher of the two. The loop decides only inside its update windows, so the ramp holds 0 and 100 °C for one update period at each end inside its 200 µs. A loop that stops deciding halfway through the ramp reads about half the span and fails ramp_span (design note "Ramp and supply step read from the plant's decisions"). A recovery of 0 µs means that no leg left ±15% after the supply step. The model bench prints these figures to six digits and counts its failed cocotb cases, which the model_failures row holds at 0.

The channel is a passive network with no corner. The logic's bench runs the RTL in Icarus on the typical model of the repository (tests/cases/model_tt.json), because RTL simulation takes no process corner. That model and the plant case beside it (tests/cases/plant_tt.json) are generated by ``make cases`` (benches/cases.py) from a tt characterisation of the present cells and blocks, and each holds its command and the sha256 of every file that its decks were built from. tests/test_cases.py fails when one of those files has changed (design note "Generated tt model and plant cases").

The rows leg_order and routing_leg_order hold the legs' smallest lead at half supply. The lead where the gates start to conduct (0.3 of the supply on an n gate, 0.7 on a p gate) is printed beside it and stays open as leg_order_on (see the open items section). The goal holds the hand-off bench's last captured arrival at ss less the flow's latest arrival (see the data path and hand-off section).

The lane bench (``python3 -m benches.lane --corner C``) runs thrisk_tx from rst_n through the pads, the channel and the bench receiver in one deck, with the trim, codes and taps that the logic finds in cocotb on the model that the same run characterised. ser_d and the code lines are launched from the deck's own clk_ser. A controlled source senses clk_ser without loading it and drives a lossless 1 kΩ line, matched at both ends, whose delay is the flow's arrival (279.1 ps at tt and ss, 107.0 ps at ff) less a pin delay of 1.1 ps. Each ser_d source follows the delayed clock within a quarter word of its word's nominal launch and drives the pin through the port's 500 Ω and wire. The line is interpolated between time points, so the bench prints the largest difference between a delayed clk_ser edge and its clk_ser edge plus the line delay (launch_line_error_ps) and the mean delay from the delayed edge to the mid-supply crossing of ser_d (ser_pin_delay_ps). Every ser_d edge must lie within 2 ps of the flow's arrival after its own clk_ser edge (design note "Lane: launches from clk_ser in the lane deck").

The bench's own tap choice (bench_pre_taps and bench_post_taps), the main cursor, the eye predicted from the cursors and the drive delay are read on the far-end pulse of mux slot 0, which carries the first compared bit, in the pulses of the model that the run characterised. Those pulses are taken before the logic runs, at the codes to which the plant's own walk settles (pulse_pu_code and pulse_pd_code), and the logic may hold a code one or two steps away from them at link_ready.

The lane and model benches also print the figures below, which belong to no row.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Source
   * - Trim, pull-up and pull-down code at link_ready
     - 32, 7, 7
     - 32, 14, 12
     - 32, 2, 2
     - model (logic in cocotb)
   * - Taps found by the logic (pre, post slices)
     - 1, 4
     - 1, 4
     - 1, 4
     - model (logic in cocotb)
   * - Codes of the model's pulses, pull-up and pull-down
     - 7, 6
     - 12, 11
     - 2, 2
     - model (plant walk)
   * - Taps chosen by the bench on the slot-0 pulse (pre, post)
     - 2, 4
     - 1, 4
     - 2, 4
     - model, on the pulses of the corner's transistors
   * - Main cursor of the slot-0 pulse, and the eye predicted from its cursors at the bench's taps
     - 264.9 mV, 100.3 mV
     - 240.9 mV, 94.99 mV
     - 279.7 mV, 106.1 mV
     - model, on the pulses of the corner's transistors
   * - Drive delay, from the middle of the bit at the driver input to the far-end main cursor
     - 1,403 ps
     - 1,412 ps
     - 1,396 ps
     - model, on the pulses of the corner's transistors
   * - ser_d launch after its clk_ser edge, mean and spread
     - 279.4 ps, 0.223 ps
     - 279.2 ps, 0.118 ps
     - 107.3 ps, 0.576 ps
     - schematic
   * - Launch line error, and ser_d pin delay behind the delayed clk_ser
     - 0.296 ps, 1.25 ps
     - 0.155 ps, 1.17 ps
     - 0.396 ps, 1.27 ps
     - schematic
   * - Model's 127-bit eye on the lane's own bits
     - 110.8 mV
     - 103.2 mV
     - 116.0 mV
     - model
   * - Worst-case linear eye of the same pulses, height and width
     - 84.53 mV, 0.6687 UI
     - 80.02 mV, 0.675 UI
     - 87.63 mV, 0.6625 UI
     - model, on the pulses of the corner's transistors
   * - Latency from the clk_ser edge to the far-end sample of the first compared bit, measured and predicted from the stages
     - 59.15, 59.22 UI
     - 59.29, 59.37 UI
     - 59.06, 59.13 UI
     - schematic

The worst-case linear eye is read on the far-end pulses of the four mux slots that the lane characterised from the corner's transistors, at the logic's taps and without noise. At each sampling phase a slot opens by twice its main cursor less the magnitudes of every other cursor, and the eye is the worst slot at the best common phase (model/stateye.py). It lies 24.7 mV below the 127-bit eye at ss, because 127 bits of PRBS7 miss the worst pattern, and the statistical eye of the model bench adds its assumed noise and jitter to the pulses of its own characterisation.

The prediction counts whole bits from the stages (four ck0 periods from the ck0 edge behind the launching clk_ser edge to the c0 edge that opens the slot of bit 0, and the 8 bits of fill) and adds the measured clock path, mux4 delay, and driver and channel delay. The lane bench fails if the measured latency is more than 0.5 UI from the prediction.

Data path and hand-off
~~~~~~~~~~~~~~~~~~~~~~

Every node from mux4's shared nodes x and xb to the switch gates of the pre-drivers must settle within half a UI after an isolated bit, and the tap selector's outputs must cross on a common grid. Each mux4 drives its stream in both polarities through two equal output chains, and the tap selector takes main or the complement of a tap onto ysel and the other polarity onto ybsel, with 2-fin polarity gates on main and 1-fin gates on the tap streams and no stream inverter, so y and yb each follow one polarity gate and two inverters (design note "Tap selector crossing spread and the complementary streams"). Each slot pulse comes from a nand or nor and an inverter, sized where the gates start to conduct, on four clock buffers of their own in ffemux (design note "mux4 slot pulses overlapped where the gates conduct"). In the pre-drivers the pull-up gates of legs 1 and 0 turn on through a 2-fin d device, and the turn-on devices are lvt where the swing allows, so that on each edge of d the gate of the switch that turns off moves first (design note "Order of the legs at the conduction level").

The datapath bench (``python3 -m benches.datapath --corner C``) drives ffemux and the driver with the top level's stream wires, clocks through their source impedance and lanes as clipped 20 ps ramps through 500 Ω, at a 1 ps step limit, with every leg enabled (codes 15 and 15) and pre 1 and post 4. It finds the delay of each node behind the sent bits by matching its waveform against them, and the search fails when its best match lies within a UI of the waveform's end, because a waveform that ends early hides the true delay. It reads the swing of each isolated bit half a UI after the node crosses mid-rail, the spread of the y and yb crossings of the first pre slice, a main slice and the last post slice against the sent edges, the slot pulses of the main mux, and the lead by which each leg's switch gate turns off ahead of its opposite's turning on. The slot pulses and the lead are read at half supply and where the gates start to conduct, 0.3 of the supply on an n gate and 0.7 on a p gate (design note "Data path from the mux to the switch gates").

The hand-off bench (``python3 -m benches.handoff --corner C``) loads clk_ser with the routed tree's 4.48 fF and searches, from the rising edge at the clk_ser port, the latest and the earliest ser_d arrival at which the 16:8 stage still captures a whole word. Both edges are read from the same search words, in one coarse run from 240 to 340 ps and one fine run with a spacing of 2.5 ps, which also launches four words at the flow's arrival for the corner and counts the wrong bits. Its clock phases are limited sines, as in the lane (design note "Hand-off bench run time"). The 16:8 stage captures on clock buffers matched to the one that drives clk_ser (design note "Serialiser: 16:8 capture ahead of clk_ser").

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ss, wireload 2
   * - Smallest isolated-bit swing, of the rail
     - 0.952
     - 0.920
     - 0.967
     - 0.908
   * - Node with it
     - ysel, post slice
     - x, pre mux
     - gp3, post slice
     - ysel, post slice
   * - Tap selector crossing spread
     - 0.62 ps
     - 2.21 ps
     - 0.38 ps
     - 3.28 ps
   * - Slot pulse width at half supply
     - 37.44 to 38.85 ps
     - 36.07 to 37.24 ps
     - 37.77 to 39.62 ps
     - 35.25 to 36.62 ps
   * - Neighbour overlap of the slot pulses at half supply, gap between them
     - 0, 2.56 ps
     - 0, 3.96 ps
     - 0, 2.24 ps
     - 0, 4.76 ps
   * - Slot pulse width where the gates start to conduct
     - 40.27 to 41.76 ps
     - 40.23 to 41.22 ps
     - 39.95 to 41.85 ps
     - 39.88 to 41.23 ps
   * - Neighbour overlap where the gates start to conduct, gap between them
     - 1.75 ps, 0
     - 1.20 ps, 0
     - 1.83 ps, 0.05 ps
     - 1.21 ps, 0.10 ps
   * - Smallest lead of the legs at half supply (base leg)
     - 1.56 ps
     - 2.65 ps
     - 0.94 ps
     - 2.94 ps
   * - Smallest lead of the legs where the gates start to conduct (base leg)
     - −2.41 ps
     - −2.94 ps
     - −2.38 ps
     - −2.85 ps
   * - Mux and pre-driver energy over the bench's pattern
     - 88.96 fJ/bit
     - 74.93 fJ/bit
     - 111.21 fJ/bit
     - 81.08 fJ/bit
   * - Latest and earliest ser_d arrival captured after the clk_ser port edge
     - 294.3, −341.0 ps
     - 284.2, −345.7 ps
     - 298.6, −337.3 ps
     -
   * - First arrival lost on the late and early side
     - 297.1, −342.5 ps
     - 286.7, −347.4 ps
     - 300.4, −338.2 ps
     -
   * - Wrong bits of four words at the flow's arrival
     - 0 of 64 at 279.1 ps
     - 0 of 64 at 279.1 ps
     - 0 of 64 at 107.0 ps
     -

The figures are from the transistor schematic, in the signoff run in .ci/run on a clean clone of 7ed80b0, pinned to two cores, which runs the hand-off bench at tt, ss and ff only. The smallest swing is on the select node ysel of the last post slice at tt and with doubled wire loads, on x of the pre mux at ss and on the gate gp3 of the last post slice at ff. At half supply neighbouring slot pulses no longer overlap and leave a gap of 2.24 to 4.76 ps, while where the gates start to conduct they overlap by 1.20 to 1.83 ps. The legs' lead is smallest on the base leg at every corner.

The SDC's late edge of ser_d is 284.2 ps at ss, the last arrival that the hand-off bench captured whole on b74a96e, and its early edge is −335.1 ps at ff, from an earlier hand-off run with a wider search (design note "Hand-off: window margin"). This run's search brackets the late edge at ss between 284.2 ps (captured) and 286.7 ps (lost), and at ff it captured a word at −337.3 ps, 2.2 ps earlier than the SDC's minimum. The early edge moves by up to about 3 ps between searches whose launches differ (design note "Hand-off bench run time").

The goal handoff_window_margin_ps holds the bench's last captured arrival at ss less the flow's latest ser_d arrival at the slow corner to at least 3.7 ps. The floor is the search's 2.5 ps bracket and the 1.2 ps spread of the last captured arrival over four runs of one circuit with other launches or step limits (284.0 to 285.2 ps). In this run the goal read 284.2 − 279.049 = 5.151 ps. The goal takes the bench's figure of the run and not the SDC's literal, so a window that narrows fails it even while the SDC still holds an older edge, and tests/test_handoff.py checks that a window 3 ps narrower fails it.

Logic implementation
~~~~~~~~~~~~~~~~~~~~

thrisk_digital goes through the kit's stock OpenROAD-flow-scripts flow on asap7 to a routed design (flow/config.mk, flow/constraint.sdc), and `python3 flow/flow.py` times the routed design with its extracted parasitics at the slow and fast Liberty corners, one corner at a time, with a 5% derate. The flow runs on one thread (NUM_CORES=1 for the flow scripts and ``-threads 1`` for every OpenROAD run). After the derate is set, OpenSTA writes the constraints back (write_sdc), and flow.py takes derate_pct from their bare early and late derate lines. It fails on a missing side, on any other derate line and on early and late factors that lie at different distances from 1 (design note "Flow: derate report"). clk_ser runs at 640 ps. The ser_d outputs are constrained by the capture window of the first ser16to4 stage, measured on the transistors from the rising edge at the clk_ser port with the routed tree's load: a word is captured whole when ser_d arrives no later than 284.2 ps after that edge at ss, which sets the maximum output delay, and the earliest arrival captured at ff, 335.1 ps before that edge, sets the minimum. The other ports count from the mean clock arrival at the registers with 30% of the period outside the block (design notes flow_ser-budget and flow_port-budgets).

The latest ser_d arrival is 279.049 ps (ser_d[7], slow corner), 5.15 ps inside the window's late edge of 284.2 ps, and the earliest is 107.013 ps (ser_d[8], fast corner). The benches launch ser_d at those arrivals (279.1 ps after clk_ser at tt and ss, 107.0 ps at ff), and the latest arrival enters the goal on the hand-off window (row flow_ser_d_latest). The worst setup slack is 4.23 ps at the slow corner, on a path from the sequencer's state register to its loop_run register (141.99 ps at the fast corner), and the worst hold slack is 7.09 ps at the fast corner (20.87 ps at the slow corner). clk_ser carries 2.304 fF of wire and 2.176 fF of the root buffer's pin at the slow corner. The routed block takes 315 µm² at 40% utilisation. The logic's power at typical (0.70 V, typical Liberty) is 1,290 µW: 738 µW sequential, 208 µW combinational and 345 µW in the clock, from a gate-level simulation of the routed netlist with 512 clk_ser cycles of PRBS7 after link_ready (flow/power_tb.sv, zero delay, all 7,968 pins annotated). The figures are from the flow bench in the signoff run in .ci/run on a clean clone of 7ed80b0, pinned to two cores (routed layout with extracted parasitics).

The synthesis stage also runs as a bench of its own, flow_synth (``python3 flow/flow.py --stage synth``). It synthesises the logic, reads the SDC and the derate into OpenSTA on the synthesised netlist at the slow corner, and prints the clk_ser period (ser_period_ps) and derate_pct from that session's report. The project's row flow_synth_period holds the period to 640 ps, and the word-period fault is aimed at that row, so its rerun never places or routes (design note "Flow run time"). The row is judged at tt alone, as the bench times its own slow Liberty corner. In the run of 7ed80b0 the row named no corner yet, so signoff ran flow_synth at tt, ss and ff, and each run read 640 ps and 5%.

Plots
-----

The plots are drawn by ``make plots``. The eyes, the bathtub, the training trace and the impedance margins are redrawn by ``python3 -m benches.replot`` from the folders of a finished signoff run, by default build/signoff/thrisk as ``make test`` leaves it, without simulating. The channel loss plot is drawn by the channel bench, which simulates its ladder again in build/channel. The lane eyes and the bathtub are recomputed from the run's waveforms and model file, and the command stops with an error if an eye no longer matches the figure that the run printed. The training trace is read from the trace files that the bringup and ramp cases of the model bench at ss leave in the run, and its ``--trace`` option names another folder of them.

The plots below were drawn from the signoff run in .ci/run on a clean clone of 7ed80b0 pinned to two cores.

.. figure:: eye_tt.png

   Far-end differential 127-bit eye of the lane at tt, transistor schematic, 127 PRBS7 bits with the taps that the logic found (pre 1, post 4), from spec/lane/tt/lane.txt of the signoff run in .ci/run on a clean clone of 7ed80b0. An eye of 127 bits proves no low error rate, and the worst-case linear eye of the same pulses is 84.53 mV at this corner.

.. figure:: eye_ss.png

   The same at ss (0.665 V, 100 °C), the corner that the eye rows judge, where the worst-case linear eye of the same pulses is 80.02 mV.

.. figure:: eye_ff.png

   The same at ff (0.735 V, 0 °C), where the worst-case linear eye of the same pulses is 87.63 mV.

.. figure:: bathtub_ss.png

   Statistical eye at ss, model, at the logic's taps (pre 1, post 4). The curve is the estimated error rate of the worst mux slot at the best threshold against the sampling phase, with 1 mV rms noise and 0.6 ps rms jitter. Drawn from spec/model/ss/model/model.json of the signoff run in .ci/run on a clean clone of 7ed80b0, which holds the far-end pulses of the ss transistors.

.. figure:: trace_ss.png

   Codes, trim and taps of thrisk_digital in cocotb, model. The left column is the bringup case at the corner's own 100 °C and 0.665 V. The offset trim settles at 32 after six steps within 1 µs. The pull-up then climbs one step an update from 7 to 14 within 3 µs, and the pull-down follows it to 12 after a first step down to 6. From there the pull-up dithers between 13 and 14 and the pull-down between 12 and 13, while the tap search tries its 15 settings and ends at pre 1 and post 4, and link_ready rises at 44.6 µs. The right column is the ramp case, which brings the link up at 0 °C (link_ready at 44.2 µs with pull-up 13 and pull-down 11) and then heats the die to 100 °C in 200 µs, holding each end for one update period. Through the ramp the codes stay within 12 to 14 and 11 to 13, and the worst leg error is 4.29%. The plot is drawn from the trace files of the bringup and ramp cases that the model bench at ss left in the signoff run in .ci/run on a clean clone of 7ed80b0, on that run's ss model file.

.. figure:: zout_margin.png

   Lowest and highest leg over 16 dies, every device drawn plainly at 10.1 mV, at each corner and temperature end against the limits of 42.5 and 57.5 Ω, transistor schematic, zout bench of the signoff run in .ci/run on a clean clone of 7ed80b0. The least margin is 4.09 Ω, on the highest leg at ff 0 °C.

Energy
------

The lane bench reads the energy of each supply pin over the 127 compared bits of the lane transient at tt, with the trained taps. The calibration runs one update window of 8,192 bits at a time, so its window is simulated on its own on the zcal transistors with the logic's schedule and the calibrated trim, and its energy is shared over those bits. The window's energy is a function of the window deck's own measures, with known-answer tests (benches/calibrate.py). The 64 words with the replicas on and the word after them are integrated in the transient, and the other 191 words of the window take the power of the operating point with the replicas off and the clock low. A measure that is missing or not above zero fails the bench, and so does a last simulated word whose power, taken over those 191 words, lies more than 2% of the window's energy from the operating point's. The figures are from the transistor schematic, in the lane bench at tt of the signoff run in .ci/run on a clean clone of 7ed80b0, pinned to two cores, and the logic's power from the flow bench of the same run.

.. list-table::
   :header-rows: 1

   * - Branch
     - Supply pin
     - Energy
   * - Driver
     - vdd_drv
     - 0.169 pJ/bit
   * - Pre-drivers and tap selectors
     - vdd_pre
     - 0.096 pJ/bit
   * - Retiming and muxes
     - vdd_mux
     - 0.030 pJ/bit
   * - Clock buffers
     - vdd_clk
     - 0.007 pJ/bit
   * - Serialiser with dividers and reset
     - vdd_ser
     - 0.003 pJ/bit
   * - zcal between windows
     - vdd_cal
     - below 0.0001 pJ/bit
   * - zcal update window, 209.8 pJ over 8,192 bits
     - vdd_cal
     - 0.026 pJ/bit
   * - thrisk_tx
     -
     - 0.331 pJ/bit
   * - thrisk_digital, 1,290 µW at typical with PRBS7
     -
     - 0.052 pJ/bit
   * - Thrisk
     -
     - 0.382 pJ/bit

The window's 209.8 pJ splits into 201.1 pJ in the 64 words with the replicas on, 0.1 pJ in the word after them, and 8.5 pJ for the idle rest of the window, taken at its operating point. At ss the transmitter takes 0.297 pJ/bit, with a window of 191.7 pJ, and at ff 0.371 pJ/bit, with a window of 231.7 pJ, in the same run. Against the signoff run in .ci/run on a clean clone of 76f29c9, the retiming and muxes rose from 0.014 to 0.030 pJ/bit and the pre-drivers and tap selectors fell from 0.112 to 0.096 pJ/bit at tt, because mux4 now drives each stream in both polarities and, through the polarity gates, the select nodes of the slices, while the tap selectors have no stream inverters (design note "Tap selector crossing spread and the complementary streams"). The clock buffers rose from 0.006 to 0.007 pJ/bit with the four buffers of the slot pulses (design note "mux4 slot pulses overlapped where the gates conduct"), and thrisk_tx stays at 0.331 pJ/bit.

Output impedance
----------------

The legs are calibrated by the logic's loop, which steps the pull-up code against rext and the pull-down code against the pull-up replica, one step an update, and then dithers between two adjacent codes. The impedance of each leg is taken at the worse code of its dither pair.

The zout bench (``python3 -m benches.zout``, run by signoff at tt, ss and ff and each temperature end) takes 16 fixed mismatch seeds. For each seed the threshold offset of every transistor of the zcal block, the comparator's load and the driver (3,019 devices) is drawn in Python with numpy's generator at the seed, normal with a stated sigma of 10.1 mV, and is set in every deck of that seed, so the comparator that was trimmed is the one that decides the codes. Nothing is centred or scaled after the draw. A plain draw of the sixteen dies pools to 0.998 of the stated sigma, and 10.1 mV keeps the pooled sample above the 10 mV floor of zout_sigma (design note "Mismatch impedance bench: the plain draw and the input pair at three sigma"). The bench prints the sigma of the offsets read back from the decks, pooled over the seeds, for every device (vth_sigma_mv), for the comparator's input pair (pair_sigma_mv, 32 values) and for the twelve replica slices (replica_sigma_mv), with the stated sigma as drawn_sigma_mv.

For each seed a deck of the zcal block's trim path alone (comparator, trim ladder, reference and select gates) trims the comparator at the other temperature end, as the die may have heated or cooled since bring-up. The trim is the 6-bit successive approximation of the logic with both comparator inputs on VS/2, one settled decision a step from a DC start, which stands for the majority of 15 because the simulation is noise-free. At the bench temperature, one-step walks find the pull-up dither pair against rext and the pull-down pair at each of the two pull-up codes, from starts that DC operating points of the block without mismatch predict (design note "Mismatch impedance bench: seeds, operating points and decision steps"). Each decision of a walk is an ngspice run of its own on the zcal block, started from node sets of the block without mismatch at the same codes and select, with the ladder and the reference taken at the seed's trim (design note "Mismatch impedance bench: one process and one decision a run"). The 16-slice driver is then solved in the bench load (100 Ω differential, 150 fF pads) on the same die at every code of the pairs, with data high and low, and a 100 µA step into txp separates each leg's small-signal impedance from the load. The bench runs its decks one after another in a single process.

Two more trims check the trim range against the comparator's input pair. Each runs on the trim path alone at the other temperature end, with every device at zero offset except the input pair, which is set 30.3 mV from zero on each device in opposite senses (three times the stated sigma), once each way. With the trim held, the comparator is switched to rext, and a bisection on the level behind rext finds its threshold to 0.088 mV. The residue is VS/2 at ref less that threshold. The bench prints the larger residue of the two senses (pair3s_residue_mv) and the ladder step read from the same deck (trim_step_mv). A trim that stays in range leaves at most one step, so the project's row zout_pair_trim holds the residue to the step at the highest supply, 2.625 mV, at each corner and temperature end.

The figures below are from the transistor schematic, printed by the zout bench in the signoff run in .ci/run on a clean clone of 7ed80b0, pinned to two cores. The limit is 50 Ω ±15% (42.5 to 57.5 Ω) for every leg. Codes are the range of the dither pairs over the 16 seeds.

.. list-table::
   :header-rows: 1

   * - Corner, temperature
     - Lowest leg
     - Highest leg
     - Pull-up codes
     - Pull-down codes
     - Trims
     - Result
   * - tt, 0 °C
     - 46.936 Ω
     - 52.400 Ω
     - 6 to 8
     - 6 to 9
     - 22 to 37
     - met
   * - tt, 100 °C
     - 47.623 Ω
     - 52.794 Ω
     - 7 to 8
     - 6 to 9
     - 22 to 37
     - met
   * - ss, 0 °C
     - 48.304 Ω
     - 52.897 Ω
     - 11 to 13
     - 10 to 13
     - 21 to 37
     - met
   * - ss, 100 °C
     - 47.803 Ω
     - 52.229 Ω
     - 12 to 14
     - 11 to 14
     - 21 to 37
     - met
   * - ff, 0 °C
     - 47.211 Ω
     - 53.409 Ω
     - 2 to 3
     - 1 to 4
     - 22 to 36
     - met
   * - ff, 100 °C
     - 47.886 Ω
     - 52.232 Ω
     - 2 to 4
     - 2 to 4
     - 22 to 37
     - met

The pull-down sets the lowest leg at every corner and the highest at four of the six, because it follows the pull-up replica's dither pair as well as its own. At ss 100 °C seeds reach the pull-up and pull-down pair 13 and 14, and at ff 0 °C seeds reach the pull-down pair 1 and 2, one step from a rail, while the unquantised codes without mismatch keep at least 1.9 steps to each rail (benches/replica.py, row code_margin). The least margin is 4.09 Ω, on the highest leg at ff 0 °C.

The same sixteen dies are drawn at every corner and temperature end, so the pooled sigmas repeat in the table below. The input pair drew well under the stated sigma, and the pair decks cover a pair at three sigma. The pair's trims stay 6 to 8 codes from the rails, and the residue is judged against 2.625 mV (zout_pair_trim) with the bench's own ladder step beside it.

.. list-table::
   :header-rows: 1

   * - Corner, temperature
     - Pooled sigma, every device
     - Input pair
     - Replica slices
     - Pair trimmed at
     - Pair trims, inp high and inn high
     - Pair residues
     - Ladder step
     - Result
   * - tt, 0 °C
     - 10.081 mV
     - 7.090 mV
     - 10.040 mV
     - 100 °C
     - 56, 7
     - 0.665, 1.896 mV
     - 2.5000 mV
     - met
   * - tt, 100 °C
     - 10.081 mV
     - 7.090 mV
     - 10.040 mV
     - 0 °C
     - 56, 7
     - 0.665, 1.984 mV
     - 2.5000 mV
     - met
   * - ss, 0 °C
     - 10.081 mV
     - 7.090 mV
     - 10.040 mV
     - 100 °C
     - 57, 6
     - 1.272, 1.185 mV
     - 2.3750 mV
     - met
   * - ss, 100 °C
     - 10.081 mV
     - 7.090 mV
     - 10.040 mV
     - 0 °C
     - 57, 6
     - 1.272, 1.185 mV
     - 2.3750 mV
     - met
   * - ff, 0 °C
     - 10.081 mV
     - 7.090 mV
     - 10.040 mV
     - 100 °C
     - 55, 8
     - 0.234, 2.433 mV
     - 2.6245 mV
     - met
   * - ff, 100 °C
     - 10.081 mV
     - 7.090 mV
     - 10.040 mV
     - 0 °C
     - 55, 8
     - 0.234, 2.433 mV
     - 2.6250 mV
     - met

Routing
-------

ASAP7 draws no analog layout, so the cost of routing is estimated by doubling the wire load on every net of the muxes and pre-drivers (corner parameter wireload 2), which is where the lane's timing is tightest. Both columns below are at the slow corner (ss, 0.665 V, 100 °C, resistors +15%), from the transistor schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Wireload 1
     - Wireload 2
     - Bench
   * - Bit errors in 127 compared PRBS7 bits
     - 0
     - 0
     - 0
     - lane
   * - Far-end 127-bit eye height
     - at least 30 mV
     - 104.7 mV, met
     - 100.2 mV, met
     - lane
   * - Far-end 127-bit eye width
     - at least 0.5 UI
     - 0.8 UI, met
     - 0.775 UI, met
     - lane
   * - Worst-case linear eye of the same pulses, height and width
     -
     - 80.02 mV, 0.675 UI
     - 80.13 mV, 0.6875 UI
     - lane
   * - Model's 127-bit eye height, and agreement with the transistors
     - at most 20% at tt, ss and ff
     - 103.2 mV, 1.50%
     - 101.1 mV, 0.95%
     - lane
   * - Energy per bit
     - at most 0.5 pJ/bit at tt
     - 0.297 pJ/bit
     - 0.305 pJ/bit
     - lane
   * - Smallest isolated-bit swing of the data path
     - at least 0.9 of the rail
     - 0.920, met
     - 0.908, met
     - datapath
   * - Tap selector crossing spread
     - at most 5 ps
     - 2.21 ps, met
     - 3.28 ps, met
     - datapath
   * - Overlap of neighbouring slot pulses at half supply
     - at most 2 ps
     - 0, met
     - 0, met
     - datapath
   * - Overlap of neighbouring slot pulses where the gates start to conduct
     - at most 2 ps
     - 1.20 ps, met
     - 1.21 ps, met
     - datapath
   * - Smallest lead of the legs at half supply, and where the gates start to conduct
     - at least 0 ps at half supply
     - 2.65 ps, met, and −2.94 ps
     - 2.94 ps, met, and −2.85 ps
     - datapath
   * - Lowest and highest leg, 0 °C, 16 seeds
     - 42.5 to 57.5 Ω
     - 48.304, 52.897 Ω, met
     - the ss figure, not run
     - zout
   * - Lowest and highest leg, 100 °C, 16 seeds
     - 42.5 to 57.5 Ω
     - 47.803, 52.229 Ω, met
     - the ss figure, not run
     - zout

The figures are from the signoff run in .ci/run on a clean clone of 7ed80b0, pinned to two cores (transistor schematic, where the lane compares 127 bits, which prove no low error rate). With the wire loads doubled the lane carries its 127 bits without error, and its 127-bit eye loses 4.5 mV and 0.025 UI against the nominal wire load, while the worst-case linear eye of the same pulses reads 80.13 mV against 80.02 mV. The earlier data path lost 38 bits there in the signoff run in .ci/run on a clean clone of d86bf0b. Every data-path node settles to 0.908 of the rail or more, the tap selector's crossings spread by 3.28 ps, neighbouring slot pulses overlap by 1.21 ps where the gates start to conduct, and the base leg's switch turns off 2.94 ps ahead of its opposite at half supply. The lead where the gates start to conduct is −2.85 ps, which stays open (see the open items section). The spread was 6.52 ps in the signoff run in .ci/run on a clean clone of 76f29c9, before mux4 drove each stream in both polarities and the tap selector lost its stream inverters (design note "Tap selector crossing spread and the complementary streams"). The model reads the 127-bit eye 0.95% high at this corner, where no agreement row applies.

The routing corner's impedance is the ss figure, and zout runs no routing corner. The doubled wire loads scale capacitors only, while every zout figure is a DC operating point or a comparator decision read at a rail with static codes, and the trim deck holds no pre-driver (design review, item X11). On b74a96e, whose bench still scaled each die to a sigma of 10 mV, ``python3 -m benches.zout --corner ss --temp 100 --seeds 2`` with and without ``--set wireload=2`` (schematic, seeds 101 and 102) gave identical figures at wireload 1 and 2: legs of 47.818 to 52.170 Ω, trims 29 and 35, pull-up codes 12 to 13 and pull-down codes 11 to 14.

Open items
----------

Every row of the specification and the goal are met. Two targets of the project's own stay open in signoff/pending.

Where the switches start to conduct (0.3 of the supply on an n gate, 0.7 on a p gate), the legs' smallest lead is −2.41, −2.94 and −2.38 ps at tt, ss and ff and −2.85 ps at ss with doubled wire loads, on the base leg at every corner, against 0 aimed at (leg_order_on). At half supply the same lead is 0.94 ps or more, which the rows leg_order and routing_leg_order hold. A negative lead means that both switches of a leg conduct together for that long on an edge. The lead stays negative because on a slow edge of d the gate that turns off must travel 70% of the rail while the one that turns on travels 30%. Of three attempts at ss with doubled wire loads, wider turn-off devices gave −1.07 ps with a gate at 0.832 of the rail, turn-on gated by the opposite gate gave +2.51 ps with gn0 at 0.468, and a buffered d gave −0.57 ps for 21% more mux and pre-driver energy (design note "Order of the legs at the conduction level").

The whole lane bench, with its own characterisation of the corner's model, is aimed at about 5 CPU minutes a run (lane_cpu_time). The transient costs most of it, because of the lane's 4,345 BSIM-CMG devices. Evaluating the devices takes 92% of the transient's time (ngspice's accounting on the first 3 ns of the tt deck), and a subcircuit multiplier does not reach the OSDI devices, so the sixteen identical slices cannot be grouped into one instance (design note "Lane run time"). The CPU and wall time of every bench and of the whole run on two cores are given in design note "CI run time" (doc/notes/ci_run-time.md).

The release bars (``signoff run signoff/thrisk.toml --release``) have not been applied to these circuits. Their only run, on a clean clone of 5d29071 outside CI, ended in SIGNOFF FAIL for the agreement row at ss alone, with 41 of 42 spec items met and the four faults caught.

Nothing analog is drawn on this kit, so the layout fault is planted in the logic's flow: a clock period of 1,280 ps in the SDC (tests/faults/flow_word_period.patch). The flow_synth_period row catches it at 1,280 ps on the synthesised logic, so the fault's rerun synthesises and never places or routes.
