# Margin switch gate moved by its own channel

The first drawing of the segmented reference drove the gate of XSN (W 28) from a minimum
inverter (W 0.42). The signoff run of commit 22b8e68 on the extracted column then missed
three rows that the schematic met:

| Row | Figure | Limit |
|---|---|---|
| `threshold_margin_high` | 64.07 kOhm, sf_hot, sample 5 of 10 | 24 to 64 |
| `mode_reads` | 7 of 8, sf_hot at margin high (50 kOhm read intact) | 8 |
| `offset_mean` | +3.50 % at ss_cold, 40 samples (was +1.06 %) | -1.5 to 1.5 |

Cause: between reads the branch floats up to the clamp level, and when the reference word
line rises rx and rm2 fall by about 0.3 V in a fraction of a nanosecond. XSN's 28 um of
gate overlap and about 1 fF of wiring couple that step into mhi_n, which the minimum inverter
could not hold, so the switch's charge and resistance moved during the read. The schematic
has the same overlap but no wiring between mhi_n and the branch, and it met all three rows.

Runs on the extracted netlist of that run, one sample each, edited by hand:

| Case | Threshold, kOhm | Offset at the last step, % |
|---|---|---|
| sf_hot, margin high, sample 5, as drawn | 64.07 | -22.6 |
| the same, inverter at W 4 | 53.88 | -9.8 |
| the same, no wiring capacitance on rm1, rm2 and rx | 52.72 | -8.0 |
| ss_cold, normal, no mismatch, after a blown read, as drawn | 21.23 | +3.9 |
| the same, inverter at W 4 | 21.46 | +2.0 |
| the same, no wiring capacitance on rm1, rm2 and rx | 21.46 | +2.0 |
| the same, 6.6 fF more on rl | 21.46 | +2.1 |

The offset at the last step of the bisection moves by up to 2 % when the last step lands on
the other side of the flip, so the offsets of single runs are coarse; the thresholds move by
one 1.1 % step. 6.6 fF more on rl also moved tt and ff_hot one step up, to offsets of -1.9
and -2.7 %, so it was not taken.

Fix: the inverter is W 4 in both devices, drawn as two fingers each.
