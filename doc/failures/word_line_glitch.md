# Word-line glitch behind the clock gate

The first routed logic met every slack row, yet at the fast corner the word flops changed
0.6 to 0.9 ns before the gated clock closed the word decode, and the gate latch 0.4 ns
before `clk` reached its NAND. That is a runt pulse on the next word line and on `rd`.

Cause: synthesis merges the AND of the clock gate into the word decode, so `clk` and the
falling-edge word flops meet at NAND gates. The clock tree builder buffered the nets behind
the gate, which delayed the closing edge at the decode, and OpenSTA infers no gating check
on these gates, so no slack showed it.

Fix: the tree is built on `clk` alone, and the constraints add a hold check against the
closing clock edge on every data input of a gate that takes the gated clock. The word
lines now change 0.5 to 0.9 ns (fast) and 1.8 to 3.1 ns (slow) after `rd` has closed, and
the flow's hold slack rows cover it.
