# Power-down current too high after sleep

The first wake-up run at ff, 1.98 V and 85 C gave a power-down current of 1.17 uA against
the limit of 1 uA, although the DC leakage of a column in power-down is only 12 nA.

Cause: in power-down the clamp stops, and the two difference-mirror inputs floated. Each
input diode then charged its own 0.4 pF of gate through its subthreshold current, which
drew about 0.4 uA a column and took microseconds to die away after every sleep.

Fix: two PMOS pull-ups, one on each mirror input, hold both inputs at `vdda` while `pd` is
high. A column then draws about 7 nA from 250 ns after sleep at ff and 85 C.
