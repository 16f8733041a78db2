# Reference word line heavier than the cell word lines

Once the one-column fixture carried the wire of the 15 other columns, the threshold at tt
without mismatch moved from 20.33 to 20.77 kOhm and the offset from -0.33 to -2.07 % of the
reference current. Putting back the old load line by line showed that one capacitor did it,
the 79 fF of reference word-line wire in the 15 columns. These runs were made at tt without
mismatch, with the strobe driver in place, outside CI:

| Load of the 15 other columns | Threshold at tt, kOhm | Offset, % |
|---|---|---|
| as before, gates only | 20.33 | -0.34 |
| gates and wire | 20.77 | -2.07 |
| gates and wire, old `rd` gates | 21.00 | -3.78 |
| gates and wire, old `eq` and `eq_n` gates | 21.00 | -3.82 |
| gates and wire, old `sae` and `sae_n` gates | 21.00 | -3.82 |
| gates and wire, no reference word-line wire | 20.33 | -0.29 |
| gates and wire, every word line 84 fF | 20.33 | -0.33 |

Cause: every word-line driver carried a 50 fF wire estimate, and the reference word line
also carried its extracted wire in the 16 drawn columns (5.25 fF each). So the reference
line was 84 fF heavier than a cell word line, its replica access device turned on later, and
the reference current lagged the cell current at the strobe. The whole core had the same
imbalance. The one-column benches did not show it, because their load for the other columns
held no wire.

Fix: the driver carries no wire. Each array word line gets 84 fF in the core and in the
fixtures, the 640 um across the 16 columns at the reference line's extracted 5.25 fF a
column, and the reference line keeps only its extracted wire. The thresholds without mismatch
are then those of the old fixture at all five corners (16.91 to 23.91 kOhm after a blown
read).
