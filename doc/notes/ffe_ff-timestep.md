# FFE: time step too small at ff

On the settled data path the FFE bench at ff stopped in ngspice during its driver walk, at the trained codes 2 and 2 and the 10 ps step limit that the driver walks take. The transient ended at 750 ps with "Timestep too small" at node main, after singular-matrix warnings at the pre-driver gate gpn0 of slice 1 and at the ybmid inverter of slice 10's tap selector. The bench printed no FFE figure, so the three FFE rows had no value at ff (signoff run in .ci/run on a clean clone of ccae44a, schematic). The run reached the failure after 21 CPU s.

The same deck, run alone with only the step limit changed, passed at 8, 5 and 4 ps, each run taking about 155 to 165 CPU s on a loaded machine. The failure is numerical. The walk needs no fine step for its levels, and a limit of 20 ps had already stopped it at tt.

A walk that stops in ngspice is now repeated once at a 5 ps limit (benches/driverbench.py, MAX_STEPS). A walk that passes at 10 ps costs nothing more, and one that stops costs the short failed run and one run at 5 ps.

The FFE bench at ff on this commit (`python3 -m benches.ffe --corner ff`, schematic) stopped again at 10 ps, and its repeat at 5 ps passed with 5 post and 3 pre settings, a worst step of 0.11% of a sixteenth and a swing of 0.726 V with every tap off. It took 608 CPU s, with its own characterisation of the corner.
