# Column bias did not start after power-down

The first whole-macro boot load at tt read 128 of 256 bits and drew 0.15 mA. Every column
bias line sank to 0 V after `pd` fell, and the clamp gate stayed at 0 V.

Cause: the column's bias input diode was cascoded, and so was the copy that fed the
keep-alive diode, whose current made `vcasp`. In power-down `vcasp` is pulled to `vdda`,
which turns every cascode off. After `pd` fell, no branch could conduct until `vcasp` was
valid, and `vcasp` could only come from those branches. The one-column benches start awake,
and their operating point found the biased state, so they did not show it.

Fix: the input diode and the keep-alive copy are plain, uncascoded pfet_01v8_lvt devices.
`vcasp` now follows from the bias current alone, and only the replica branch keeps its
cascode. The wake bench starts in power-down and releases it, so the case is in a row.
