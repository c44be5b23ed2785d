# mux4 slot pulses overlapped where the gates conduct

A transmission gate of mux4 starts to conduct when its n gate rises above 0.3 of the supply or its p gate falls below 0.7 of it. Each slot pulse came straight from a nand or a nor of two phases. Their edges took 15 to 19 ps (10 to 90%) at ss with doubled wire loads, because the phases themselves took 25 ps there, so a pulse 40 to 42 ps wide at half supply was 46 to 49 ps wide at the conduction level. Neighbouring slots overlapped there by up to 9 ps, and two data inverters fought on x for up to a quarter of a UI. At half supply the overlap was under the 2 ps limit at every corner.

## Fix

Each pulse now comes from its nand or nor through an inverter, which drives the transmission gates with a sharp edge. The n-gate pulse of slot k is the nand of c(k*90) and c(k*90-90) through the inverter, and the p-gate pulse the nor of the other two phases through its own inverter, so both keep the same number of stages. The three muxes take their phases from four clock buffers of their own in ffemux. The gates load each phase with 24 fins a mux against 38 before.

| Device | Fins | Reason |
|---|---|---|
| nand series pair (n) | 3 and 3 | opens the n-gate pulse |
| nand holding p | 2 | delays the opening edge, 0.5 ps less overlap |
| nand closing p | 4 | 5 fins took 3 ps off the pulse |
| n-gate pulse inverter | 4 p, 4 n | 3 and 3 fins gave 0.8 ps more overlap |
| nor series pair (p) | 4 and 4 | opens the p-gate pulse |
| nor holding n | 1 | minimum |
| nor closing n | 3 | 4 fins took 3.5 ps off the pulse |
| p-gate pulse inverter | 6 p, 5 n | 6 and 6 fins gave 0.7 ps more overlap, 7 and 6 fins 0.8 ps less |

The reasons are read at ss with doubled wire loads. The nand and nor set the pulse timing with steep sensitivity, because they switch on slow clock edges, so the inverter sizes were used for the last steps. The pulses were sized again when each came to drive two gates (design note "Tap selector crossing spread and the complementary streams").

## Attempts

Trial pulse generators were compared on ffemux alone with the datapath bench's clocks, lanes and bit pattern and sixteen stream-inverter loads on each stream (a diagnostic deck, not committed, schematic), at ss with doubled wire loads. That deck reproduced the datapath bench's pulse figures on b74a96e and on the first trial to 0.01 ps. A negative overlap is a gap.

| Pulse generator | Phases | Overlap at conduction level, n gates | p gates | Width at half supply |
|---|---|---|---|---|
| nand or nor alone, as on b74a96e | shared with the latches | 7.3 to 8.9 ps | 6.1 to 8.1 ps | 40.0 to 42.1 ps |
| alone, closing devices 8 n and 12 p fins | shared | 0.8 to 2.6 ps | 0.0 to 2.2 ps | 34.0 to 36.2 ps |
| alone, also 8-fin series pairs | shared | 4.0 to 5.9 ps | 4.0 to 5.9 ps | 38.1 to 40.2 ps |
| with an inverter, as now but nand holding p 1 fin | shared | 0.6 to 2.2 ps | −0.8 to 1.2 ps | 34.4 to 38.1 ps |
| with an inverter, as now | own | 0.7 to 1.5 ps | −0.4 to 0.5 ps | 35.2 to 37.0 ps |
| with two inverters, 8 to 10-fin last stage | own | 1.6 to 2.2 ps | −6.0 to −5.4 ps | 30.4 to 38.5 ps |

With larger closing devices alone the opening edges stayed at 20 to 22 ps, the phase edges slowed to 29 ps, and the overlaps of one run still spread over 1.7 to 2.2 ps. Two inverters narrowed that spread to 0.6 ps, but the middle inverter moved the pulse by about 4 ps a fin and added 4.4 fJ a bit on the mux supply.

The overlaps of one run spread because the phases were shared with the latches. The latch load moved the edges of c90 and c270 with the data by up to 0.6 ps and their duty cycle by up to 1.9 ps, and a slot closes on one phase while the next opens on another. On buffers of their own the overlaps of one run spread by 0.8 to 0.9 ps, which comes from the gate charge of the transmission gates (it depends on the bit that they pass). Between corners, a clock buffer's rising edge leads its falling edge by 0.74 ps at ss with doubled wire loads and trails it by 0.19 ps at ff. The n-gate pulses open on a rising phase and the p-gate pulses on a falling one, so the n-gate pulses overlap most at ss and the p-gate pulses most at ff.

## Results

From `python3 -m benches.datapath --corner C [--set wireload=2]`, schematic, on b74a96e (before) and de9949b (after), at a 1 ps step.

| Figure | tt | ss | ff | ss, wireload 2 |
|---|---|---|---|---|
| Overlap at conduction level, before | 6.04 ps | 8.27 ps | 4.92 ps | 8.94 ps |
| Overlap at conduction level, after | 1.53 ps | 1.41 ps | 1.65 ps | 1.54 ps |
| Gap at conduction level, after | 0.29 ps | 0.28 ps | 0.56 ps | 0.43 ps |
| Width at conduction level, after | 39.7 to 41.6 ps | 39.7 to 41.4 ps | 39.4 to 41.7 ps | 39.5 to 41.5 ps |
| Overlap at half supply, before and after | 1.66 ps, 0 | 1.97 ps, 0 | 1.57 ps, 0 | 1.93 ps, 0 |
| Gap at half supply, after | 2.79 ps | 3.99 ps | 2.46 ps | 4.80 ps |
| Width at half supply, after | 37.2 to 38.8 ps | 36.0 to 37.7 ps | 37.5 to 39.6 ps | 35.2 to 37.0 ps |
| Swing at x, before and after | 0.964, 0.965 | 0.920, 0.919 | 0.981, 0.982 | 0.907, 0.909 |
| Smallest swing, after | 0.961 | 0.919 | 0.969 | 0.901 |
| Tap selector crossing spread, before and after | 1.91, 1.73 ps | 4.33, 4.07 ps | 1.48, 1.24 ps | 6.67, 6.33 ps |
| Mux and pre-driver energy, before and after | 87.3, 89.5 fJ/bit | 74.0, 75.8 fJ/bit | 109.1, 111.7 fJ/bit | 80.3, 82.4 fJ/bit |
| Bench CPU time, after | 466 s | 417 s | 478 s | 415 s |

The routing-corner figures before are those of the 1 ps run of the bench on b74a96e. The four new clock buffers add 0.9 fJ a bit on the clock supply at tt in the diagnostic deck (6.05 against 6.95 fJ/bit), so the change adds about 3.1 fJ a bit to the lane at tt.

The pulse inverter delays the slot by about 9 ps at ss. In the retiming bench (`python3 -m benches.deck benches/ffemux.sp --corner C`, schematic, b74a96e and de9949b) the mux delay went from 45.3 to 54.3 ps at ss and from 26.7 to 31.8 ps at ff. The least setup went from 45.1 to 49.0 ps at ss and from 60.4 to 62.4 ps at ff, the least hold from 72.5 to 68.5 ps at ss and from 58.0 to 55.6 ps at ff. Every stream passed without error at tt, ss and ff, and the single bits at main are 39.6 to 40.2 ps wide at ss (39.0 to 40.6 ps before).
