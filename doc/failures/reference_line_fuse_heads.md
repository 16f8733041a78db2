# Threshold offset from the bit line's fuse heads

Every corner put the threshold below the reference resistor. At the flip point the cell
current stood 2.1 to 6.9 % above the reference current (means of 40 samples, schematic),
against the 1.5 % budget for systematic errors.

Cause: the bit line carries one end of all 16 fuses, about 24 fF of poly heads, while the
reference line carried only the drains of its 15 dummy access devices. Between reads both
lines sit at the level that the 1 uA keep-alive current gives the clamp, and at each read
they move to the level of the read current. The bit line's extra charge passed through the
fuse under test, so the fuse carried a current that the clamp never handed to the mirror,
and the latch needed a larger fuse current to flip.

Fix: each reference-line dummy is now a whole dummy cell, an intact fuse in series with an
access device held off, so both lines carry the same heads. The mean offset at the five
corners moved to -0.8 to +0.7 % in runs without mismatch (`signoff sim`, schematic).
