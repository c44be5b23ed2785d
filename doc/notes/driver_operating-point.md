# Operating point of the full driver

The operating point of the sixteen-slice driver does not converge by plain Newton iteration and falls back to gmin stepping. It took 3331 iterations and 168 s of CPU time at tt, before any transient. Even one side of one slice (twenty devices and ten resistors) needs gmin stepping when the pull-up switches are on, while a lone inverter does not.

The driver bench therefore starts from zero with uic and ramps the supplies and the static code inputs over 20 ps, and it uses KLU. The transient step is limited to 2 ps, which moves the differential crossing of a one-slice run by 0.13 ps against a 1 ps limit. The bench still takes about 95 s of CPU time, because every iteration evaluates about 3400 BSIM-CMG devices.
