# Hand-off bench run time

The hand-off bench searches the ser16to4 capture window in two ngspice runs of the whole ser16to4 with its load latches. Every search word launches all sixteen bits at one delay after its own clk_ser edge. The coarse run spans 240 to 340 ps in six words, and the fine run launches the four words at the flow's arrival and then seven words across each interval in which an edge was found. When both edges lie in one interval, as at tt, the fine run holds eleven words, and when they lie in neighbouring intervals, as at ss, eighteen.

Both edges come from the same words. A ser_d transition near the ck_cap fall that closes the 16:8 latches leaves them with the new word whole when it arrives early enough, and with the old word whole when it arrives late enough. The late edge is the last launch after the clk_ser edge with the new word whole. The early edge is the first launch ahead of the next clk_ser edge with the old word whole, which is the same transition seen from the next edge. The two edges are 6 to 13 ps apart in the clock cycle, so one span serves both. Each word's check depends only on its own transition, because the transitions of its neighbours lie a word period away from its ck_cap fall.

## Clock sources

The bench drove ck0, ck90 and ck270 from trapezoidal pulse sources. Each pulse corner is a breakpoint after which the solver restarts with a small step, so three phases at 6.25 GHz held the step near 2.8 ps against the 5 ps limit. The phases are now limited sines, vdd/2 (1 + tanh(4.66 sin(2 pi f (t - t0)))), as in the lane bench, with the same rising mid-supply crossings and a 10 to 90% edge of about 12 ps. On the old late-side coarse deck at tt (5.6 ns, run alone on a shared machine) the table gives the effect. The clk_ser edges moved by 0.3 to 0.45 ps and the ser_d arrivals after clk_ser by as much the other way, and every word was captured as before.

| Deck | Time points | CPU |
|---|---|---|
| pulse clocks, 5 ps | 2,000 | 50.7 s |
| pulse clocks, KLU, 5 ps | 2,000 | 53.4 s |
| limited sines, 5 ps | 1,169 | 35.3 s |
| limited sines, 6 ps | 978 | 37.9 s |
| limited sines, 7 ps | 852 | 28.4 s, clk_ser edges 1.5 ps later |
| limited sines, 8 ps | 756 | 45.0 s |
| limited sines, 10 ps | | timestep too small at ck0 after 3.46 ns |

The bench keeps the 5 ps limit. KLU gave nothing on ser16to4's size. The 5 ps run passed in every run at tt, ss and ff before and after the change, and the 2 ps repeat costs nothing while it does.

## Runs in parallel

The late and the early side ran as two threads with one ngspice each, and both placed their fine launches from the clk_ser edges and the ser_d pin delay of the longest run so far. Which run that was depended on which thread finished first, so the figures of one commit changed from run to run. The bench on commit 66cd52d at tt gave 292.9 and −336.7 ps run serially, against 293.3 and −339.4 ps in the signoff run in .ci/run on a clean clone of 2aa11d7. The runs now follow each other, and each places its words from the run before it.

## Figures

From `python3 -m benches.handoff --corner C` on the transistor schematic. The runs of commit 66cd52d were made with the two sides one after the other, and each bench ran alone on a shared machine. The CPU column of the signoff run is its ngspice time, and the bench took 333 to 395 CPU s a corner in that run.

| Corner | Bench | Latest captured, first lost | Earliest captured, first lost | Launch errors | Runs | Simulated | CPU |
|---|---|---|---|---|---|---|---|
| tt | 2aa11d7, in .ci/run | 293.3, 296.8 ps | −339.4, −341.0 ps | 0 of 64 | 4 | 27.5 ns | 370.9 s in ngspice |
| tt | 66cd52d | 292.9, 296.3 ps | −336.7, −339.1 ps | 0 of 64 | 4 | 27.5 ns | 318.0 s |
| tt | cd3d9ce | 294.3, 297.1 ps | −341.0, −342.5 ps | 0 of 64 | 2 | 15.7 ns | 145.2 s |
| ss | 2aa11d7, in .ci/run | 282.4, 285.9 ps | −344.3 ps | 0 of 64 | 4 | 27.5 ns | |
| ss | 66cd52d | 282.4, 285.9 ps | −345.0, −346.2 ps | 0 of 64 | 4 | 27.5 ns | 238.7 s |
| ss | c78c866 | 284.2, 286.7 ps | −345.7, −347.4 ps | 0 of 64 | 2 | 20.2 ns | 110.6 s |
| ff | 2aa11d7, in .ci/run | 300.6 ps | −333.7 ps | 0 of 64 | 4 | 27.5 ns | |
| ff | 66cd52d | 300.6, 304.0 ps | −335.2, −336.8 ps | 0 of 64 | 4 | 27.5 ns | 277.3 s |
| ff | 1a157bd | 298.6, 300.4 ps | −337.3, −338.2 ps | 0 of 64 | 2 | 15.7 ns | 93.2 s |

The fine spacing was 3.1 ps on the late side and 2.5 ps on the early side in the old search, and is 2.5 ps on both now. The late edges agree within it at every corner. The early edge lies earlier than in the old search, by 1.6 ps against the signoff run and 4.3 ps against the serial run at tt, 1.4 and 0.7 ps at ss, and 3.6 and 2.1 ps at ff. The old search does not agree with itself there, since the signoff run captured a word at −339.4 ps that the serial run lost at −339.1 ps, so the early edge holds about 3 ps of spread between runs whose launches differ, beside the 0.3 to 0.45 ps that the clock sources moved. The CPU times vary by up to 40% between runs of one deck on the shared machine (one deck took 82 and 51 s), and the simulated time is the steadier measure. The 2 ps repeat was not needed in any of these runs.

The search words need only the 16:8 stage. Reading them at its latches would end each run three ck0 periods earlier, 1 ns in all, and was not done, because the words at the flow's arrival must be read at the load latches.

## One transient with pauses, not taken

The coarse words, the words at the flow's arrival and the fine words were also placed in one ngspice run in pipe mode, which paused after each group and added the next by `alter` on the PWL sources (commit e306e81, not merged). Run side by side with a33e95f, it took 64.3, 100.4 and 102.9 CPU s at tt, ss and ff against 105.2, 123.1 and 117.3 s, with the late edge within 0.2 ps and on the same fine word at every corner (284.4 ps captured at ss against 284.2 ps), while the early edge at tt moved by one 2.5 ps step. A PWL corner added after a pause was stepped over unless the source already had a corner after the pause, so each source needed a placeholder point, and a pause restarted the time step and moved clk_ser edges by up to 0.09 ps. The bench keeps its two runs, because the saving is about 1.4 CPU minutes a CI run and a hung pipe would stop the bench only at signoff's time-out.

A bisection of the late edge from the same run (76.5 CPU s at ss) read 287.0 ps captured and 289.6 ps lost, because a word's capture depends on the word before it: at ss a word at 287.3 ps took 9 wrong bits after a taken word and none at 287.0 ps after a word that kept the old value. The fine words therefore stay in rising order, each after a captured word as in operation. The early edge's fine words follow partly taken words, so capture_earliest_ps carries the search's own conditions, and no row holds it.
