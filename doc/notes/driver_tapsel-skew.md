# Tap selector output skew

Every stream reaches one output of the tap selector through two inverters and the other output through three, because the pre and post taps are inverted and main is not. With polarity gates of 3 fins on every path and a 6p/5n cross-coupled pair against the 8p/6n output drivers, y and yb were 2.9 ps apart on the rising main edge at tt, and the delay from pre to y was 5.7 ps longer than the delay from main to y.

The polarity gate on the shorter path of each stream was then made the small one (1 n fin, 2 p fins) and the gate on the longer path kept 3 fins, so both outputs switched together before the cross-coupled pair acted. With 1-fin gates on both sides, y fell 2.4 ps after yb rose, because a and b rise through the p device of the gate. In the one-slice check (a diagnostic deck of one slice, not committed, schematic) y and yb were at most 0.7 ps apart at tt and 1.2 ps apart at ff.

That selector proved too slow at ss (see the note on the tap selector bandwidth at ss). In the present slvt selector the short-path gate has 1 fin and an rvt p device, the long-path gate has 2 fins, and a minimum cross-coupled pair sits on the mid nodes instead of on y and yb. In the PRBS7 check (a diagnostic deck, not committed, schematic) y and yb are at most 0.54 ps apart at ss, 0.23 ps at tt and 0.42 ps at ff.
