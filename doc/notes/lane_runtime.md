# Lane run time

The first lane had about 5,300 BSIM-CMG devices and cost 16.6 CPU minutes at tt for 12.1 ns of transient. Each Newton iteration evaluates every device, static or not, at about 6.5 us each, and a time point takes three to four iterations. The sixteen slices held 64% of the devices, most of them in static trim gating and select decoding.

The pre-driver went from 66 to 44 devices, the tap selector from 60 to 40 and the reset synchroniser from 209 to 104, and twelve idle latches that balanced the clock load became twenty inverter gates. The run was cut to 9 words, with 8 bits skipped and 127 compared, the solver is KLU, and the transient step is limited to 3 ps (a 4 ps limit moved the main cursor of the pulse response by 0.2% against 1 ps). With about 4,040 devices the lane at tt cost 10.4 CPU minutes: 34 s for the calibration search, 43 s for the pulse response, 537 s for the lane transient and 7 s for the calibration window. The faster tap selector (see the note on its bandwidth at ss) brought the count back to about 4,330, and the lane at tt to 11.2 CPU minutes, of which 588 s are the lane transient.

That was still about twice the 5 minutes aimed at. The step was held near 2 ps by the breakpoints of the four clock sources (every 10 ps) more than by the limit.

## Clock sources without breakpoints

Each clock phase is now a sine through a limiter, vdd/2 (1 + tanh(4.66 sin(2 pi f (t - t0)))), behind the same 100 ohm and 5 fF: a CML distribution's output, with 10 to 90% edges of about 12 ps, as the 15 ps trapezoid had, and the rising mid-supply crossing where the trapezoid had it. A behavioural source sets no breakpoints. On the first 4 ns of the lane at tt (the deck of a CI run, cut short, run alone):

| Clock, step limit | CPU | Time points | The 17 pad edges against the trapezoid at 3 ps: mean shift, largest departure from that mean |
|---|---|---|---|
| trapezoid, 3 ps | 244 s | 1,936 | |
| limited sine, 3 ps | 190 s | 1,386 | 0.34 ps, 0.14 ps |
| limited sine, 4 ps | 143 s | 1,049 | 1.07 ps, 0.30 ps |
| limited sine, 5 ps | 122 s | 860 | 1.78 ps, 0.40 ps |
| limited sine, 6 ps | 108 s | 741 | 2.55 ps, 0.87 ps |
| limited sine, 10 ps | 117 s | 561 | the serialiser started a word late |

The lane takes the limited sine and a 5 ps limit. The mean shift is a delay common to every edge, which the eye search takes up in its phase; the spread about it is 0.4 ps at most. The lane's own pulse response (its tap choice and latency prediction) takes the same limit; the pulses of the model keep their 2 ps (benches/pulses.py). The run also stops 2.4 ns after the last compared bit is launched rather than 3 ns, since the first compared bit reaches the far end about 59 UI after clk_ser, of which the channel takes about 1.3 ns.

The whole lane at ss then took 850 CPU s (`python3 -m benches.lane --corner ss`, schematic, with two other runs on the machine): 300 s to characterise the model and train the logic, 73 s for the bench's own code searches, 39 s for the pulse response, 346 s for the lane transient (2,024 time points) and 82 s for the zcal window. It gave 0 errors in 127 bits, 58.1 mV and 0.575 UI. In signoff the lane leaves out the bench's own code searches (`--cross-check` runs them), and the benches of one corner share one characterisation (benches/train.py keeps model files by a hash of the header, the cells and the bench sources).

## Solver options

With the limited sine and the 5 ps limit the lane takes a time point about every 4.7 ps, close to the limit, and each point costs the evaluation of every device three or four times. On the same 4 ns deck at tt, run side by side with the 5 ps deck as it stands (171 s, 860 points, on a shared machine), `abstol=1e-10` took 174 s and 860 points, `abstol=1e-10 vntol=1e-5` 173 s and 860 points, and `reltol=2e-3` 166 s and 849 points. None is worth its loss of accuracy, so the lane keeps the default tolerances. What remains is the device count, 4,331 BSIM-CMG transistors, of which the sixteen slices hold about 2,660.

## Where the transient's time goes

