# Pre-driver input load

When every switch gate is one gate from d, d carries the gates of all ten output stages, about 45 to 60 fins (2 to 2.7 fF) against 7 fins before. With 6p/4n output inverters in the tap selector, y took 16 ps (20 to 80%) and the gp4 fall reached 13.8 ps at tt. Larger tap selector outputs speed d but widen the y to yb skew, because the extra stage of one polarity then drives a heavier node. With 8p/6n outputs and a 6p/5n cross-coupled pair the gp4 fall was 14.5 ps and the y to yb skew 2.9 ps.

The skew was removed in the tap selector by sizing its polarity gates unequally (see the tap selector output skew note). The slow gate edges came from the weak side of each switch driver. These were widened (gp4 n side 5 fins, gn4 p side 5 fins, gp3 stack 3 fins), and the fast sides of gp4 and gp3 were widened to 12 and 4 fins to keep the order of the legs, which adds 6 fins to d. The one-slice check (a diagnostic deck of one slice, not committed, tt, schematic) then gave gp4 and gn4 edges of 12.1 ps and 11.2 ps.
