# Output cascodes in triode at the strobe

The first threshold run at tt gave `headroom_mv` of -43 mV. The output cascodes at A and B
had 0.14 V across them at the strobe, while the mirror devices under them had 0.56 V,
about 0.3 V more than they need.

Cause: the cascode bias diode had one eighth of the mirror W/L, which put `vcasp` about
2.8 Vov below the mirror gate and gave the headroom to the wrong device.

Fix: the diode has a quarter of the mirror W/L (W 2, L 2), which moves about 0.2 V from
the mirror device to its cascode. `headroom_mv` is now positive at tt. It is still
negative at ff_hot, sf_hot and fs_cold (-56 to -100 mV), where A and B have moved far
from the common mode by the strobe. Those cases are closed in the notes "Input cascodes in
triode at ff and 85 C" and "Output cascodes in triode while the latch integrates".
