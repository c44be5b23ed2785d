Thrisk datasheet
================

Thrisk is a 25 Gb/s NRZ transmitter slice on the ASAP7 predictive FinFET models, for 0.7 V ±5% and 0 to 100 °C. A 16-slice source-series-terminated driver with a three-tap FFE drives the pads, and a replica of four slices, an off-chip 200 Ω resistor and a StrongARM comparator hold every leg at 50 Ω in traffic. The block diagram, the ports of thrisk_tx and thrisk_digital, and the register map are given in the README. Every figure below names the run that made it and whether it comes from the transistor schematic or from the model. No analog layout is drawn on ASAP7, so no figure comes from an extracted layout.

Output impedance
----------------

The legs are calibrated by the logic's loop, which steps the pull-up code against rext and the pull-down code against the pull-up replica, one step an update, and then dithers between two adjacent codes. The impedance of each leg is taken at the worse code of its dither pair.

The zout bench (``python3 -m benches.zout``, run by signoff at each corner and temperature end) takes 16 fixed mismatch seeds with 10 mV one-sigma threshold offset on every transistor. For each seed one ngspice session on the zcal block trims the comparator at the other temperature end, as the die may have heated or cooled since bring-up. The trim is the 6-bit successive approximation of the logic with both comparator inputs on VS/2, one settled decision a step from a DC start, which stands for the majority of 15 because the simulation is noise-free. At the bench temperature the session finds the pull-up dither pair against rext and the pull-down pair at each of the two pull-up codes. DC operating points predict each flip and comparator decisions confirm it. The 16-slice driver is then solved in the bench load (100 Ω differential, 150 fF pads) with the same seed at every code of the pairs, with data high and low, and a 100 µA step into txp separates each leg's small-signal impedance from the load.

The figures below are from the transistor schematic, printed by the zout bench in ``signoff run signoff/thrisk.toml`` in .ci/run on a clean clone of the circuits as committed with the re-centred legs. The limit is 50 Ω ±15% (42.5 to 57.5 Ω) for every leg. Codes are the range of the dither pairs over the 16 seeds.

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
     - 46.93 Ω
     - 52.36 Ω
     - 6 to 8
     - 6 to 9
     - 23 to 34
     - met
   * - tt, 100 °C
     - 47.62 Ω
     - 52.82 Ω
     - 7 to 9
     - 6 to 9
     - 23 to 34
     - met
   * - ss, 0 °C
     - 48.30 Ω
     - 52.91 Ω
     - 11 to 13
     - 10 to 13
     - 23 to 34
     - met
   * - ss, 100 °C
     - 47.81 Ω
     - 52.21 Ω
     - 12 to 14
     - 11 to 14
     - 23 to 35
     - met
   * - ff, 0 °C
     - 47.23 Ω
     - 53.42 Ω
     - 2 to 3
     - 1 to 4
     - 23 to 34
     - met
   * - ff, 100 °C
     - 47.91 Ω
     - 54.17 Ω
     - 2 to 4
     - 1 to 4
     - 23 to 34
     - met

The pull-down sets the lowest and highest leg at most corners, because it follows the pull-up replica's dither pair as well as its own. At ss 100 °C a seed's pull-up pair reaches codes 13 and 14 and at ff a pull-down pair reaches 1 and 2, one step from a rail, while the unquantised codes without mismatch keep at least 1.9 steps to each rail (benches/replica.py, row code_margin). The bench costs 11 to 13 CPU minutes a temperature end in CI, where it shares the machine with the other benches.

Routing
-------

ASAP7 draws no analog layout, so the cost of routing is estimated by doubling the wire load on every net of the muxes and pre-drivers (corner parameter wireload 2), which is where the lane's timing is tightest. Both columns below are at the slow corner (ss, 0.665 V, 100 °C, resistors +15%), from the transistor schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Wireload 1
     - Wireload 2
     - Run
   * - Bit errors in 127 compared PRBS7 bits
     - 0
     - 0
     - 38
     - lane
   * - Far-end eye height
     - at least 30 mV
     - 61.2 mV, met
     - closed (−211.8 mV), not met
     - lane
   * - Far-end eye width
     - at least 0.5 UI
     - 0.55 UI, met
     - 0 UI, not met
     - lane
   * - Energy per bit
     - at most 0.5 pJ/bit at tt
     - 0.285 pJ/bit
     - 0.263 pJ/bit
     - lane
   * - Lowest and highest leg, 0 °C, 16 seeds
     - 42.5 to 57.5 Ω
     - 48.30, 52.91 Ω, met
     - 48.30, 52.91 Ω, met
     - zout
   * - Lowest and highest leg, 100 °C, 16 seeds
     - 42.5 to 57.5 Ω
     - 47.81, 52.21 Ω, met
     - 47.81, 52.21 Ω, met
     - zout

The figures are from ``signoff run signoff/thrisk.toml`` in .ci/run on a clean clone (transistor schematic; the lane compares 127 bits, which prove no low error rate). With the wire loads doubled the lane fails: an isolated bit after a run of equal bits no longer reaches the far end, so the eye closes and 38 bits are wrong. The lane at ss sits close to this edge already at wireload 1, where the tap selector and pre-driver chain at 100 °C sets the eye (design notes ffemux_lane-setup and driver_predrv-scaling). The impedance does not move with the wire load, because the calibration settles from DC operating points and the wire loads are capacitances. The energy reads lower at wireload 2, mostly in the pre-drivers (0.059 against 0.092 pJ/bit), which fits the missing bits leaving fewer transitions there; that reading was not examined further. The routing rows are stretch rows of the specification, printed and recorded, and they gate nothing.
