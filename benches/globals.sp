* wire and mismatch parameters shared by every deck
.param cwire=0.15f
.param vthsigma=0
