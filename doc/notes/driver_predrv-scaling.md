# Pre-driver scaled to the re-centred legs

The re-centred legs (see the note Leg code range) have switches about 1.42 times as wide as before, while the pre-drivers kept their sizes. At ss the slow turn-on edges of the base gates (gp4 falling, gn4 rising) then took 22 ps from 20% to 80%, against 16.6 ps on the first legs, and the pad edge grew from 12.2 ps to 14.0 ps. The lane at ss still had no bit errors, but its far-end eye fell from 63.4 mV and 0.55 UI to 47.0 mV and 0.50 UI.

## Cause

Scaling the rvt switch drivers by 1.4 times brought the pad edge at ss only to 13.2 ps, and it raised the load on the pre-driver input d from 61 to 91 fins. The tap selector output y then settled more slowly, and in the lane its crossings moved more with the pattern. The tap selector output is the main place where the load on d costs eye. A larger y stage speeds y but loads the 5-fin buffer ahead of it, and that buffer's node (ymid) already carries most of the selector's pattern-dependent jitter.

A trial with base drivers three times larger (gp4 and gn4 edges of about 7 ps at ss) gave a pad edge of 12.5 ps at ss. With these legs the pad edge at ss cannot come much below that through the pre-driver, because the pad also charges the drain capacitance of the larger switches through their resistors.

## Fix

Every device that switches with d is now slvt, so the switches get their edges back with a smaller load on d than rvt drivers would need. The devices that only hold a disabled branch off and the pull-down enable inverters stay rvt.

| Gate | Switch | Before (rvt) | After (slvt) |
|---|---|---|---|
| gp4 | 78 p fins | 12p/5n | 14p/6n |
| gn4 | 57 n fins | 5p/8n | 6p/10n |
| gp3 | 28 p fins | p 4, n stack 3 and 3 | p 6, n stack 3 on d and 8 static |
| gp2 | 14 p fins | p 2, n stack 2 and 2 | p 3, n stack 2 on d and 4 static |
| gp1 | 7 p fins | p 2, n stack 1 and 2 | p 2, n stack 1 on d and 3 static |
| gp0 | 4 p fins | p 1, n stack 1 and 1 | p 1, n stack 1 on d and 2 static |
| gn3 | 21 n fins | n 3, p stack 3 and 3 | n 4, p stack 3 on d and 8 static |
| gn2 | 10 n fins | n 2, p stack 2 and 2 | n 3, p stack 2 on d and 4 static |
| gn1 | 5 n fins | n 1, p stack 2 and 2 | n 2, p stack 1 on d and 3 static |
| gn0 | 3 n fins | n 1, p stack 1 and 1 | n 1, p stack 1 on d and 2 static |

The static device of each trim stack is wider than its partner on d, so the stack turns on nearly as fast as a single device of the d width while d sees only the narrow one. The load on d is 72 fins. The tap selector's output stage keeps its 10p/7n size, because 12p/8n cost 2.4 mV of eye at ss (below).

The trial runs below are from the schematic. The pad edge is from benches/driver.sp at code 7 and ss. The lane eyes come from the deck of benches/lane.py at ss with the codes fixed at 32,14,12,1,4, rerun with internal nodes written (a diagnostic script, not committed). That script gave the same 63.4 mV as the lane bench for the first legs. Its run of the committed sizes had slvt holding devices in the trim gates, and the lane bench with the committed rvt holders gave the same 61.2 mV.

| Pre-driver | Tap selector output | Load on d | Pad edge at ss | Lane eye at ss |
|---|---|---|---|---|
| rvt as before, first legs | 10p/7n | 61 fins | 12.2 ps | 63.4 mV, 0.55 UI |
| rvt as before | 10p/7n | 61 fins | 14.0 ps | 47.0 mV, 0.50 UI |
| rvt, 1.4 times | 15p/10n | 91 fins | 13.2 ps | not run |
| slvt, sizes as before | 10p/7n | 61 fins | 13.0 ps | 60.6 mV, 0.55 UI |
| slvt, 1.4 times, wide static partners | 12p/8n | 84 fins | 12.5 ps | 57.2 mV, 0.55 UI |
| slvt, as committed | 12p/8n | 72 fins | 12.7 ps | 58.8 mV, 0.55 UI |
| slvt, as committed | 10p/7n | 72 fins | 12.7 ps | 61.2 mV, 0.55 UI |

The slow-on and fast-off order of the legs is kept. With every branch enabled (codes 15, benches/driver.sp with the gates written, a diagnostic deck not committed) every gn gate crosses half the supply before its gp gate when the legs turn one way, and every gp gate before its gn gate when they turn back. The one exception is the 1x branch, where gp0 rises 0.2 ps to 0.45 ps after gn0, as it did before within 0.6 ps.

