# Mismatch impedance bench: seeds, operating points and decision steps

The zout bench trims each seed's comparator in a deck of the trim path alone, runs one ngspice session on the zcal block for the code walks, and then solves the sixteen-slice driver once for every code state of that seed. Five things failed while it was built, all on the transistor schematic. The diagnostic decks named below were run in the build folder and are not committed.

## Trim deck

The offset trim needs only the comparator, the trim ladder and the reference, so each seed is trimmed in its own deck of the trim path of the zcal block. The deck takes from the zcal block, line by line, the comparator, the trimdac, the refdiv, the four select transmission gates, the two select inverters and the rext pad, with the block's wire capacitors on their nets, and adds the comparator's inverter load of the zcal session. The comparator therefore sees the input network and kickback of the zcal block with cal_sel at 00, both inputs on VS/2. The clock, the select and the trim bits come through 200 Ω as in the zcal session, and the trim is the same successive approximation at the other temperature end, one settled decision a step from a DC start.

The replicas are not in the deck. They reach the comparator only through the two select gates that are off during the trim (xsel0b from rext and xsel1b from pdmid). rext carries its 200 Ω to ground and the pad, and a 200 Ω resistor to vdd_drv holds it near the level that replica 1 gives it. pdmid sits between two 200 Ω resistors. The off gates therefore see about the voltage across them that they see in the zcal block, and leak as they do there.

### Offsets of a seed

A seed's trimmed comparator must be the same die as the one that then decides the codes. The bench draws the threshold offset of every transistor of the zcal session and of the driver (555 and 2,656 devices) in Python, with numpy's generator at the seed (`numpy.random.default_rng(seed)`), normal with the 10 mV sigma, in netlist order. Each die's draw is then shifted to a mean of zero and scaled to a sample sigma of exactly 10 mV, so that the sigma read back from the decks is the stated one rather than a sample of it. The trim deck sets the values of its 301 devices, and the zcal session and every driver run set all of theirs, with `alter @n.<path>[delvtrand]` before their first analysis. ngspice 45 accepts alter of delvtrand on a BSIM-CMG instance and uses the new value from the next analysis. On a single nmos, 50 mV set by alter gave the same drain current as 50 mV written on the instance line. The cells keep `delvtrand={agauss(0, vthsigma, 1)}`, and every draw of ngspice is overwritten.

Every deck reads back delvtrand of every device that it sets, and the seed fails if a value differs from the drawn one. vth_sigma_mv is the sigma of the read-back values of the zcal session and the driver runs, pooled over the seeds.

### Walk starts

The DC predictions of each seed's walks (twelve operating points a seed) are replaced by one prediction a bench run on the zcal block without mismatch at trim 32. Every seed starts its three walks from those codes. A decision from a DC start at a given code does not depend on the codes decided before it, so the pair that a walk finds does not depend on its start, only the number of decisions does. A start one code above the pair costs no extra decision, and one below costs one.

### Comparison with the trim on the zcal block

`python3 -m benches.zout --whole-block` trims each seed in its own zcal session and predicts its walks on its own block, as the bench did before, on the same Python-drawn offsets. The runs below were made on the transistor schematic with the bench of 1f4724b and 48a575d, which differ only in an unused helper. At every seed and corner, the trim deck gave the same trim as the zcal block and both arrangements gave the same code pairs. The driver runs printed identical node voltages before and after the 100 µA step, so every leg impedance is the same.

| Corner, bench temperature | Seeds | Trim (at the other end) | Pull-up pairs | Leg impedance, lowest to highest worse code | CPU s a seed, trim on the zcal block | CPU s a seed, trim deck |
|---|---|---|---|---|---|---|
| ss, 100 °C | 101 to 104 | 36, 20, 29, 38 | (12, 13), (13, 14), (13, 14), (12, 13) | 47.84 to 52.21 Ω | 47.8 | 35.2 (16 seeds) |
| ff, 0 °C | 101 to 104 | 36, 21, 29, 38 | (2, 3) at every seed | 47.25 to 53.39 Ω | 62.8 | 41.0 |
| tt, 100 °C | 101 to 103 | 36, 20, 29 | (7, 8) at every seed | 51.51 to 52.78 Ω | 40.4 | 36.8 |

### CPU time

The trim of a seed costs about 6 CPU s in its own deck at ss 100 °C against about 14 CPU s in the zcal session, because the deck has 301 transistors against the 553 of the block. The nominal prediction costs 8 to 13 CPU s once a run. A zcal session of six decisions then costs about 12 CPU s at ss 100 °C and 19 CPU s at ff 0 °C, and the driver 13 to 16 CPU s a seed. At ff 0 °C the operating point before each decision takes about 256 iterations of source stepping, 1.6 of the 3.5 CPU s of a decision. gmin stepping ahead of it (noopiter alone) took 92 there but 170 against 91 at ss 100 °C, so the options were left as they are.

The runs below are whole benches of 16 seeds (`python3 -m benches.zout --corner ss --temp 100` and `--corner ff --temp 0`), before on 6cc4756 and after on 1f4724b (ss) and 48a575d (ff), on a machine shared with other runs.

