# Input cascodes in triode at ff and 85 C

At the flip point the input cascodes XP1C and XP4C had 108 mV across them at the strobe
against a Vdsat of 200 mV, at ff, 1.98 V and 85 C. `headroom_mv` was -99 mV there.

Cause: two effects added up. Each read began with both mirror inputs at the 1 uA keep-alive
level, and the 0.4 pF of gate on each input had not settled by the strobe, so the mirror's
Vsg was 76 mV short of its settled value. A cascode's Vds is that Vsg less the Vds of the
mirror device below it. In addition, at ff and 85 C the window between the two devices'
saturation limits was under 90 mV wide, and the quarter-size `vcasp` diode gave the mirror
device 180 mV more than it needed.

Fix:
- While `rd` is low, two 10 uA sinks in the bias mirror pull the shorted mirror inputs to a
  read's current, so each read starts near its settled level.
- The cascodes are W 12 (W/L 24), which lowers their Vdsat and widens the window.
- The `vcasp` diode is W 3 (3/8 of the mirror W/L), which splits the window between the
  mirror device and its cascode at ff and 85 C.

Without mismatch, `headroom_mv` is now 49 mV at ff_hot and 62 to 86 mV at the other four
corners (schematic); eight mismatch samples at ff_hot gave 38 to 50 mV.