| Corner | gn falls ahead of gp | gp rises ahead of gn | Slowest gate edge, 20% to 80% |
|---|---|---|---|
| tt | 0.4 ps to 3.5 ps | −0.45 ps to 2.6 ps | 12.5 ps |
| ss | 0.9 ps to 5.4 ps | −0.21 ps to 4.2 ps | 16.7 ps |

## Results

benches/driver.sp at code 7 (`python3 -m benches.deck benches/driver.sp --corner CORNER`, schematic), before and after the change, both on the re-centred legs:

| Corner | Figure | Before | After |
|---|---|---|---|
| ss | swing | 605.6 mVppd | 605.6 mVppd |
| ss | pad edge, 20% to 80% | 14.0 ps | 12.7 ps |
| ss | driver supply | 2350 µW | 2416 µW |
| ss | pre-driver supply | 1810 µW | 2079 µW |
| tt | swing | 696.5 mVppd | 696.5 mVppd |
| tt | pad edge, 20% to 80% | 11.8 ps | 11.2 ps |
| tt | driver supply | 3010 µW (0.120 pJ/bit) | 3050 µW (0.122 pJ/bit) |
| tt | pre-driver supply | 2249 µW (0.090 pJ/bit) | 2492 µW (0.100 pJ/bit) |

The pulse bench at ss (`python3 -m benches.pulses --corner ss --codes 14,12`, schematic) gives a near-end peak of 666.7 mV against 644.7 mV before, and a far-end peak of 235.4 mV against 225.4 mV (slot 0). The isolated bit now reaches the full swing. The model's eye of the lane's 127 bits at pre 1 and post 4, taken from these pulses, is 103.8 mV, the same as with the first legs.

The lane bench was run with the codes and taps fixed (`python3 -m benches.lane --corner CORNER --codes 32,PU,PD,1,4`, schematic, 127 PRBS7 bits):

| Corner | pu_code, pd_code | Bit errors | Eye height | Eye width | Energy |
|---|---|---|---|---|---|
| ss, before | 14, 12 | 0 | 47.0 mV | 0.50 UI | 0.267 pJ/bit |
| ss, after | 14, 12 | 0 | 61.2 mV | 0.55 UI | 0.285 pJ/bit |
| tt, after | 7, 7 | 0 | 109.4 mV | 0.775 UI | 0.316 pJ/bit |

The pre-driver share of the lane's energy at ss rose from 0.078 pJ/bit to 0.092 pJ/bit. At tt the pre-drivers take 0.101 pJ/bit and the driver 0.170 pJ/bit of the 0.316 pJ/bit.

The tt eye was 120.3 mV and 0.825 UI on the first legs (Lane edges against the bank a masters at ss, Lane results, not rerun here). The lane deck with its nodes written gave 107.5 mV and 0.75 UI at tt for the re-centred legs with the old pre-driver, so the loss at tt comes with the legs, and the new pre-driver recovers 1.9 mV of it.

## What limits the eye at ss

The eye width is back at 0.55 UI, and the eye height is 2.2 mV short of the first legs. The linear part of the response has fully recovered, since the model's eye from isolated pulses equals that of the first legs. The remaining loss is pattern-dependent timing. The table gives the spread of the crossings over the compared bits against the bit grid, from the lane deck with its nodes written (slice 7, a main slice, at ss).

| Node | First legs, old pre-driver | New legs, as committed | New legs, 12p/8n selector output |
|---|---|---|---|
| main (mux4 output) | 5.6 ps | 5.6 ps | 5.6 ps |
| mainb (selector input inverter) | 7.3 ps | 7.3 ps | 7.2 ps |
| ysel (polarity gate output) | 8.7 ps | 8.7 ps | 8.7 ps |
| ymid (5-fin buffer) | 9.2 ps | 9.4 ps | 9.9 ps |
| y | 10.2 ps | 10.8 ps | 11.4 ps |
| gp4 | 9.8 ps | 10.1 ps | 10.6 ps |
| pads, differential | 5.7 ps | 6.0 ps | 6.3 ps |
| far-end eye | 63.4 mV | 61.2 mV | 58.8 mV |

The streams leave the mux4 with 5.6 ps of spread. With the lanes driven by ideal sources through 500 Ω, as in the pulse bench (a diagnostic deck of the ffemux and driver, not committed), main spread over 3.4 ps, so about 2 ps appear only with the serialiser's lanes. The tap selector's stages before its output stage grow the spread to 9.4 ps at ymid. An isolated bit on main reaches only 0.62 V at ss, and each following stage takes about a bit to settle, so each adds to the error. The output stage and the pre-driver add the last 0.3 ps to 0.6 ps against the first legs, and a larger output stage adds more. On the 84-fin trial, widening the short-path polarity gates to 2 fins lowered the spread at the pads from 6.6 ps to 5.6 ps but skewed y against yb by 2.7 ps, and the eye fell from 57.2 mV to 54.8 mV. Further eye at ss has to come from the mux4 output and the front of the tap selector, neither of which was changed here.
