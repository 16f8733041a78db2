# Power-down transient held at 30 uA

The first transient of the whole core from the awake state into power-down settled at
30.6 uA at tt and stayed there to 2 ms, where an operating point in power-down gives 2.0 nA.
The current fell by only 0.2 % over the last millisecond, so it looked flat.

Cause: the deck, not the circuit. With the default trapezoidal integration and steps of
10 us, nodes that rest against a rail rang from step to step: `pd` sat 0.3 mV under its
source through the 100 ohm resistor, and `dc` and the timer's `pd_buf` sat up to 0.8 mV
above `vdda`, each carrying microamperes through an on device.

Fix: the supply decks integrate with Gear. The same transient then falls to 1.9 nA at tt,
and the power-down figures are read only once the last quarter of the run agrees with the
quarter before within 5 %. A related cost: a clock source left running after the load held
the power-down run to its 25 ns edges (600 000 points), so the read strobe has 16 pulses only.
