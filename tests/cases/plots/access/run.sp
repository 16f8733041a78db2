* run at tt, 1.8 V, 27 C
.temp 27
.param vdd=1.8
.include cells.spice
.param rf0=200k rf1=2k rf2=200k
