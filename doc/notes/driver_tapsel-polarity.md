# Tap selector short-path gate did not settle at ss

Every stream reaches one output of the tap selector through one inverter less than the other. The gate on the shorter path had been made slow (1 n fin and a 1-fin rvt p device) to match the extra inverter. At ss that gate left ybsel the slowest node of the selector. With the slvt mux and the old selector, ybsel reached 0.79 of the rail within half a UI for an isolated bit at ss with doubled wire loads, and the crossings at y and yb spread by 9.0 ps (datapath bench with trial cells, not committed, schematic, codes 15 and 15).

Making the short-path gate fast on its own moves yb ahead of y by the extra inverter. With 2-fin slvt gates on both paths and the minimum cross-coupled pair, the spread grew to 15 ps, and removing the pair made it worse in every trial. The selector now has equal 2-fin slvt gates on both paths and a 2-fin cross-coupled pair on ymid and ybmid, which holds the mid nodes complementary and takes out the skew. The inverters that drive the mid nodes are 3 p and 2 n fins and see a select node that swings at least 0.9 of the rail, so the pair cannot hold against its input. The stream inverters grew from 3p/2n to 4p/3n, because their edges set most of the intersymbol interference that the selector adds.

| Tap selector at ss, wireload 2 | Worst select node | Spread at y and yb |
|---|---|---|
| slow short-path gate, 1-fin pair | 0.86 of the rail | 6.3 ps |
| 2-fin gates, 1-fin pair | 0.85 of the rail | 10.0 ps |
| 2-fin gates, 2-fin pair | 0.91 of the rail | 6.7 ps |
| 2-fin gates, 2-fin pair, 4p/3n mid inverters | 0.90 of the rail | 7.7 ps |

All rows use the final mux4 and trial pre-drivers (diagnostic runs of the datapath bench with trial cells, not committed, schematic, codes 15 and 15). Larger mid-node inverters load the select nodes and lose more than they gain.
