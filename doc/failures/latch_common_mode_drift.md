# Output cascodes in triode while the latch integrates

At sf_hot and fs_cold the output cascodes XP2C and XP5C were in triode at the strobe
(`headroom_mv` -53 and -95 mV), and at ss_cold they had almost no margin.

Cause: A and B were equalised at the trip point of a copy of the latch inverter, 0.82 to
1.10 V, which sits at the top of the output window (about vdda - 0.5 V). While they
integrate, both nodes drift up together by as much as 0.27 V, because the NMOS sinks lag
the PMOS copies by one mirror stage.

Fix: A and B are equalised near one NMOS threshold, from a 2.5 uA copy of the column bias
into a low-density NMOS diode (W 4, L 0.5). The equalise level is now 0.55 V at ff_hot and
0.67 V at tt, rising to 0.97 V at ss_cold where the drift is only 40 mV. The output
cascodes keep at least 140 mV at the strobe at every corner without mismatch (schematic).
