# Lane edges against the bank a masters at ss

The bank a masters (xam0 to xam3) are transparent while c90 is high and hold the lanes from c90 falling. The serialiser moves its lanes on each ck0_local rising edge, through the divider output ck_div2 and the stage 2 mux2. main0 and pre0 take the masters on c180, and pre3 took m0 on c90.

## Cause

With junction areas on every device, the lane edges at ss came 72.6 ps to 93.1 ps after ck0_local (53.0 ps to 65.2 ps at tt), and the delay of a latch from d to q grew to 35 ps to 37 ps at ss. A lane edge then reached its master as little as 32.4 ps before c90 fell, so m0 crossed mid-supply about 2 ps after the latch had closed. The latch settled slowly through its keeper, and m0 was still at 0.19 V 15 ps after the edge. main0, which closes on c180 falling 40 ps later, started to follow m0 and was then pulled back to the old bit by its keeper. That is the slot 0 error seen on main and at the near end.

pre3 had the worse path. It takes m0 on the same c90 phase, so it needed two latch delays between the lane edge and c90 falling, and m0 crossed at best 1.9 ps before that edge. The pre stream carried 14 errors in 100 bits, which a single pre slice does not show at the pad.

These figures come from the deck of benches/lane.py at ss (and at tt for comparison) rerun with the internal nodes written, and from a shorter deck of the serialiser, ffemux and sixteen tap selectors driven by the lane's own sources. The shorter deck gave the same timing as the lane to 0.1 ps at about a third of its cost. Neither diagnostic deck is committed. The retiming bench with the serialiser's own timing (design review L4) came later and is described at the end. All are from the schematic.

## Fix

| Change | Before | After |
|---|---|---|
| div2, every device | rvt | slvt |
| mux2, every device | rvt | slvt |
| input of xrp3 (pre3) in ffemux | m0 | lane0 |

The slvt divider and mux move the lane edges about 30 ps earlier at ss. pre3 now takes lane0 directly, so it needs one latch delay. Its hold is 40 ps plus the serialiser delay, which no corner brings near zero. In the shorter deck at ss:

| Run | Change | Lane edges after ck0_local | Lane to c90 falling, least | Errors on main, pre, post in 100 bits |
|---|---|---|---|---|
| base | none | 72.6 ps to 93.1 ps | 32.4 ps | 1, 14, 0 |
| pre3 | pre3 from lane0 | 72.6 ps to 95.2 ps | 30.3 ps | 2, 1, 2 |
| slvt | slvt div2 and mux2 | 44.8 ps to 57.9 ps | 67.2 ps | 0, 1, 0 |
| both | both | 44.8 ps to 59.4 ps | 65.7 ps | 0, 0, 0 |

With the slvt cells alone m0 was clean, but pre3 through m0 still crossed only 30.7 ps before c90 fell, which is less than a latch delay.

## Lane results

The lane bench was run as `python3 -m benches.lane --corner CORNER --codes 32,PU,PD,1,4`, with the codes and taps fixed (trim 32, pre 1, post 4) and 127 PRBS7 bits compared.

| Corner | pu_code, pd_code | Bit errors | Eye height | Eye width | Latency, measured and predicted |
|---|---|---|---|---|---|
| ss | 14, 12 | 0 | 63.4 mV | 0.55 UI | 59.10 UI, 58.86 UI |
| tt | 7, 7 | 0 | 120.3 mV | 0.825 UI | 59.09 UI, 58.56 UI |
| ff | 1, 3 | 0 | 131.0 mV | 0.825 UI | 58.99 UI, 58.41 UI |
| ss, wireload 2 | 14, 12 | 38 | closed (−210.6 mV) | 0 | 59.07 UI, 59.01 UI |

The energy at tt is 0.2886 pJ/bit, of which the serialiser takes 0.0034 pJ/bit. The faster second divider moves clk_ser about 0.5 UI earlier against the retiming clocks, so the measured latency now sits 0.24 UI to 0.58 UI above the pipeline's prediction.

