# Lane run time

The first lane had about 5,300 BSIM-CMG devices and cost 16.6 CPU minutes at tt for 12.1 ns of transient. Each Newton iteration evaluates every device, static or not, at about 6.5 us each, and a time point takes three to four iterations. The sixteen slices held 64% of the devices, most of them in static trim gating and select decoding.

The pre-driver went from 66 to 44 devices, the tap selector from 60 to 40 and the reset synchroniser from 209 to 104, and twelve idle latches that balanced the clock load became twenty inverter gates. The run was cut to 9 words, with 8 bits skipped and 127 compared, the solver is KLU, and the transient step is limited to 3 ps (a 4 ps limit moved the main cursor of the pulse response by 0.2% against 1 ps). With about 4,040 devices the lane at tt cost 10.4 CPU minutes: 34 s for the calibration search, 43 s for the pulse response, 537 s for the lane transient and 7 s for the calibration window. The faster tap selector (see the note on its bandwidth at ss) brought the count back to about 4,330, and the lane at tt to 11.2 CPU minutes, of which 588 s are the lane transient.

That is still about twice the 5 minutes aimed at. The step is held near 2 ps by the breakpoints of the four clock sources (every 10 ps) more than by the limit, and a sinusoidal bench clock was measured to take 28% fewer time points. The clock sources stay trapezoidal with 15 ps edges, as the timing of the quarter-rate muxes was designed with them.