| Corner, bench temperature | Before (agauss on every device, trim in the zcal session) | After |
|---|---|---|
| ss, 100 °C, 16 seeds | 913.8 CPU s | 563.1 CPU s |
| ff, 0 °C, 16 seeds | 861.0 CPU s | 667.9 CPU s |

The driver runs and the zcal decisions are now the largest shares. The driver's operating point takes 7 iterations from the node set of the mismatch-free slice, but with the 1,394 node sets held an iteration of the 6,840 equations costs about 0.25 s, against 0.03 s without them, because ngspice clears the row of every node set in each such iteration. Fewer node sets (354 or 690, on the gates and the tap selects) sent the operating point back to homotopy at over 1,200 iterations.

### Seeds sharing a trim deck

The trim decks first held eight seeds each, every comparator deciding in the same transients. At ss 100 °C a decision of eight seeds took 12.5 CPU s, 1.56 s a seed, against about 1.0 s for a seed in its own deck. The deck of seeds 101, 103 and every second seed to 115 failed source stepping at its first operating point and went on in ngspice's transient operating point for 4.5 CPU minutes, while each of its seeds alone converged in 64 to 77 iterations. A trim deck therefore holds one seed, and the decks run one after another ahead of the nominal prediction.

## The seed did not reach the deck

ngspice keeps the first seed option that it reads and warns about the others. A `.option seed=N` placed after the corner header, which already sets seed 1, gave the same delvtrand on the comparator's input pair for seeds 5 and 6 (diagnostic deck at tt).

The bench therefore writes its seed into the header's own option line. It also writes globals.sp into the deck with vthsigma at 10 mV instead of defining the parameter a second time. The bench fails if a read-back draw is zero, beyond six sigma or other than the drawn one, or if two seeds carry the same values.

## Operating point of the driver

From the default homotopy the driver's operating point at tt 0 °C took 2,316 iterations and about 50 CPU s. Every further operating point in the same run, after one code bit or the data input was altered, started again with gmin stepping and took as long. A DC sweep that walked the inputs from state to state fell back to the same homotopy at each change. ngspice's transient operating point took several minutes. Eight states a seed would have cost about 400 CPU s.

One slice into 1600 Ω differential has the same node voltages as sixteen slices into 100 Ω. It converges by source stepping in about 190 iterations, and the eight states of a seed take about 0.5 CPU s together. The bench solves it without mismatch at each state that a seed needs and passes its node voltages to the driver as a `.nodeset` on every slice. The driver's operating point then converges in 8 iterations, and one state costs about 1 CPU s. A node set that was wrong at a few gates, after a code bit was altered in the same run, fell back to gmin stepping, so every state is its own run.

## Homotopy of the zcal block

A DC point of the zcal block took about 385 iterations with the default homotopy and about 90 with source stepping alone (`noopiter gminsteps=0`). The first full session with a DC point at every code took 58 CPU s (25,513 iterations) at tt. Source stepping and a bisection over the codes brought it to about 25 CPU s.

Under klu, source stepping blew up (node voltages near 1e33) on seed 110 at tt 100 °C and, in the one-slice run, on seed 102 at ss 0 °C. The sparse solver converged on both, gave the same decisions and levels, and costs about the same on these circuits (30 CPU s for one zcal session at tt, against 28 with klu), so the zcal and slice runs use it. A run that still fails is repeated once with klu and ngspice's whole homotopy, and the bench prints how many runs needed it (fallback_runs). A transient that fails inside a session can leave its measure empty without an error line, so such a run fails in benches/spice.py like any other ngspice error.

## Decision step at ff 0 °C

With a 10 ps step limit, a decision at ff 0 °C stopped with a time step too small at 80 ps (node rext), just after the clock edge. It failed only after an earlier analysis in the same run, while the same decision as the first analysis of a run passed. A 3 ps limit passes at every corner and costs about 10% more a seed at tt.

## Decision length and step

A decision was first read 400 ps after the clock edge, from a 0.5 ns transient with a 3 ps limit, and a seed cost 43 to 65 CPU s while the CI run shared the machine. Reading it 200 ps after the edge, from a 0.3 ns transient with a 5 ps limit, gave the same trim, code pairs and leg resistances as before for seeds 101 and 102 at ss 100 °C and ff 0 °C and for seeds 101 to 103 at tt 100 °C and ff 100 °C (`python3 -m benches.zout --seeds 2` or `--seeds 3`, schematic), at 23 to 38 CPU s a seed with four such runs sharing the machine. A decision deck alone took 0.39 s for its operating point and 1.0 s for the 0.3 ns transient, 76 time points of about 600 transistors. A decision that has not reached a rail by the time it is read still fails the seed.

The bench runs two seeds at a time, each in its own folder with its own ngspice run of one thread. In CI the last four zout runs start when the lanes end and run with few other benches, so one seed at a time left cores idle. Seeds 101 to 103 at tt 100 °C gave the same codes and resistances with two workers as with one (`python3 -m benches.zout --corner tt --temp 100 --seeds 4` with two workers took 56 s wall and 110 CPU s for four seeds). The bench later went back to one seed at a time, each in its own folder, because signoff gives each bench one core and runs as many benches at once as there are cores (design note "Mismatch impedance bench: one process and one decision a run").