The eye at ss is limited by intersymbol interference after a run of equal bits, as at tt, but it is about half the tt eye. In the shorter deck at ss with both changes the crossings of each stream spread over 5.9 ps and those of a tap selector output over 9.9 ps, so the mux and tap selector edges are the next place to look for eye width at ss.

With the mux and pre-driver wire loads doubled (`--set wireload=2`) the lane still fails, with 38 errors. In the shorter deck with the same loads main, pre and post carry no error and the retiming margins do not move, but the output of a tap selector misses an isolated bit after a run of equal bits at the same 14 bits where the pad does. That failure is in the tap selector, not in the retiming.

## Block benches

The serialiser bench (benches/ser16to4.sp, schematic) before and after the slvt cells:

| Corner | Lane errors | Lane edges after ck0, before | Lane edges after ck0, after | Power, before and after |
|---|---|---|---|---|
| ss | 0 | 70 ps to 89 ps | 43 ps to 55 ps | 79.5 uW, 88.5 uW |
| tt | 0 | 51 ps to 62 ps | 33 ps to 41 ps | 91.1 uW, 99.5 uW |
| ff | 0 | 40 ps to 48 ps | 28 ps to 34 ps | 108.2 uW, 118.8 uW |

The start-up bench still starts clk_ser on the 9th ck0 edge at tt, ss and ff, after 1520 ps, 1545 ps and 1505 ps. The ffemux bench then drove ideal lanes and took pre3's setup and hold against m0, so its figures did not move. It now runs behind the serialiser (below).

## Retiming bench with the serialiser's timing

benches/ffemux.sp places ser16to4, with its reset synchroniser and dividers, in front of ffemux, connected as in thrisk_tx. The clocks, rst_n and ser_d are driven as in the lane bench (100 ohm clock sources with 15 ps edges, rst_n released at 130 ps through 1 kohm, ser_d through 500 ohm with 20 ps edges), and eight PRBS7 words are launched 100 ps after the expected clk_ser edge. The streams are read in the middle of each slot. Bit 0 is placed at the pipeline latency that the lane predicts (15.2 UI after the first clk_ser edge) instead of at the lag with the fewest errors, so a stream shifted by a bit fails. main is compared with x[n], pre with x[n+1] and post with x[n−1] in the same slot, and each retiming latch's setup and hold are taken at its own input against its closing edge, pre3 at lane0.

The runs were `python3 -m benches.deck benches/ffemux.sp --corner CORNER` (the deck that `make bench B=ffemux` runs), on the schematic, with 126 bits compared at each corner.

| Corner | Lane edges after ck0_local | Worst setup | Worst hold | pre3 setup, hold | Errors (main, pre, post) | Latency | Single bits at main | CPU |
|---|---|---|---|---|---|---|---|---|
| tt | 34.8 ps to 44.7 ps | 55.4 ps (pre1) | 62.8 ps (post0) | 78.1 ps, 72.9 ps | 0, 0, 0 | 15.25 UI | 39.3 ps to 40.4 ps | 202 s |
| ss | 45.2 ps to 60.1 ps | 46.3 ps (pre1) | 71.4 ps (post2) | 64.5 ps, 81.7 ps | 0, 0, 0 | 15.07 UI | 35.3 ps to 42.9 ps | 169 s |
| ff | 28.7 ps to 36.1 ps | 61.0 ps (pre1) | 57.4 ps (post0) | 86.0 ps, 67.4 ps | 0, 0, 0 | 15.33 UI | 39.3 ps to 40.7 ps | 211 s |

The first lane's review expected 34 ps of setup at pre3 at ss. That figure belongs to pre3 fed from m0, with the lanes 52 ps to 66 ps after ck0_local behind the rvt divider and mux2. With lane0 at its input and the slvt cells, pre3 keeps 64.5 ps at ss. The least setup at every corner is at the slot 1 latches (main1, pre1, post1), whose inputs come from bank a slaves that open on the same c270 rise on which these latches open, so their setup is the 80 ps of c270 high less the slave's delay. The least hold is at the slot 0 and slot 2 latches, and it is least at ff, where the banks are fastest. The spread of single bits at ss comes from the mux4 output, as in the crossed-corner runs.
