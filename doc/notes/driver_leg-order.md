# Order of the legs at the conduction level

Every switch gate is driven from d in one stage. The device that turns a switch off is slvt and wider than the device that turns the opposite switch on, so on each edge of d the gate of the switch that turns off moves first. Where the isolated-bit swing at ss with doubled wire loads allows it, the turn-on device is lvt. Its threshold is about 60 mV above that of an slvt device (phig 4.307 against 4.247 for the n device and 4.868 against 4.928 for the p device in the kit's cards), so on a slow edge of d it starts to conduct later than the slvt turn-off device, without more load on d. The datapath bench reads the lead where a switch starts to conduct, below 0.7 of the supply on a p gate and above 0.3 on an n gate, and at half supply. On the commits named in this note it printed the first as leg_order_min_ps and the second as leg_order_mid_ps. It now prints the lead at half supply as leg_order_min_ps, which the rows leg_order and routing_leg_order hold at 0 ps or more, and the lead at the conduction level as leg_order_on_min_ps.

The pull-up gates of legs 1 and 0 turn on through a 2-fin d device, as the pull-down gates do. With 1 fin, gp1 reached 0.888 of the rail within half a UI for an isolated bit at ss with doubled wire loads and every leg enabled, and it now reaches 0.969 to 0.983.

## Sizes

Only the devices below changed. The load on d grew from 83 to 89 fins.

| Gate | Device | Role | Before | After | Reason |
|---|---|---|---|---|---|
| gp4 | Npg4 | turn-off | 14 slvt | 16 slvt | leads the lvt turn-on of gn4 |
| gn4 | Nph4 | turn-on | 6 slvt | 7 lvt | later start, 7 fins keep gn4 at 0.917 of the rail at ss, wireload 2 |
| gp3 | Npd3 | turn-off | 6 slvt | 7 slvt | leads the lvt turn-on of gn3 |
| gn3 | Npd3n | turn-on, d device | 4 slvt | 4 lvt | later start |
| gn3 | Nps3n | turn-on, static | 10 | 14 | restores the edge of the lvt stack without load on d |
| gn2 | Npd2n | turn-on, d device | 3 slvt | 3 lvt | later start |
| gp1 | Nnd1 | turn-on, d device | 1 slvt | 2 lvt | swing of gp1, lvt for a later start |
| gp1 | Nns1 | turn-on, static | 3 | 4 | twice the d device, as in the gn1 stack |
| gn1 | Npd1n | turn-on, d device | 2 slvt | 2 lvt | later start |
| gn1 | Nnd1n | turn-off | 3 | 2 | as wide as the lvt turn-on of gp1, saves a fin on d |
| gp0 | Npd0 | turn-off | 2 slvt | 3 slvt | leads the 2-fin turn-on of gp0's stack |
| gp0 | Nnd0 | turn-on, d device | 1 slvt | 2 lvt | as gp1 |
| gp0 | Nns0 | turn-on, static | 2 | 3 | as in the gn0 stack |
| gn0 | Npd0n | turn-on, d device | 2 slvt | 2 lvt | later start |

The turn-on devices of gp4, gp3 and gp2 keep their sizes and slvt. In the diagnostic deck described under Attempts, at ss with doubled wire loads, gp4 reached 0.898 of the rail with Nng4 in lvt, and gp3 reached 0.897 with Nnd3 in lvt even beside a 14-fin static partner. A 2-fin lvt d device with a 10-fin static partner left gn2 at 0.864.

## Figures

From `python3 -m benches.datapath --corner C` and `python3 -m benches.datapath --corner ss --set wireload=2`, schematic, every leg enabled (codes 15 and 15), pre 1 and post 4, 1 ps step limit, on commit 7dfc728.

| Figure | tt | ss | ff | ss, wireload 2 |
|---|---|---|---|---|
| swing_worst (node) | 0.959 (s15_n_gp3) | 0.920 (pre_x) | 0.967 (s15_p_gp3) | 0.904 (s0_y) |
| tap_spread_ps | 1.83 | 4.36 | 1.36 | 6.75 |
| leg_order base, leg3, leg2, leg1, leg0 (ps) | −2.44, −1.92, −1.74, −1.16, −0.50 | −2.95, −2.35, −2.17, −1.43, −0.29 | −2.38, −1.80, −1.58, −1.16, −0.53 | −2.87, −2.29, −2.28, −1.54, −0.78 |
| leg_order_min_ps | −2.44 | −2.95 | −2.38 | −2.87 |
| leg_order_mid_ps | 1.57 | 2.63 | 0.93 | 2.90 |
| slot_width_min_ps to slot_width_max_ps | 40.19 to 41.86 | 40.01 to 42.02 | 40.08 to 41.79 | 39.98 to 42.12 |
| slot_overlap_ps, slot_gap_ps | 1.66, 0 | 1.97, 0 | 1.57, 0 | 1.93, 0 |
| slot_width_on_min_ps to slot_width_on_max_ps | 44.02 to 46.13 | 45.45 to 48.08 | 43.06 to 45.08 | 46.07 to 48.81 |
| slot_overlap_on_ps, slot_gap_on_ps | 6.04, 0 | 8.27, 0 | 4.92, 0 | 8.94, 0 |
| mux_pre_energy_fj_per_bit | 88.05 | 74.42 | 109.90 | 80.56 |
| bench_cpu_s | 354.7 | 336.8 | 396.4 | 365.3 |

The same runs on commit b74a96e, before the change, gave the figures below. The slot pulses come from mux4 and did not change.

| Figure | tt | ss | ff | ss, wireload 2 |
|---|---|---|---|---|
| swing_worst (node) | 0.962 (s15_n_gp3) | 0.920 (pre_x) | 0.968 (s15_p_gp3) | 0.888 (s15_p_gp1) |
| tap_spread_ps | 1.91 | 4.33 | 1.48 | 6.67 |
| leg_order base, leg3, leg2, leg1, leg0 (ps) | −3.98, −3.75, −2.93, −1.53, −2.55 | −4.95, −4.74, −3.70, −1.88, −3.35 | −3.57, −3.28, −2.51, −1.28, −2.09 | −4.95, −4.88, −3.97, −2.18, −4.19 |
| leg_order_mid_ps | −0.01 | 0.56 | −0.27 | 0.86 |
| mux_pre_energy_fj_per_bit | 87.32 | 74.03 | 109.06 | 80.28 |
| bench_cpu_s | 432.1 | 394.8 | 503.0 | 446.3 |

The lead at half supply is now positive at every corner, and the smallest lead at the conduction level is 1.2 to 2.1 ps better, but still negative on every leg. The mux and pre-driver supplies draw 0.73 fJ a bit more at tt (0.8%). The six extra fins on d cost the tap selector outputs 0.006 of the rail at ss with doubled wire loads (s0_y 0.910 before, 0.904 after) and 0.08 ps of tap spread there, while the spread at tt and ff fell. The 2-fin d devices of gp1 and gp0 alone gave 6.82 ps (diagnostic deck below).

## Why the lead stays negative

Both devices of a gate switch on the same edge of d, and at ss with doubled wire loads that edge is slow. The tap selector outputs take 21 to 25 ps from 10% to 90% of the supply, and an isolated bit is 36.3 ps wide at half supply. On every edge the gate that turns off must travel 70% of the rail before the gate that turns on has travelled 30%. The worst edge is the fall of d, where gp rises through a p device against gn, which also rises through a p device. Sizing and thresholds move the start of the turn-on edge, but a weaker or later turn-on device also settles later, and an isolated bit on a switch gate then misses 0.9 of the rail within half a UI. Of the variants that kept the swing at ss with doubled wire loads, the committed one comes closest, 2.4 to 3.0 ps short of a zero lead. Every variant that came within about 1 ps of a zero lead lost the swing at ss with doubled wire loads, and most of them drew 11 to 37% more energy.

Gating each turn-on by the opposite gate adds that gate's turn-off edge and an inverter to the turn-on path, 9 to 12 ps at ss with doubled wire loads, ahead of a turn-on stack of two devices. Buffering d inside the pre-driver sharpens every gate edge and takes about 80 fins off d, but the two inverters that then drive the gate devices cost 21% of the mux and pre-driver energy at tt (attempt 3).

## Attempts

The first three attempts were run through the datapath bench at ss with doubled wire loads (`python3 -m benches.datapath --corner ss --set wireload=2`, schematic, the cells of commit 7dfc728 with the trial pre-driver in place of cells/predrv.sp, given to the bench through SIGNOFF_NETLIST, not committed). Each trial includes the 2-fin d devices of gp1 and gp0.

| Attempt | Change | swing_worst (node) | tap_spread_ps | leg_order_min_ps | leg_order_mid_ps | mux_pre_energy_fj_per_bit |
|---|---|---|---|---|---|---|
| 1, sizing | turn-off devices 1.5 to 2 times as wide (gp4 21, gn4 15, gp3 9, gn3 8, gp2 and gn2 6, gp1 and gn1 5, gp0 and gn0 4 fins) | 0.832 (s1_n_gn4) | 8.49 | −1.07 | 5.03 | 89.35 |
| 2, gated turn-on | each turn-on stack in series with a device driven by an inverter of the opposite gate | 0.468 (s1_n_gn0) | 6.84 | 2.51 | no reading | not read |
| 3, buffered d | two inverters (4p/3n, 12p/9n) ahead of the gates of attempt 1, with the base turn-on devices and the d device of the gn3 stack 1 fin narrower | 0.895 (s15_p_gn4) | 4.84 | −0.57 | no reading | 105.56 at tt |

The bench took 339.6 s, 480.2 s and 381.0 s of CPU time for these runs. In attempt 2, gn0 never reached half supply, so the bench stopped before the lead at half supply and the energy. In attempt 3 the bench stopped on the lead at half supply because gnn4 of the main slice crossed half supply at 362.9 ps, before the start of the bench's window at 370 ps, and its gpn4 at 371.9 ps, after it. The same cell at tt (`python3 -m benches.datapath --corner tt`, 450.6 s) gave a swing of 0.941, a tap spread of 1.34 ps, a lead of −0.65 ps at the conduction level and 2.86 ps at half supply, and 105.56 fJ a bit against 87.32 fJ.

The other variants were compared in a diagnostic deck of three slices (pre, main and post), each with its own pads at a sixteenth of the pad load, driven by the streams that the datapath bench wrote on commit b74a96e at the same corner (not committed, schematic). On the cells of b74a96e the deck gave a smallest swing of 0.885 against the bench's 0.888, conduction leads within 0.25 ps of the bench and the same tap spread. Its energy covers the six pre-drivers and three tap selectors of the deck. Every row after the first includes the 2-fin d devices of gp1 and gp0. At ss with doubled wire loads:

| Variant | Smallest gate swing (gate) | Tap selector output swing | tap spread | Smallest lead, conduction | Energy |
|---|---|---|---|---|---|
| cells of b74a96e | 0.885 (gp1) | 0.912 | 6.67 ps | −4.73 ps | 12.75 fJ |
| 2-fin d devices of gp1 and gp0 only | 0.923 (gp3) | 0.908 | 6.82 ps | −5.10 ps | 12.88 fJ |
| every turn-on device lvt, sizes as before | 0.877 (gn4) | not read | 6.78 ps | −2.98 ps | 12.38 fJ |
| every turn-on device rvt, sizes as before | 0.780 (gn4) | not read | 6.70 ps | −0.60 ps | 11.85 fJ |
| every turn-on device rvt, 1.5 times as wide | 0.872 (gn4) | not read | 7.44 ps | −3.22 ps | 12.85 fJ |
| base turn-on through a pass device on the opposite gate, 2-fin tail device, other legs unchanged | 0.653 (gn4) | not read | 6.80 ps | +0.22 ps on the base leg | 12.97 fJ |
| turn-on devices on a buffered copy of d, turn-off devices on d | 0.780 (gp3) | not read | 5.97 ps | +2.64 ps | 17.45 fJ |
| d buffered by two inverters, gate devices as before | 0.930 (gp3) | not read | 4.84 ps | −4.83 ps | 14.55 fJ |
| three stages, turn-on gates self-timed on the base gates | 0.705 (gn4) | not read | 4.84 ps | no reading | 14.91 fJ |
| as committed | 0.909 (gn4) | 0.905 | 6.75 ps | −2.68 ps | 12.80 fJ |

The pass device holds the gate that turns on one threshold behind the opposite gate, which orders the legs at the conduction level by itself, but it cannot finish the edge, and a tail device weak enough to keep the order cannot finish it within half a UI. Turn-on devices on a buffered copy of d fight the turn-off devices for the buffer's delay on every other edge, which costs 37% of the energy. The buffered d of the eighth row also brings the tap spread at the routing corner under 5 ps, for 13% more energy in the deck than the second row.

## Signoff run

In the signoff run in .ci/run on a clean clone of 2475486 (schematic, every leg enabled, with the complementary streams), the lead at half supply was 1.56, 2.65 and 0.94 ps at tt, ss and ff and 2.94 ps at ss with doubled wire loads, and at the conduction level −2.41, −2.94, −2.38 and −2.85 ps, on the base leg at every corner. The lead at the conduction level stays open in signoff/pending (leg_order_on).