ngspice's own accounting (`rusage all` after the run) was read on the first 3 ns of the tt lane deck of a `python3 -m benches.lane --corner tt` run, run by hand beside three other ngspice runs. It took 650 time points (8 rejected) and 2,840 Newton iterations, 4.4 a point. Of 210 s of analysis, 193 s went to loading the matrix (evaluating the devices), 7 s to factoring it and 2 s to solving it, over 11,677 equations (the same deck took 133 CPU s when fewer runs shared the machine). The cost is therefore the device count times the iterations, and the step is at its limit. Saving only the eleven written vectors (`.save`) changed nothing (135.9 s against 132.7 s for the same deck without it, run side by side).

Identical slices cannot be collapsed into one instance with a multiplier. A subcircuit's m multiplies the resistors and capacitors inside it, but not the OSDI BSIM-CMG devices, which take m only on their own lines: an inverter subcircuit with m=4 into 4 fF gave a falling delay of 34.9 ps against 27.1 ps for one instance and 11.5 ps for four instances or for m=4 on each device line. A lane with grouped slices would need m on every device of the slice cells, so the sixteen slices stay.

The whole lane bench at tt in that run took 1,203 CPU s (20 minutes, with the characterisation and training, under that load), with 0 errors in 127 bits, 106.4 mV, 0.775 UI and 0.317 pJ/bit, as in CI. The transient alone costs more than the 5 minutes aimed at for the whole bench. What remains is fewer devices, mainly in the static trim and select gating, which holds 70 of each slice's 166 devices (1,120 of the lane's 4,331).

## Window, characterisation and clock decks at ff

The lane bench at ff with its own characterisation (`python3 -m benches.lane --corner ff`, schematic, on a shared machine) took 1,588.2 CPU s before the changes below and 1,219.0 s after, and printed the same figures in both runs:

| Figure | Before and after |
|---|---|
| bit errors, bits compared, PRBS order | 0, 127, 7 |
| eye | 114.1 mV, 0.8 UI |
| model eye, agreement | 114.7 mV, 0.775 UI, 0.4648% |
| latency, predicted, error | 59.16, 59.22, −0.0572 UI |
| ser_d after clk_ser, spread | 107.9 ps, 1.07 ps |
| code step | bit 58.22, 113 ps after clk_ser |
| zcal window, energy per bit | 231.7 pJ, 0.3705 pJ/bit |
| trim, codes, dither partners, taps | 32, 2, 2, 3 and 1, 1 pre and 4 post |

The zcal window had stopped at 43.65 ns with its 10 ps limit and was repeated at 3 ps, about 600 CPU s in all. Its clock now repeats its high level just after each rising edge, which keeps ngspice's step short through the comparator's regeneration, and the window passes at 10 ps in 121 CPU s at ff, 153 s at tt and 99 s at ss (design note "zcal window: time step too small at ff"). The plant's decks take 111.8 CPU s against 300.7 s, with a held clock on the trains, longer step limits in their idle stretches and searches that start narrow (design note "Comparator threshold in a decision train").

The pulses of the model keep their 2 ps limit, and take 145 CPU s at ff on this machine. At 5 ps (70 CPU s) the model's eye of the lane's bits moved from 114.66 to 114.12 mV and from 0.775 to 0.8 UI, and at 3 ps (82 CPU s) to 113.79 mV, so the agreement would move by up to 0.8 points. The characterisation of a corner therefore costs about 260 CPU s here, against the 3 minutes aimed at.

The two clock decks stay as they are. The first deck's two clk_ser edges lie 641.9 ps apart at ff, not a word period, so a grid taken from the first edge alone would launch the words of the second deck 1.9 ps off. The words then move the edges by 1.39 ps, which the lane's 2 ps launch check would not absorb without moving ser_launch, so neither deck can be dropped.

The lane transient at ff takes 2,032 time points over its 9.62 ns, against 1,924 for the 5 ps limit alone, so the breakpoints of the PWL sources add about 5%. In that run the lane transient took 588 s of wall time, the words deck 112 s, the pulse response 62 s, the first clock deck 33 s and the window 153 s, each a single ngspice run on one core, so the bench stays near 20 CPU minutes at ff against the 12 minutes aimed at. Only fewer devices in the lane or a longer step limit would bring the transient down, and a longer limit moves the pad edges (see above).
