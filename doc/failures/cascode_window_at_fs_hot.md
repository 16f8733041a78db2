# Input cascodes out of saturation at fs, 1.62 V, 85 C

At the crossing `fs_hot_low_vdd` (fs, 1.62 V, 85 C, resistors and capacitors low) the input
cascodes XP1C and XP4C sat 33 mV out of saturation at the strobe without mismatch
(`headroom_mv` -33.0 mV on the extracted column with the W 4 L 1 clamp).

Cause: `vcasp` comes from one PMOS diode (XPCS, W 3 L 2, fed 10 uA), so one level must serve
both the mirror device and its cascode. With fast NMOS, slow PMOS and a hot, low supply the
room between the mirror device's saturation limit and the cascode's is under 20 mV at the
strobe (mirror Vdsat from the settled operating point of the `headroom_mv` measurement, which
carries 11.4 uA in XP1 against 9.1 uA in the transient, so it is pessimistic by about 27 mV).
No diode size centres both devices in that window at every corner.

Attempts, each on the extracted column with the threshold bench:

| `vcasp` diode | fs_hot_low_vdd, no mismatch | fs_hot_low_vdd, 10 samples | ff_hot, 10 samples |
|---|---|---|---|
| W 3 L 2 (kept) | -33.0 mV | | 28.3 mV least of 40 samples |
| W 3.8 L 2 | +5.5 mV | -9.8 to +7.9 mV | -7.5 to +19.3 mV |
| L 0.5 and L 1 at the same W/L | | | worse than W 3 L 2 at ff |
| W 8 L 4 | worse than W 3 L 2 at fs_hot_low_vdd | | |

The W 3.8 diode would have moved the project row `mirror_headroom` (40 samples at the five
sign-off corners) below zero at ff_hot, so W 3 L 2 was kept and the crossing stays open in
the pending list. With the final column (W 16 L 0.5 clamp, wider equalise, W 3 L 2 diode)
`make crossings` gives -37.8 mV at fs_hot_low_vdd without mismatch (XP1C -37.8 mV, XP4C
-33.4 mV, with XP1 at +54.6 mV) and -48.1 to -30.6 mV over 10 samples, at commit 6d90d8a.
The threshold still lies within 16.19 to 19.47 kOhm in those samples.

Fix still to be made: the window must grow, not move. Lower Vdsat in the input cascodes
(wider XP1C and XP4C) or a cascode bias that follows the mirror device's own Vsg would widen
it. Both change the drawn difference mirror and add capacitance to the mirror inputs, which
must then be checked against the threshold's spread (R15).
