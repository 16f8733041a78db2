# Timer mirror diode out of headroom

A pfet_01v8 diode of W 2, L 1 needed 1.36 V of gate drive at 10 uA at tt and 1.44 V at
ss and -40 C, leaving the bias generator output without headroom at 1.62 V.

Fix: the timer's diode and its copies are pfet_01v8_lvt (0.86 V at tt, 1.01 V at ss and
-40 C). Series switches cut the copies off in power-down.
