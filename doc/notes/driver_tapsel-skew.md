# Tap selector output skew

Every stream reaches one output of the tap selector through two stages and the other output through three, because the pre and post taps are inverted and main is not. With one-fin tristate stacks and a one-fin cross-coupled pair on y and yb, the two outputs were 7.7 ps apart on one edge at tt, and the delay from main to y differed from the delay from pre to y by 4.6 ps. The stacks were unbalanced, so a slow p stack added to the late path on one edge only.

The tristate data p devices were raised to 2 fins and the n enable devices to 3 fins, which balances the rise and fall of u and ub, and the cross-coupled pair was raised to 2 fins against the 3-fin output drivers. The one-slice check (build/driver/scratch/tap00.sp, tt, schematic) then gave at most 1.8 ps between y and yb and 2.1 ps between the main and pre delays to y. The differential crossing at the slice output moved by less than 1 ps between the two modes before and after the change.
