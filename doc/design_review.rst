Design review
=============

The plan was reviewed before any circuit was drawn, and reviewed again later against the specification. Each finding below names the case that fails, its severity, the fix that the design carries and the test or run that covers it. A run marked pending belongs to a part that is not built yet, and the part is named.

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
     - benches/startup.sp prints start_cycles at each corner. The lane bench starts from rst_n and fails if clk_ser does not start where expected.
   * - R2
     - Pre and post streams taken from the main lanes on shared nets must hold a lane for 140 ps of its 160 ps period, and the wrap latch gave pre slot 3 the bit x[n-3].
     - high
     - Every mux4 input has its own retiming latch, and two flip-flop banks supply the neighbouring nibbles (see S1).
     - benches/ffemux.sp compares main, pre and post with x[n], x[n+1] and x[n-1] bit by bit and prints the setup and hold margin at each latch input.
   * - R3
     - A transmission gate in the replica's current path adds 10 to 22 kohm against a 200 ohm replica, so the code runs to its rail.
     - high
     - The replicas are switched by their own pre-drivers, whose data input is rep_en. Transmission gates sit only where no DC current flows.
     - benches/replica.sp prints the ratio of the replica to four driver slices at the calibrated code.
   * - R4
     - A 4-bit code with 2.7% steps and a 25% transistor share cannot span the pull-up leg from ff 0 C to ss 100 C.
     - high
     - The switch is about 15% of each branch at typical, a step is about 3% of the leg, and typical sits near code 7.
     - The lane bench prints both codes at each corner (pull-up 6, 13 and 1, pull-down 6, 12 and 1 at tt, ss and ff, each the lower code of its dither pair), so every dither pair keeps at least one step to its rail. The zout bench and the cocotb ramp case are pending (zout bench, logic).
   * - R5
     - One code bus for both legs left pd_code without effect.
     - medium
     - predrv takes pu_code and pd_code separately.
     - benches/pdstep.sp steps pd_code alone and prints the change of both legs.
   * - R6
     - An offset trim through the comparator's internal currents drifts by half between 0 and 100 C.
     - high
     - trimdac moves the comparator's reference by 2.5 mV steps of a resistor ladder.
     - Pending: the zout bench, which trims at one temperature end and measures at the other.
   * - R7
     - The pull-down is matched to a dithering pull-up replica and can sit two steps from 50 ohm.
     - medium
     - The impedance budget carries a pull-down column of 12.8%.
     - Pending: the zout rows with the worse dither code, and the model's ramp.
   * - R8
     - A tap search with no zero-error threshold (closed eye, swapped pads) still ended in link_ready.
     - medium
     - A setting counts only with two or more zero-error threshold steps, otherwise the no-open-eye flag is set.
     - Pending: the cocotb case of the tap search (logic).
   * - R9
     - The driver's energy was booked without the current that disagreeing slices pass through each other, and a short lane run cannot average the calibration window.
     - low
     - The driver is booked at 3.8 mW. The lane bench adds the energy of one zcal update window, simulated on its transistors, over its 8,192 bits.
     - The lane bench prints the energy by supply branch and the window's energy.
   * - S1
     - With one retiming latch per mux input, pre slot 3 needs lane 0 of the next nibble while main slot 3 still needs the current one, and post slot 0 needs lane 3 of the previous nibble. No latch phase serves both, and the 40 ps left has no room for setup, edges or divider delay.
     - high
     - Bank A registers the four lanes on ck270 and bank B holds lanes 2 and 3 of the previous nibble from ck90. Each retiming latch takes the bank A master, bank A or bank B output that has held its bit longest about its closing edge, which leaves at least 54 ps of setup and 53 ps of hold at every corner (benches/ffemux.sp).
     - benches/ffemux.sp at ss and ff, and the lane bench at every corner.
   * - S2
     - With the 200 ohm resistor open, the pull-up code walks to 0 and rests there. A code at a rail moves less than a dithering one, so it can count as settled, tap search starts before the rail flag, and link_ready rises with the legs at about 63 ohm.
     - high
     - A code held at a rail never counts as settled, so the calibration time-out fires, and link_ready stays low on any calibration error.
     - Pending: the sequencer and its cocotb case with rext open (logic).
