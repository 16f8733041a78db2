# Power-down current of the model's block runs

The first operating points of the model bench gave 8.8 uA of column current in
power-down at tt, where the wake bench's transient gives 0.23 uA for the whole macro.

Cause: two things in the deck, not the circuit. The bias source kept pushing 10 uA into
`ibias`, which the macro holds at `vssa` only against a source that the radio turns off.
And with `sae` low and A equal to B, the DC solution found the output latch's balanced
state, with both NAND gates conducting 4 to 5 uA.

Fix: the deck turns the bias source off in power-down, as the radio does, and sets
`.nodeset v(dout)=0` so that the output latch settles at a rail. The column's
power-down current is then 0.17 nA.

The supply parameters have since moved to transients of the blocks, read once the current
is flat, and the model's power-down current is checked against the whole core's; see the
Model section of the README.
