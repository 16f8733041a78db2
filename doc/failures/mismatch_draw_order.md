# Mismatch draws follow the instance order

ngspice draws each device's mismatch in the order in which it expands the instances, so the
fixed seeds give the same samples only while the devices ahead of the column stay the same.
The strobe driver was first placed ahead of the sense timer in the one-column fixture. In the
clean-clone CI run of a00555e every mismatch sample then held new values, and the 40-sample
figures moved although the circuit without mismatch gave the same thresholds at all five
corners:

| Figure | CI run of 8d0a349 | CI run of a00555e (new draws) |
|---|---|---|
| Threshold sigma / mean, tt | 4.07 % | 5.13 % |
| Threshold sigma / mean, fs_cold | 4.15 % | 5.35 % |
| Offset sigma, tt (`offset_sigma_kept`) | 3.39 % | 4.05 % |
| Offset mean, ss_cold (`offset_mean`) | +4.11 % | +2.40 % |
| Margin-high threshold, sf_hot, greatest of 10 | 56.26 kOhm | 69.87 kOhm (sample 1) |

With the driver placed after the column, 10 samples at tt gave the thresholds of the
earlier fixture in every read mode, each within one bisection step (runs outside CI). The
fixture now keeps every new block after the column, and says so.

The second draw is an equally valid sample, and it shows that the margin-high threshold at
sf_hot leaves the row's 24 to 64 kOhm window for a column whose normal threshold lies 2.8
sigma above the mean (sample 1 read 23.40 kOhm at tt against a mean of 20.47). The row
`threshold_margin_high` holds for the draws of the CI seeds, not for every draw of 10.
