* pad and esd load
.subckt pad pad vss
Cpad pad vss 150f
.ends pad
