# Run time of the model bench's cocotb cases

The model bench runs four cocotb cases on the logic in one Icarus simulation: training, bring-up, the temperature ramp of 200 µs and the supply step. Together they simulate 390 µs, of which the ramp case takes 242 µs, because every case starts from reset and brings the link up again.

On the tt model file (tests/cases/model_tt.json) the four cases cost 102 CPU s on 66cd52d, before the changes below, and 93 CPU s on 9ffc0e9, after them, in two runs of `tb.runner.simulate` back to back on a shared machine (load average about 3), with the same figures. The ramp case took 63 s and 62 s of that, bring-up 8.4 s and 6.3 s, the supply step 12.4 s and 8.4 s, and training 9.5 s and 6.9 s. Runs under a heavier load on the same machine took up to 30% longer, so only runs made side by side are compared. In `python3 -m benches.model_bench --corner tt` on 9ffc0e9 the four cases took 73 s of the bench's 364 CPU s, the rest being the characterisation of the corner.

A sampling profile of the simulation process put about 61% of its time in Icarus (the vvp engine with the dynamic casts and string compares of its C++ runtime) and 36% in Python and numpy. In Python, the plant's comparator decisions took about half, each one solving the replica's operating point by bisection, and the ramp's worst leg error and the reading of signal values through cocotb's LogicArray, bit by bit, took most of the rest. Two changes were made, and neither alters a decision:

- The board keeps the plant's answer for each set of comparator inputs. Inside a loop window the same inputs come back many times, and the ramp now holds the temperature in set points 100 ns apart. The plant computed 2,954 decisions of the 36,340 taken.
- Signal values are read from the text of the value.

Most of the remaining time lies in the logic's own processes. The loop that sets slice_sel from pre and post runs on every clk_ser edge, and in the ramp the PRBS7 word function runs a 32-step loop on every word. An always_comb form of the slice_sel loop, proven equivalent by Yosys (equiv_make and equiv_induct), cut a bring-up from 9.1 s to 3.8 s. It synthesised to 1,611 cells against 1,598, however, and the flow at one thread then gave a setup slack of −14.03 ps at the slow corner, against 4.23 ps for the unchanged logic at one thread. It was therefore not kept.
