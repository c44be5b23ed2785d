# Tap selector output skew

Every stream reaches one output of the tap selector through two inverters and the other output through three, because the pre and post taps are inverted and main is not. With polarity gates of 3 fins on every path and a 6p/5n cross-coupled pair against the 8p/6n output drivers, y and yb were 2.9 ps apart on the rising main edge at tt, and the delay from pre to y was 5.7 ps longer than the delay from main to y.

The polarity gate on the shorter path of each stream is now the small one (1 n fin, 2 p fins) and the gate on the longer path keeps 3 fins, so both outputs switch together before the cross-coupled pair acts. With 1-fin gates on both sides, y fell 2.4 ps after yb rose, because a and b rise through the p device of the gate. The stacked tap inverter (pre or post into tb) was slower than the main inverter, and its static p devices were widened to 16 fins. In the one-slice check (build/lean2/check.py, schematic) y and yb are at most 0.7 ps apart at tt and 1.2 ps apart at ff, and the delays from main, pre and post to y agree within 1.0 ps at tt and 2.8 ps at ss.
