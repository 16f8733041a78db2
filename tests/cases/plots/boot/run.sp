* run at tt, 1.8 V, 27 C
.temp 27
.param vdd=1.8
.param pattern=2.0
.include cells.spice
.param t_release = 100n
