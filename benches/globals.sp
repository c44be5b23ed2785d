* wire and mismatch parameters shared by every deck
.param cwire=0.15f
.param vthsigma=0

* junctions of a device from its fin count
* each fin's source and drain is a diffusion one fin pitch (27 nm) wide and one gate pitch less the gate (33 nm) long
.func jarea(fins) {fins*27n*33n}
.func jperim(fins) {fins*66n}
