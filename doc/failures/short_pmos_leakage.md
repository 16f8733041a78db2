# Short PMOS devices leaked in power-down

A power-down run of the timer at ff, 1.98 V and 85 C showed pfet_01v8 at L 0.15 leaking
about 52 nA per um of width, against 2.5 nA/um at L 0.18 and 5 pA/um at L 0.25. The latch
header alone (W 4) would have used the whole column budget of 30 nA several times over.

Fix: every pfet_01v8 switch, gate and driver in the macro uses L 0.25. The low-Vt mirror
and latch devices are long (L 0.5 to 2) and sit behind off switches in power-down.
