* run at tt, 1.08 V, 27 C
.param mismatch_factor=1
.temp 27
.param vdd=1.08
.include cells.spice
.param vdd=1.08
