# Weak equalise at fs_cold on the extracted column

Over 40 mismatch samples on the extracted column the threshold's spread at fs_cold was 7.06 %
of its mean, and two samples sat far below the rest: 12.90 kOhm (offset +24.2 %) and
14.37 kOhm (+11.0 %). The same seeds at the other corners gave no such tail.

Cause: the equalise switches between A and B (XNEQ, nfet W 1 L 0.15, and XPEQ, pfet W 1
L 0.25) see barely one threshold of drive at fs, 1.62 V and -40 C with A and B near
0.8 V. The extraction puts about 45 fF of wiring on each of A and B, and with that load the
pair took several nanoseconds to erase the previous decision. In the two tail samples A - B
was still -66 and -74 mV at the release of `eq` (under 20 mV in the other 38), so the latch
started each read far from balance.

We found it by reading A - B across the equalise phase in every sample's last bisection step,
then confirmed it on the same 40 seeds with the switch widths edited in the extracted
netlist (runs outside CI, with the `threshold` deck of commit c25e4a4):

| Variant | Threshold sigma / mean | Least sample | Offset sigma |
|---|---|---|---|
| as drawn | 7.06 % | 12.90 kOhm | 5.87 % |
| XNEQ and XPEQ W 4, dummies W 2.5 | 5.23 % | 15.17 kOhm | 3.80 % |
| the same with the latch PMOS pair at 4 times its area (seeds 21 to 40) | 5.91 % | 15.34 kOhm | 4.42 % |
| the same with the latch NMOS pair at 4 times its area (seeds 21 to 40) | 5.95 % | 15.34 kOhm | 4.52 % |

The latch pairs' own mismatch made no difference (the W 4 row gives 5.93 % on seeds 21 to
40), so they were left at their size.

Fix: XNEQ and XPEQ are W 4 and their charge-injection dummies W 2.5, so A - B is back under
a few millivolts at the release in every sample. The latch was redrawn with the wider
switches, mirror-symmetric as before.
