# Comparator hysteresis from the output latch

The first StrongARM drove a NAND set-reset latch straight from its output nodes. The gate capacitance that each output node saw depended on the state held in the latch, so the side that had won the previous decision was loaded less and won again. At tt the comparator repeated its previous decision for inputs of 1 mV of either sign and only followed the input at 30 mV.

The output nodes now drive one-fin inverters, whose load is the same on both sides because both inverters are reset to the same state, and the inverters set and clear a NOR latch. After the change the lone comparator resolved alternating 1 mV inputs at 1 GHz at tt, ss and ff, with common modes of 0.33 V and 0.37 V.
