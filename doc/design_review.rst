Design review
=============

The plan was reviewed before any circuit was drawn, reviewed again later against the specification, the complete lane was reviewed once it ran end to end (rows V and W), and the settled data path was reviewed again at the codes that the lane runs (rows X). Each finding below names the case that fails, its severity, the fix that the design carries and the test or run that covers it. A run marked pending belongs to a part that is not built yet, and the part is named.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A divider reset released by the logic, which runs on the clock that those dividers make, holds the part in reset for ever once asserted.
     - high
     - rst_n is retimed on ck0 by rstsync, and the dividers start a fixed count of ck0 cycles after its release. Nothing on clk_ser takes part in starting clk_ser.
     - benches/startup.sp prints start_cycles at each corner. The lane bench starts from rst_n, predicts the clk_ser edges from a deck of the serialiser and retiming, and fails if a ser_d edge lands more than 2 ps from where that prediction put it.
   * - R2
     - Pre and post streams taken from the main lanes on shared nets must hold a lane for 140 ps of its 160 ps period, and the wrap latch gave pre slot 3 the bit x[n-3].
     - high
     - Every mux4 input has its own retiming latch, and two flip-flop banks supply the neighbouring nibbles (see S1).
     - benches/ffemux.sp compares main, pre and post with x[n], x[n+1] and x[n-1] bit by bit and prints the setup and hold margin at each latch input.
   * - R3
     - A transmission gate in the replica's current path adds 10 to 22 kohm against a 200 ohm replica, so the code runs to its rail.
     - high
     - The replicas are switched by their own pre-drivers, whose data input is rep_en. Transmission gates sit only where no DC current flows.
     - benches/replica.py compares the zcal replica legs, as they are compared, with the driver's legs in the bench load (row replica_match).
   * - R4
     - A 4-bit code with 2.7% steps and a 25% transistor share cannot span the pull-up leg from ff 0 C to ss 100 C.
     - high
     - The switch is about 10% of each branch at typical, a step is 3.4% of the leg, and typical sits near code 7 (see L1).
     - The lane bench prints the logic's codes and its own search's at each corner (pull-up 7, 14 and 1, pull-down 7, 12 and 3 from the logic at tt, ss and ff). The cocotb ramp case fails if a code reaches a rail, and passes at every corner. The zout bench prints both dither pairs of every seed at each corner and temperature end: with 10 mV mismatch a seed's pull-up pair reaches 13 and 14 at ss 100 C and a pull-down pair 1 and 2 at ff, and no code is held at a rail.
   * - R5
     - One code bus for both legs left pd_code without effect.
     - medium
     - predrv takes pu_code and pd_code separately.
     - benches/pdstep.sp steps pd_code alone and prints the change of both legs.
   * - R6
     - An offset trim through the comparator's internal currents drifts by half between 0 and 100 C.
     - high
     - trimdac moves the comparator's reference by 2.5 mV steps of a resistor ladder.
     - The model bench's ramp case runs the loop with the comparator's threshold characterised at 0 and 100 C and the trim held from bring-up at 0 C. The zout bench trims the comparator at one temperature end and measures the legs at the other, for 16 seeds.
   * - R7
     - The pull-down is matched to a dithering pull-up replica and can sit two steps from 50 ohm.
     - medium
     - The impedance budget carries a pull-down column of 12.8%.
     - The cocotb ramp case takes the worse dither code of each leg (ramp_z_error_pct at every corner), and its tracking check accepts a pull-down within a step of the target of either pull-up code of its pair. The zout rows take each leg at the worse code of its dither pairs, the pull-down's pair found at each code of the pull-up's.
   * - R8
     - A tap search with no zero-error threshold (closed eye, swapped pads) still ended in link_ready.
     - medium
     - A setting counts only with two or more zero-error threshold steps, otherwise the no-open-eye flag is set.
     - The cocotb cases closed_eye and swapped_pads expect err[4] and link_ready never high.
   * - R9
     - The driver's energy was booked without the current that disagreeing slices pass through each other, and a short lane run cannot average the calibration window.
     - low
     - The driver is booked at 3.8 mW. The lane bench adds the energy of one zcal update window, simulated on its transistors, over its 8,192 bits.
     - The lane bench prints the energy by supply branch and the window's energy.
   * - S1
     - With one retiming latch per mux input, pre slot 3 needs lane 0 of the next nibble while main slot 3 still needs the current one, and post slot 0 needs lane 3 of the previous nibble. No latch phase serves both, and the 40 ps left has no room for setup, edges or divider delay.
     - high
     - Bank A registers the four lanes on ck270 and bank B holds lanes 2 and 3 of the previous nibble from ck90. Each retiming latch takes the bank A master, bank A or bank B output that has held its bit longest about its closing edge, which leaves at least 46.3 ps of setup (pre1, ss) and 57.4 ps of hold (post0, ff) at tt, ss and ff with the serialiser in front (benches/ffemux.sp).
     - benches/ffemux.sp at ss and ff, and the lane bench at every corner.
   * - S2
     - With the 200 ohm resistor open, the pull-up code walks to 0 and rests there. A code at a rail moves less than a dithering one, so it can count as settled, tap search starts before the rail flag, and link_ready rises with the legs at about 63 ohm.
     - high
     - A code held at a rail never counts as settled, so the calibration time-out fires, and link_ready stays low on any calibration error.
     - The cocotb cases rext_open and rext_short expect a calibration flag (err[1] or err[2]) and link_ready never high.
   * - L1
     - At ss 100 C the unquantised pull-up code is 14.0 of 15 and at ff 0 C about 1.3, and the one-sided trim residue, its drift and the supply ratio can hold a mismatch seed at a rail.
     - high
     - A step of 3.4% of the leg and a switch share of about 10% instead of 15%, so that the unquantised codes keep 1.5 steps to each rail at every corner, crossed corner and temperature end (doc/notes/legs_code-range.md).
     - benches/replica.py (row code_margin) at tt, ss and ff, and with --crossed at the four crossed corners: at least 1.92 steps to a rail everywhere, against 1.10 at ss and 0.56 at ff with the first legs. The zout rows with 16 seeds at both temperature ends.
   * - L2
     - rstsync's master latches are dynamic, so with rst_n released and ck0 held high stage 1 sets without a clock edge after 142 ns at ff and the fixed start count is lost.
     - medium
     - Static masters and slaves, as in div2 (doc/notes/rstsync_static-masters.md).
     - benches/startup.sp holds ck0 high and low for 1 us after rst_n rises and prints start_edge_error (row of its own), 0 at tt, ss, ff, ff 0.665 V 100 C and ss 0 C. The first cell counted 0 instead of 9 with ck0 held high at ff 0.665 V 100 C.
   * - L3
     - The trim input settles through 20 to 50 kohm into 20 fF, so a decision at 1 GHz depends on the one before it, and the searches started every decision from an operating point.
     - medium
     - The trim decides at word/8 and the loop, with the trim held, at word/2. The plant characterises the comparator's memory with a train of decisions at both rates.
     - benches/plant.py (memory at word/8 and word/2 at each temperature end), the cocotb case rep_en_schedule (decision rates), the model bench, and benches/zcal.sp, which decides at word/8 for the trim and at word/2 for the lone comparator.
   * - L4
     - benches/ffemux.sp drives the lanes about 22 ps after c0 at ss, where the serialiser moves them 52 to 66 ps after ck0_local, so pre3's setup is 34 ps and not 54 ps.
     - low
     - Drive the retiming bench with the serialiser's own timing.
     - benches/ffemux.sp runs ser16to4 from rst_n in front of ffemux and places bit 0 at the latency that the lane predicts. At tt, ss and ff there is no error in 126 bits on main, pre and post. The least setup is 55.4, 46.3 and 61.0 ps (pre1) and the least hold 62.8, 71.4 and 57.4 ps. pre3 keeps 64.5 ps of setup at ss with its input from lane0.
   * - L5
     - The replica bench compared identical slices at the same point, so its ratio of 1.000 held by construction.
     - low
     - Compare the replica leg at VS/2 with the driver's leg at its operating point in the bench load.
     - benches/replica.py (row replica_match, at most 1.4%) at tt, ss and ff: 0.21, 0.34 and 0.15%, and 0.08 to 0.60% at the crossed corners (1.52% at ss_rlow with the first legs). The fault tests/faults/sstslice_base_fins.patch reads 1.62% at ss and is caught by this row.
   * - L6
     - No transistor carried junction areas although the kit's cards take them (bulkmod 1).
     - medium
     - Every transistor takes asej, adej, psej and pdej from its fin count by the rule in benches/globals.sp.
     - tests/test_cells.py checks every transistor line, and every bench runs with them.
   * - L7
     - The channel was two uncoupled lines at the odd-mode impedance, so Scc21 equalled Sdd21, and the BGA was a plain trace.
     - medium
     - A coupled RLGC pair with ball and via sections. The ladder carries the coupling with two lines to ground at Ze and one between the conductors.
     - The channel bench prints even_ohm, odd_ohm and scc21_db, and tests/test_channel.py shows the coupling.
   * - L8
     - The lane picked the lag with the fewest errors over 0 to 120 bits, so a stream shifted by a bit passed with 0 errors.
     - medium
     - The lag is held within 0.5 UI of the latency that the stages predict. Whole bits are counted from the structure of the serialiser, retiming and mux4 (the c0 edge that opens the slot of bit 0 comes four ck0 periods after the ck0 edge behind the launching clk_ser edge). The clock path to that edge and the mux4 delay are measured on the lane's own waveforms, and the driver and channel delay on the far-end pulse of slot 0 from the lane's own characterisation.
     - The lane prints latency_ui, latency_predicted_ui and latency_error_ui and fails outside the bound. tests/test_lane.py fails a stream one bit late with a 0.3 UI bias towards the prediction.
   * - L9
     - prbs_order returned 7 for an all-zero lane, because the recurrence holds for zeros.
     - low
     - A constant stream has no order.
     - tests/test_measure.py with zeros, ones and one flipped bit.
   * - L10
     - The zcal window energy was built from an operating point and one comparator cycle with an assumed schedule and trim, and counted the reference ladder twice. The swing in the README was at code 7.
     - low
     - The window is simulated with the logic's schedule and the calibrated trim, the ladder counted once, and the swing is taken at the codes that the logic found.
     - The lane's energy breakdown (benches/calibrate.py window_energy) and the swing bench.
   * - L11
     - The tap choice and the predicted eye saw cursors -2 to +10 only, and a 127-bit PRBS7 eye reads about 19% above the full-tail worst case.
     - medium
     - The statistical eye uses the whole tail until the pulse stays under 0.1% of its peak, and the agreement row compares the model's eye of the same 127 bits with the transistor eye.
     - The model bench's statistical eye and the lane's agreement_pct.
   * - P1
     - With every decision at word/8 the 15 + 15 loop decisions take 240 of the 256 word clocks while the replicas are on for 32.
     - high
     - The trim decides at word/8. The loop holds the trim and decides at word/2, each replica path on for its own 32 word clocks.
     - The cocotb case rep_en_schedule, and the zcal window energy simulated with that schedule.
   * - P2
     - A 3.5% step reaches a pull-down sum of 15.1 to 15.4% at ff 100 C once the supply-step term is added.
     - high
     - The supply-step term belongs to the supply row, and a step of about 3.4% keeps a static pull-down sum of 13.1%.
     - The supply row in cocotb (supply_recovery_us), and the zout rows at both ff temperature ends, where the pull-down sets the highest leg.
   * - P3
     - Trains of decisions for every trim of the zout bench would cost about 2,000 CPU minutes.
     - high
     - The simulation is noise-free, so a bench takes one settled decision a trim step from a DC start, and the memory is characterised once a corner.
     - The CI time of every landing. The zout bench takes one decision a step from a DC start, read 200 ps after the clock edge, and the codes from DC operating points with a walk of decisions to confirm them. It cost 8 to 10 CPU minutes a temperature end in the CI run of d86bf0b, which took 29.2 minutes in all.
   * - P4
     - A half step at the end of the trim needs a 1.25 mV level that the ladder does not have.
     - medium
     - No half step. The one-sided residue (up to 2.5 mV, 1.4% of the leg) is in the budget.
     - The zout rows, whose trim keeps the one-sided residue, and the code_margin row, which counts a full step of it.
   * - P5
     - The comparator schedule and the junction areas change what the logic and the model are built on, but were planned after them.
     - medium
     - Junction areas and the comparator schedule come first, and the model characterises the cells afresh in every run.
     - tests/test_cells.py, and the model and lane benches, which characterise the corner's transistors in each run.
   * - V1
     - At ss an isolated 40 ps bit did not settle on mux4's shared node x, where an rvt inverter drove through an rvt gate (0.73 of the rail), and the rvt output chain could not restore it, so the tap selector's y crossings spread by 10.8 ps. With the mux and pre-driver wire loads doubled y stayed under 0.1 of the rail, and the lane lost 38 of its 127 bits.
     - high
     - The mux4 data inverters, transmission gates and output chain are slvt, sized so that every node from x to the switch gates settles within half a UI at ss with the wire loads doubled.
     - The datapath bench prints the smallest isolated-bit swing and the tap selector's crossing spread at every corner (rows datapath_swing, tap_spread, routing_datapath_swing and routing_tap_spread). In the signoff run in .ci/run on a clean clone of ccae44a the swing was 0.963, 0.919 and 0.972 of the rail at tt, ss and ff and 0.906 at ss with wireload 2, and the spread 1.87, 4.24 and 1.62 ps, and 6.52 ps at wireload 2, which was open against 5 ps until the complementary streams (X5). The lane in that run carried 127 bits without error at ss (99.1 mV) and at ss with wireload 2 (87.9 mV, 0.725 UI).
   * - V2
     - mux4's slot pulses were 48.5 to 50 ps wide at half supply at ss for a 40 ps slot, because 6-fin series p devices worked against 2-fin parallel n devices in the pulse gates. The n gates of neighbouring slots were both on for 8.2 ps a cycle, so two inverters fought on x at both ends of every bit.
     - medium
     - The pulse gates are resized (4-fin parallel n in the n-gate pulse, 5-fin series n and a 6-fin ending p in the p-gate pulse), for pulses of 40 to 42 ps at every corner with no gap between slots.
     - The datapath bench reads the slot pulses of the main mux at half supply (rows slot_overlap and routing_slot_overlap, at most 2 ps). In the signoff run in .ci/run on a clean clone of ccae44a the overlap was 1.66, 1.98 and 1.57 ps at tt, ss and ff and 1.92 ps at ss with wireload 2, with no gap and widths of 40.0 to 42.1 ps.
   * - V3
     - The tap selector's short-path polarity gate had a deliberately slow 1-fin rvt p, which made ybsel the slowest selector node at ss (0.85 of the rail, 8 of 24 crossings never settled), and at wireload 2 the minimum cross-coupled pair on ymid could hold against a partly swung input.
     - medium
     - Both polarity paths take equal 2-fin slvt gates, with a 2-fin cross-coupled pair on the mid nodes and 4p/3n stream inverters.
     - The datapath bench's swing rows cover every selector node. In the signoff run in .ci/run on a clean clone of ccae44a ybsel reached 0.936 to 0.938 of the rail and the mid nodes 0.962 or more at ss, and 0.918 to 0.923 and 0.910 or more at ss with wireload 2, against the 0.9 of datapath_swing and routing_datapath_swing.
   * - V4
     - The first ser16to4 stage captured ser_d on ck_ser, about 40 ps ahead of the clk_ser that the logic receives through a clock buffer. At ss ser_d arriving 250 ps after the clk_ser port's edge lost 41 of 48 bits, while the SDC allowed 280 ps and the routed logic arrived at 279 ps, and no bench launched ser_d later than 100 ps.
     - high
     - The 16:8 stage captures on clock buffers matched to the one that drives clk_ser. The SDC's ser_d output delays come from the capture window measured from the clk_ser port with the routed tree's 4.48 fF (285.2 ps at ss, −335.1 ps at ff), and the lane and handoff benches launch ser_d at the flow's arrival.
     - The handoff bench and its handoff_errors row, and the goal on the window's margin (see X2). In the signoff run in .ci/run on a clean clone of ccae44a the window's late edge lay between 282.4 ps (captured) and 285.9 ps (lost) at ss, four words launched at the flow's arrival gave 0 wrong bits of 64 at tt, ss and ff, and flow_setup and flow_hold were 4.23 and 7.09 ps. The lane launched ser_d at 279.4, 279.1 and 107.9 ps at tt, ss and ff with no bit error. The SDC now takes its late edge from the bench's last captured arrival (284.2 ps).
   * - V5
     - The benches of a corner shared one characterisation through a store in build/models with file locks, so a row's evidence depended on which bench made the model first (in the CI run of 0b7e8ea the lane and model benches at tt, ss and ff and the swing bench at ss took their model from the store, made by another bench of the corner), and a planted fault's copy reused the clean run's plant.
     - high
     - The store is gone. The model and lane benches each characterise their corner in their own run folder, and the swing and FFE benches take their codes from their own search on the zcal transistors (benches/calibrate.py). A planted fault's copy characterises afresh.
     - tests/test_train.py (test_characterisation_writes_nothing_outside_its_run_folder) runs the whole characterisation at tt on a copy of the sources whose build is a plain file, so that any write under build/ fails, and finds nothing changed outside the run folder, in the copy or in the temporary folders. In the signoff run in .ci/run on a clean clone of 76f29c9 the lane took 1,262, 1,235, 1,330 and 1,208 CPU s at tt, ss, ff and ss with wireload 2 and the model bench 432, 470 and 455 CPU s at tt, ss and ff, each with the characterisation of its corner in its own folder, and no bench log holds a line of a model file taken from an earlier run, nor does the clone's build folder hold a model store.
   * - V6
     - The model bench printed every figure and passed while its cocotb cases failed, because each case writes its figures before its checks, so a code at a rail or link_ready falling in the ramp gated nothing.
     - high
     - The model bench prints failures, the count of its failed cases, which the model_failures row holds at 0. A case with no result, a stopped simulation or a stale results file fails the bench with no count.
     - tests/test_model_bench.py (test_a_failed_case_with_full_figures_is_counted_and_its_figures_printed) gives failures = 1 for one failed case with all its figures. In the signoff run in .ci/run on a clean clone of 76f29c9 model.failures was 0 at tt, ss and ff.
   * - V7
     - The pipeline latency was a value read off the lane at tt and held to ±1 UI, so a main stream one slot late passed.
     - medium
     - The latency is predicted from the stages and the measured clock, mux4, driver and channel delays, and the lane fails if it reads more than 0.5 UI from the prediction.
     - tests/test_lane.py (test_a_stream_one_bit_late_fails_even_with_a_bias_towards_the_prediction) fails a stream one bit late with a 0.3 UI bias towards the prediction. In the signoff run in .ci/run on a clean clone of ccae44a latency_error_ui was −0.005, −0.065 and −0.057 UI at tt, ss and ff and 0.058 UI at ss with wireload 2.
   * - V8
     - Locked rows printed constants: supply_step_pct was a literal 5, ramp_us and ramp_span_c echoed the ramp's arguments, vth_sigma_mv printed the requested sigma while the probes read 9.56 mV, the FFE setting counts counted the walk and bits_compared printed a constant.
     - medium
     - The board keeps the timed set points of supply and temperature that it applies to the plant, and the figures come from them. zout draws every device of a die in Python, centred and scaled to the stated sigma, and prints the sigma pooled over the values read back from every deck. The FFE counts stop at the first step over the ffe_step limit, and bits_compared is the length of the compared array. The set points, the centred draw and the length of the array gave way to the figures of X6 and X7.
     - tests/test_tb_figures.py (test_supply_step_of_three_percent_fails_its_row), tests/test_zout.py (test_the_printed_sigmas_are_those_read_back), tests/test_swing_ffe.py (test_counting_stops_at_the_first_step_over_the_limit) and tests/test_lane.py (test_checked_bits_counts_the_bits_that_were_compared). In the signoff run in .ci/run on a clean clone of 76f29c9 the model bench printed supply_step_pct 5, ramp_us 200 and ramp_span_c 100 at tt, ss and ff, zout printed vth_sigma_mv 10.000 at every corner and temperature end, the FFE bench 5 post and 3 pre settings at tt, ss and ff, and the lane bits_compared 127 at every corner.
   * - V15
     - A whole .ci/run on a clean clone took 274 CPU minutes and 55 minutes of wall time on 8 cores under other load, with zout 109 of them, which a machine with 2 cores could not finish within the 120 minutes that a landing has.
     - medium
     - The whole run is held to 150 CPU minutes, measured, by cheaper zout decisions and lane transients, never by fewer seeds, bits or corners.
     - The CPU table of the design note "CI run time", from the run's own accounting. The signoff run in .ci/run on a clean clone of 76f29c9 took 308.3 CPU minutes and 51.5 minutes of wall time, with zout at 86.7 and the lane at 83.9 CPU minutes (bench_cpu_s), so the run stands 158 CPU minutes above its 150. The run of 0b7e8ea took 288.7 CPU minutes and 44.0 minutes of wall time, with zout at 81.1 and the lane at 71.6.
   * - W1
     - The lane transients are at their step limit, so holding CI to 150 CPU minutes would have needed zout at about 7 CPU s a seed and temperature end, below the cost of one trim on its deck, and the datapath bench and the fault reruns were not counted.
     - high
     - A table of measured CPU minutes of each bench and fault rerun comes with every CI run. zout trims each seed's comparator on a deck of the trim path alone, with its offsets drawn once in Python and set in both decks. 150 CPU minutes stays the aim, and the table says how far a run stands from it.
     - The CPU table of the design note "CI run time". In the signoff run in .ci/run on a clean clone of 76f29c9 zout cost 37 to 43 CPU s a seed and temperature end (594 to 683 CPU s a bench), the lane 1,208 to 1,330 CPU s a corner with its own characterisation, the datapath bench 203 to 234 CPU s a corner and the handoff bench 156 to 199 CPU s a corner. The whole run took 308.3 CPU minutes, 158 above the 150 aimed at.
   * - W3
     - Carrying the clock buffer's 40 ps lead in the SDC would have required ser_d by 240 ps, about 39 ps before the routed logic's 279 ps, and broken flow_setup.
     - low
     - The 16:8 stage takes a clock matched to the logic's, so the constraint keeps the measured window.
     - The handoff bench and the lane at the flow's arrival, and flow_setup on the constraint from the window. In the signoff run in .ci/run on a clean clone of 2475486 flow_setup was 4.23 ps, and the latest ser_d arrival (279.049 ps) lay 5.151 ps inside the bench's last captured arrival of 284.2 ps at ss (goal handoff_window_margin_ps).
   * - X1
     - At ss with doubled wire loads and the codes that the logic holds (14, 12), the pull-up gate of leg 1 reached 0.891 of the rail (0.882 with every leg on), because its turn-on stack kept a 1-fin d device. The datapath bench ran fixed codes 13, 12 that never enable that leg.
     - medium
     - The d devices of the gp1 and gp0 turn-on stacks have 2 fins, as the pull-down's do, and the datapath bench runs with every leg enabled (codes 15, 15).
     - datapath_swing and routing_datapath_swing with every leg enabled. In the signoff run in .ci/run on a clean clone of 2475486 the smallest isolated-bit swing was 0.952, 0.920 and 0.967 of the rail at tt, ss and ff and 0.908 at ss with wireload 2 (schematic), and gp1 reached 0.976 or more at that corner.
   * - X2
     - handoff_margin subtracted the flow's latest ser_d arrival from the launch that the benches apply, which is the same figure rounded, so it read 0.05 ps whatever the capture window did, and the SDC's late edge (285.2 ps) had been typed from an older search.
     - medium
     - handoff_margin is gone. The goal handoff_window_margin_ps takes the hand-off bench's last captured arrival at ss (handoff_capture_latest) less the flow's latest arrival (flow_ser_d_latest), at least 3.7 ps: the bench's search bracket of 2.5 ps and a spread of 1.2 ps over four runs (284.0 to 285.2 ps). The SDC's late edge is the bench's 284.2 ps.
     - tests/test_handoff.py fails the goal on a window 3 ps narrower. In the signoff run in .ci/run on a clean clone of 2475486 the bench captured up to 284.2 ps at ss (lost at 286.7 ps), the flow's latest arrival was 279.049 ps, so the goal read 5.151 ps, and flow_setup and flow_hold were 4.23 and 7.09 ps at the slow and fast corners with a 5% derate.
   * - X3
     - The legs' off-before-on order was −0.27 ps at ff on the base leg, and the pull-up and pull-down switches of legs 3 and 4 both conducted for 3.7 to 3.9 ps read at 0.3 of the supply. No row held the order.
     - low
     - lvt turn-on devices and wider slvt turn-off devices in the pre-driver, so that each leg's switch turns off before its opposite turns on at half supply. At the conduction level the lead stays negative, because on a slow edge of d the gate that turns off must travel 70% of the rail while the one that turns on travels 30%, and three attempts that came closer lost the swing or 21% of the energy (design note "Order of the legs at the conduction level").
     - Rows leg_order and routing_leg_order (datapath.leg_order_min_ps, the smallest lead at half supply over both edges, both sides and three slices, at least 0 ps). In the signoff run in .ci/run on a clean clone of 2475486 the lead was 1.56, 2.65 and 0.94 ps at tt, ss and ff and 2.94 ps at ss with wireload 2, and at the conduction level −2.41, −2.94, −2.38 and −2.85 ps, which signoff/pending holds open as leg_order_on.
   * - X4
     - The slot overlap was read at half supply (1.96 ps at the routing corner), but where the n gates start to conduct neighbouring slot pulses overlapped 7.2 to 11.1 ps at the routing corner and 4.3 to 6.3 ps at ff, so adjacent data inverters fought on x.
     - medium
     - Each slot pulse comes from a nand or nor and an inverter, sized against the overlap read at 0.3 of the supply on the n gates and 0.7 on the p gates on a 1 ps step, on phase buffers of their own in ffemux (design note "mux4 slot pulses overlapped where the gates conduct").
     - Rows slot_overlap_on and routing_slot_overlap_on (at most 2 ps), beside slot_overlap and routing_slot_overlap at half supply. In the signoff run in .ci/run on a clean clone of 2475486 the overlap at the conduction level was 1.75, 1.20 and 1.83 ps at tt, ss and ff and 1.21 ps at ss with wireload 2, with gaps of 0 to 0.10 ps, and at half supply no overlap and gaps of 2.24 to 4.76 ps.
   * - X5
     - routing_tap_spread stayed at 6.52 ps against 5 ps. Its largest step (+1.1 ps) was at ybmid, where the cross-coupled pair fought a partly swung input from the short path.
     - low
     - Six local trials in the tap selector (stream inverters, the cross-coupled pair and the short-path gates) gave 5.49 to 11.38 ps against 6.33 ps without them. mux4 now drives each stream in both polarities, and the tap selector takes both with no stream inverter, so y and yb each follow one polarity gate and two inverters, with 1-fin polarity gates on the tap streams (design note "Tap selector crossing spread and the complementary streams").
     - routing_tap_spread and tap_spread. In the signoff run in .ci/run on a clean clone of 2475486 the spread was 0.62, 2.21 and 0.38 ps at tt, ss and ff and 3.28 ps at ss with wireload 2, and the lane there read a 127-bit eye of 98.74 mV against 87.9 mV in the run of 76f29c9.
   * - X6
     - supply_step_pct, ramp_us and ramp_span_c were read from the set points that the testbench wrote, and bits_compared from the number of sample points, so a flat waveform printed 127 compared bits and four locked rows could only fail if a literal was edited.
     - medium
     - The plant records the time, supply and temperature of every comparator decision that the logic asks of it. The ramp's duration and span come from the first and last decision inside the ramp, which holds 0 and 100 °C for one update period at its ends inside the same 200 µs, and the supply step from the last decision before each step and the first after it. The lane counts the sampling instants that its far-end waveform holds from the first compared bit (measure.held_bits).
     - tests/test_tb_figures.py (test_a_loop_that_stops_deciding_halfway_reads_a_short_ramp, test_supply_step_of_three_percent_fails_its_row, test_supply_step_takes_the_smallest_step_in_both_orders) and tests/test_lane.py (test_a_waveform_cut_short_holds_fewer_bits_and_fails_the_row). In the signoff run in .ci/run on a clean clone of 7ed80b0 pinned to two cores the model bench read ramp_us 199.956, ramp_span_c 100 and supply_step_pct 5 at tt, ss and ff, and the lane compared 127 bits at every corner.
   * - X7
     - vth_sigma_mv pooled offsets that were centred and scaled per die to exactly 10 mV, so it read 10.000 by construction, and the comparator's input pair, which the trim must cancel, drew well under the stated sigma over the 16 dies.
     - medium
     - Every device is drawn plainly at 10.1 mV, so that the 48,304 devices of the 16 dies pool above 10 mV (standard error about 0.03 mV). zout prints the pooled sigma of every device, of the input pair and of the replica slices, and trims the comparator once more on the trim deck alone with the pair at +3 and −3 sigma on each device in opposite senses, at the other temperature end. The project's row zout_pair_trim holds the residue to one ladder step at the highest supply, 2.625 mV.
     - zout_sigma on the plain draw, zout_pair_trim, and tests/test_zout.py (test_a_die_is_the_plain_draw_times_the_sigma, test_the_stated_sigma_keeps_the_pooled_dies_above_the_row). In the signoff run in .ci/run on a clean clone of 7ed80b0 pinned to two cores vth_sigma_mv was 10.081 mV, pair_sigma_mv 7.090 mV and replica_sigma_mv 10.040 mV at every corner and temperature end, and the pair residue 1.896 and 1.984 at tt, 1.272 at ss and 2.433 at ff, at 0 and 100 °C (against 2.625) mV (schematic).
   * - X8
     - flow_derate printed the variable that flow.py handed to STA, not the derate that STA applied.
     - low
     - sta.tcl writes the constraints back from the timer (write_sdc) and copies its set_timing_derate lines into the report, and flow.py reads the early and late derate from them and fails on a missing, repeated or qualified line.
     - flow_derate, and tests/test_flow.py (test_missing_or_garbled_derate_fails, test_derate_reads_the_same_with_late_first). In the signoff run in .ci/run on a clean clone of 7ed80b0 pinned to two cores STA applied 0.95 early and 1.05 late at both corners (flow_derate 5).
   * - X9
     - The zcal window energy had no known-answer test, so doubling its idle term or flipping the sign of its power passed every test.
     - low
     - The energy is a pure function of the window deck's measures (calibrate.window_pieces), which refuses a missing, non-finite or negative measure and keeps the idle-flatness check.
     - tests/test_calibrate.py (test_window_energy_of_known_measures, test_window_energy_refuses_a_flipped_sign, test_idle_flatness_trips_with_the_last_word_above_or_below_the_operating_point, and a run on resistors). In the signoff run in .ci/run on a clean clone of 7ed80b0 pinned to two cores the window took 209.8 pJ at tt (schematic).
   * - X10
     - The logic bench closed its cases around tests/cases/model_tt.json, characterised before the pre-driver, tap selector and mux changes, and the no-write test could not see a read.
     - low
     - tests/cases/model_tt.json and plant_tt.json are generated by ``make cases`` (benches/cases.py) and hold the command and the sha256 of every cell and block that their decks were built from. The no-write test audits every file that its characterisation opens.
     - tests/test_cases.py (test_generated_cases_come_from_todays_cells_and_blocks) and tests/test_train.py (test_characterisation_writes_nothing_outside_its_run_folder).
   * - X11
     - The routing corner's zout runs (21.7 CPU minutes a run) could not differ from ss, because wireload scales capacitors only and zout's figures are DC operating points and decisions read at a rail with static codes.
     - medium
     - The routing zout rows left the locked limits, and the datasheet gives the routing corner's impedance as the ss figure with this reason.
     - The lock, and the datasheet's routing section. ``python3 -m benches.zout --corner ss --temp 100 --seeds 2`` with and without ``--set wireload=2`` on b74a96e gave identical figures for both dies (legs 47.818 to 52.170 ohm, trims 29 and 35, schematic) in 71.8 and 71.6 CPU s.
   * - X12
     - zout started 2 workers, the replica bench 2 jobs, the characterisation two decks at a time and the flow 4 threads, on top of the one core that signoff gives each bench, and a .ci/run of dcfee89 pinned to two cores took 157 minutes.
     - high
     - Every bench runs as one process: zout takes its dies one after another, the characterisation and the replica bench run one deck at a time, and the flow runs on one thread. zout's decisions start from node sets of the block without mismatch instead of source stepping, and the zcal searches go straight to gmin stepping.
     - The CPU table of the design note "CI run time". In the signoff run in .ci/run on a clean clone of 7ed80b0 pinned to two cores the whole .ci/run took 79.5 minutes of wall time and 156.6 CPU minutes, against 100 minutes and 200 CPU minutes aimed at.
   * - X13
     - Each lane run spent about 207 CPU s on its own pulse deck and two clock decks that no row needed.
     - medium
     - The lane takes its cursors and drive delay from the slot pulses that it has just characterised, and launches ser_d from its own clk_ser through a matched 1 kΩ line in the lane deck, clipped at 10 and 90% of the supply behind the port's 500 Ω, so no clock deck runs. An XSPICE flop was not used, because adc_bridge moves its output by up to a 5 ps time step (design note "Lane: launches from clk_ser in the lane deck").
     - The lane's CPU in the CPU table, with launch_line_error_ps, ser_launch_ps and the 2 ps launch check. In the signoff run in .ci/run on a clean clone of 7ed80b0 pinned to two cores the lane took 647.5, 628.2, 649.1 and 568.1 CPU s at tt, ss, ff and ss with wireload 2, against 1,010, 989, 1,125 and 992 in the run of a33e95f.
   * - X14
     - The layout fault reran synthesis, placement and routing (13.4 CPU minutes) to print the period that its patch typed, and the no-write test ran a whole tt characterisation (about 5 CPU minutes).
     - low
     - The flow's synthesis stage runs as the bench flow_synth, which prints the period as OpenSTA reads it on the synthesised logic, and the fault is aimed at its row flow_synth_period. The no-write test runs the ladder deck alone on transistors, with the rest of the plant from the stored tt case.
     - The CPU table. In the signoff run in .ci/run on a clean clone of 7ed80b0 pinned to two cores the fault's rerun took 65.2 over its three corners (1,280 ps against 640, at the row flow_synth_period) CPU s, and pytest 64 s of wall time.
   * - X15
     - The lane's 127-bit eye at ss (99.1 mV) stood 21 mV above the worst-case linear eye of the same pulses (77.6 to 78.0 mV), because 127 bits of PRBS7 miss the worst pattern, and the README gave only the first.
     - low
     - The lane prints the worst-case linear eye of its own pulses (model_worst_case_eye_height_mv and model_worst_case_eye_width_ui) beside the 127-bit eye, each named.
     - tests/test_stateye.py and tests/test_lane.py on the worst-case eye. In the signoff run in .ci/run on a clean clone of 2475486 the 127-bit eye and the worst-case linear eye were 114.1 and 84.53 mV at tt, 103.2 and 80.02 mV at ss, 118.1 and 87.63 mV at ff, and 98.74 and 80.13 mV at ss with wireload 2, named so in the README and the datasheet.
