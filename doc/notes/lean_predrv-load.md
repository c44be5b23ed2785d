# Pre-driver input load

When every switch gate is one gate from d, d carries the gates of all ten output stages, about 45 to 55 fins (2 to 2.5 fF) against 7 fins before. With 6p/4n output inverters in the tap selector, y took 16 ps (20 to 80%) and the gp4 fall reached 13.8 ps at tt. Larger tap selector outputs speed d but widen the y to yb skew, because the extra stage of one polarity then drives a heavier node. In the one-slice check (build/lean/check.py, tt, schematic) the best pair so far (8p/6n outputs, 6p/5n cross-coupled pair) gives a gp4 fall of 14.5 ps and a y to yb skew of 2.9 ps, so the gate edge target of 12 ps is not met yet.

The base inverters alone no longer order the two legs when both are driven from d. With gp4 at 10p/5n and gn4 at 5p/6n, gn4 fell 1.1 ps after gp4 and gp4 rose 1.9 ps after gn4. With gp4 at 10p/4n and gn4 at 4p/8n, gn4 falls 1.9 ps before gp4 and gp4 rises 0.4 ps after gn4 at tt. The driver bench with this pair (build/lean/runs/drv_v3_tt, tt, schematic) gave vppd_mv 702.9, edge_ps 8.7 against 8.2, z_pu_ohm 49.6, z_pd_ohm 49.6 and power_pre_uw 1593 against 1720.
