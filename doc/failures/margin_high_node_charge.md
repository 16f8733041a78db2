# Margin-high threshold raised by the branch's inner nodes

The first schematic of the segmented reference branch had both switches at W 28 with the
usual junction areas. At margin high it read 54.46 kOhm at sf_hot without mismatch, 2.25
times the normal threshold at that corner, where the reference resistors give 2.0.

Cause: between reads the reference word line is low, so the whole branch floats up to the
clamp level, about 0.32 V. When the read starts, rm1 and rm2 must drain through the lower
segments before the top segment carries its full current, and the difference mirror, whose
time constant at 5 uA is several nanoseconds, still carries that early deficit into the
integration window. A cell has no such inner node of any size. Runs at sf_hot, mode 2,
schematic, without mismatch:

| Reference branch | Threshold, kOhm |
|---|---|
| one 40 kOhm device, no switches | 48.87 |
| segments, both switches W 2 | 49.94 |
| segments, both switches W 2, 25 fF more on each of rm1 and rm2 | 56.88 |
| segments, XSL W 4, XSN W 28 | 52.72 |
| segments, XSL W 4, XSN W 28 with rm2 on its shared drain | 52.16 |
| segments, both switches W 28 | 54.46 |

Fix: XSL is only in series with the margin-low segment, where its 0.2 kOhm is 2 % of a
window that spans a factor of 2.7, so it shrinks to W 4. XSN sets the normal reference and
keeps W 28. In the schematic rm2 takes the shared drain of two fingers; the layout draws it
as seven fingers of W 4 with rm2 on four of the eight diffusion strips. Margin low is not affected:
its branch node is tied to rx through the switch.
