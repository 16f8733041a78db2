# Offset sigma above that of the first schematic

The first schematic had an offset sigma of 2.40 % at tt over 40 mismatch samples. After the
mends for mirror compliance and systematic offset it is 2.96 % on the schematic (`signoff sim
signoff/skifuse.toml threshold --corner tt --samples 40`) and 3.92 % on the extracted column
(the same command on commit a86fabf, outside CI), still inside the specification's 5 % but
above the 2.40 % that the column was to keep. The project row `offset_sigma_kept` holds it.
On the extracted column the spread grows most at fs_cold (5.9 %), where one sample flips at
12.9 kOhm.

Runs on the same fixed seeds point at the causes. A draw is tied to a device's place in the
netlist, so only variants with the same devices in the same order pair sample by sample.

| Variant | Samples | Sigma, variant | Sigma, same samples of the mended design | Paired correlation |
|---|---|---|---|---|
| sae ramp capacitor 8.5 x 8.5 um (from 7 x 7) | 20 | 2.77 % | 3.13 % | 0.99 |
| sae ramp capacitor 7.5 x 7.5 um | 6 | 3.63 % | 3.64 % | 1.00 |
| input precharge sinks held off | 12 | 3.00 % | 3.26 % | 0.97 |
| cascodes back to W 8 | 12 | 3.20 % | 3.26 % | 0.99 |
| `vcasp` diode W 2.5 (from 3) | 6 | 3.67 % | 3.64 % | 1.00 |
| clamp pair and its replica W 8 (from 4) | 10 | 3.36 % | 3.46 % | 0.99 |
| NMOS sinks L 4 (from 2) | 16 | 3.14 % | 3.03 % | 0.91 |

The first schematic itself, run again on the first 20 seeds, gave 2.74 %, against 3.13 % for
the mended design on the same seeds; its draws land on other devices, so that pair is not
matched. Measured the old way (the reference resistor's own current sampled at the strobe),
the mended design gives 3.05 % on those 20 samples, so the new measure is not the cause.

What was tried, as recorded attempts at the 2.40 % limit:
1. The mended design as it stands: 2.96 %.
2. A 47 % longer integration (the 8.5 um capacitor): 11 % less sigma, but read access at
   ss_cold grew from 13.5 to 18.5 ns, too close to the 20 ns limit for the drawn column.
   Not taken.
3. A clamp pair of twice the area: 3 % less sigma, below the noise of the estimate. Not taken.

The precharge sinks, which the compliance mend needs at ff_hot, account for about 8 %. The
mirror devices themselves were left at their drawn sizes. A longer L would push the two
common-centroid rows past the 40 um pitch, and a wider W lowers the mirror's Vsg, which the
input cascodes need at ff_hot. The row stays open with its best figure.

Later mends for the threshold's margin (a stronger equalise, the clamp pair at W 16, L 0.5 and
1.4 ns more integration, see the note on the weak equalise at fs_cold) brought the figure to
3.52 % at tt on the extracted column (CI run of 6d90d8a) and 2.82 % on the schematic
(`make budget-samples`, same commit), still above 2.40 %.
