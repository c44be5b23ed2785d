# pdmid with the replicas off

With rep_en low both halves of replica 2 are off and pdmid is held by leakage alone. An operating point of the zcal block at tt with codes 7 and 7 put pdmid at 0.012 V at 0 °C and at 0.606 V at 100 °C, while rext was below 0.1 mV at both ends. A loop decision taken with the replicas off therefore reads as a pull-down that is too strong when cold and too weak when hot.

The plant answers a decision with rep_en low as if pdmid were at the supply (a pull-down that is too weak), which is the answer at the hot end. A check of rep_en timing that relies on the pull-down decision must not assume the same answer from the transistors when cold. The pull-up decision with rext at ground is the same at both ends.
