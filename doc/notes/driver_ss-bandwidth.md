# Tap selector too slow for 40 ps bits at ss

In the lane at ss the tap selector output y lagged main by about 50 ps, an isolated bit on main reached only 0.43 V on y, and the crossings of y spread over about 12 ps. The single-edge checks had not shown this, because every node settled between two isolated edges. The selector had a 4-fin input inverter driving its polarity gates and 14-fin output drivers, and a 6p/5n cross-coupled pair on y and yb that the drivers had to overpower on every edge. In a PRBS7 check at ss with sixteen selectors on each stream (a diagnostic deck, not committed, schematic), y made only 47 of 63 crossings.

Resizing the rvt selector for a fan-out of about 3 per stage and moving the pair to the light mid nodes made every crossing, but y still spread over 7.8 ps on main and 10.8 ps on pre. Each rvt stage at ss left 1 to 2.5 ps of intersymbol interference, because its edges were too slow to settle within the bit, and the stacked pre/post inverter left 4 to 5 ps. Widening the static devices of that stack made it worse, because their drain capacitance sits on the shared output node.

The data path of the selector now uses slvt devices, and each of the three streams has its own plain inverter pair, so pre and post see the same path as main and a one-hot decode picks the stream at the polarity gates. The rvt p device on the short-path polarity gate balances the extra inverter of the long path, so that only a minimum cross-coupled pair is needed on the mid nodes. The pre-driver is unchanged. With 4p/3n buffers on the mid nodes the crossings of yb still spread over 2.74 ps at ss, and 3p/2n buffers, which load the polarity gates less, brought this to 2.11 ps. In the same check at ss the crossings of y and yb now spread over at most 2.11 ps for main, pre and post slices, about 1.4 ps of which is already on the stream, y and yb are at most 0.54 ps apart, and the delays from main, pre and post agree within 0.25 ps. The selector has 58 devices instead of 40, 22 of them minimum-size static decode devices.
