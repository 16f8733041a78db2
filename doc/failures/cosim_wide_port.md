# Logic outputs missing in co-simulation

With one 276-bit output port, d_cosim with Icarus gave no output events at all, and
said nothing.

Cause: the Icarus bridge passes one 32-bit word for each port, so wider ports are dropped.

Fix: `skifuse_cosim` has one input vector and nine output ports of 32 bits or fewer: the
21 control bits and the shadow register in eight words. The deck lists the nodes in
declaration order, most significant bit first.
