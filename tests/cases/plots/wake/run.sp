* run at tt, 1.8 V, 27 C
.temp 27
.param vdd=1.8
.include cells.spice
.param t_release = 400n
.param pattern = 4
