# Threshold offset budget

The read threshold is where the cell current equals the reference current, so every mismatched device on either path moves it. We measure each device's share in the clocked read itself, because the fuse's difference reaches the mirror copies only through the input node and is still settling when the latch strobes.

## Method

- The flip point without mismatch is bisected with the threshold deck, and three reads are then run with the fuse under test at that value. The figure is v(a) - v(b) at the strobe (sae at 10 % of vdda) of the third read.
- The fuse is stepped by +/-0.5 % to calibrate the figure, against the cell current averaged from the release of eq to the strobe, and against the fuse value. Their ratio is the clamp factor, the change of threshold per change of cell current.
- A 2 mV source is placed in series with each device's gate in a copy of the schematic, and the reference resistor is lengthened by 0.25 %. The change of the figure gives the device's sensitivity.
- A device's share is its sensitivity times its threshold sigma from the kit's delvto (sw_mm_vth0 over sqrt(W L), with the nfet_01v8 geometry factors), with W and L read from the netlist. Groups and the total are quadrature sums.
- The measured sigma is the sample standard deviation of the threshold bench's mismatch samples on the schematic. The bench's bisection step of 1.1 % adds about 0.3 % in quadrature to both measured figures.

At tt the flip point is 20.109 kOhm, the reference current 9.317 uA, the figure moves 22.84 mV per percent of cell current and the clamp factor is 1.225. Opposite steps on XNC gave changes that differ by 7.9 % of their size.

At fs_cold the flip point is 16.547 kOhm, the reference current 9.167 uA, the figure moves 23.44 mV per percent of cell current and the clamp factor is 1.238. Opposite steps on XNC gave changes that differ by 0.8 % of their size.

## Budget

Sensitivities are per mV of gate voltage, or per percent of value for the resistor; a group's members are given in order. Shares are in percent of the reference current (offset) and of the threshold.

| Group | Device | Sigma | Sensitivity at tt, % of I_ref per unit | Offset share at tt, % | Threshold share at tt, % | Sensitivity at fs_cold, % of I_ref per unit | Offset share at fs_cold, % | Threshold share at fs_cold, % |
|---|---|---|---|---|---|---|---|---|
| Clamp pair | W/L 16/0.5 | 1.31 mV | -0.435 / -0.052 | 0.574 | 0.846 | -0.349 / +0.023 | 0.459 | 1.057 |
| Clamp replica | W/L 16/0.5 | 1.31 mV | +0.310 | 0.406 | 0.065 | +0.430 | 0.564 | 0.004 |
| Mirror XP1/XP4 | W/L 8/2 | 2.72 mV | -0.660 / +0.545 | 2.332 | 2.832 | -0.488 / +0.700 | 2.323 | 2.825 |
| Mirror XP2/XP5 | W/L 8/2 | 2.72 mV | +0.395 / -0.329 | 1.399 | 1.706 | +0.347 / -0.346 | 1.334 | 1.652 |
| Mirror XP3/XP6 | W/L 8/2 | 2.72 mV | +0.358 / -0.363 | 1.387 | 1.713 | +0.365 / -0.359 | 1.393 | 1.707 |
| Cascodes XP1C/XP4C | W/L 12/0.5 | 4.45 mV | -0.074 / +0.013 | 0.334 | 0.101 | -0.009 / +0.114 | 0.510 | 0.065 |
| Cascodes XP2C/XP5C | W/L 12/0.5 | 4.45 mV | -0.054 / -0.014 | 0.246 | 0.199 | +0.010 / -0.010 | 0.061 | 0.077 |
| Cascodes XP3C/XP6C | W/L 12/0.5 | 4.45 mV | -0.067 / +0.023 | 0.314 | 0.068 | +0.114 / -0.008 | 0.507 | 0.060 |
| Sinks XN3/XN6 | W/L 4/2 | 1.25 mV | +0.473 / -0.552 | 0.912 | 1.198 | +0.705 / -0.592 | 1.155 | 1.302 |
| Sinks XN4/XN7 | W/L 4/2 | 1.25 mV | -0.557 / +0.567 | 0.997 | 1.220 | -0.612 / +0.607 | 1.081 | 1.338 |
| Keep-alive sinks XNKB/XNKR | W/L 0.42/2 | 6.19 mV | -0.110 / +0.059 | 0.773 | 1.341 | -0.019 / +0.167 | 1.038 | 1.348 |
| Input precharge sinks XNPC/XNPR | W/L 4/2 | 1.25 mV | +0.000 / -0.055 | 0.068 | 0.057 | -0.000 / -0.000 | 0.000 | 0.000 |
| Latch NMOS XNA/XNB | W/L 2/0.5 | 4.31 mV | not measured | not counted | not counted | not measured | not counted | not counted |
| Latch PMOS XPA/XPB | W/L 2/0.5 | 10.9 mV | not measured | not counted | not counted | not measured | not counted | not counted |
| Access devices | W/L 2/0.15 | 11.2 mV | +0.006 / -0.005 | 0.082 | 0.074 | +0.128 / -0.003 | 1.430 | 0.069 |
| Reference resistor XRF | 1.41 x 86 um | 0.193 % | +0.082 | 0.016 | 0.190 | +0.010 | 0.002 | 0.238 |
| Quadrature sum |  |  |  | **3.54** | **4.41** |  | **3.97** | **4.49** |
| Measured on the schematic |  |  | 40 samples | 2.82 | 3.56 | 40 samples | 2.69 | 3.60 |
| Sum over measured |  |  |  | 1.25 | 1.24 |  | 1.48 | 1.25 |

Not counted: the cross-coupled pair of the latch, which carries no current before the strobe, so its mismatch does not show in the figure and needs the decision itself (paired runs of the extracted column at fs_cold with either pair at four times its area left the threshold's spread unchanged within 1 %, see the note on the weak equalise in doc/failures); the bias generator, the timer and the word-line drivers, which feed both paths alike; and the fuse, which the bench models without mismatch. The kit draws no mobility or oxide mismatch for these devices (those lines of its models are commented out), and the resistor's sigma includes its head.

## Schematic against extraction

A current of 0.5 % of the reference is injected into each net for the whole run, and its effect is given as the shift of the offset per percent injected. Gate sources cannot be placed in the flat extraction, so these injections stand in for them.

| Net | Schematic at tt | Extracted at tt | Ratio | Schematic at fs_cold | Extracted at fs_cold | Ratio |
|---|---|---|---|---|---|---|
| dc | +1.176 | +1.317 | 1.12 | +1.303 | +1.511 | 1.16 |
| dr | -1.092 | -1.332 | 1.22 | -1.307 | -1.528 | 1.17 |
| sc1 | +1.173 | +1.313 | 1.12 | +1.310 | +1.531 | 1.17 |
| sc2 | -0.605 | -0.800 | 1.32 | -0.477 | -0.854 | 1.79 |
| sr1 | -1.118 | -1.328 | 1.19 | -1.314 | -1.547 | 1.18 |
| sr2 | +0.593 | +0.805 | 1.36 | +0.616 | +0.846 | 1.37 |
| a | -0.496 | -0.797 | 1.61 | -0.395 | -0.836 | 2.12 |
| b | +0.599 | +0.802 | 1.34 | +0.618 | +0.828 | 1.34 |
| bl | +1.330 | +1.603 | 1.21 | +1.882 | +1.809 | 0.96 |
| rl | -1.654 | -1.656 | 1.00 | -1.570 | -1.903 | 1.21 |
| xmirror.sc3 | -0.638 | -0.860 | 1.35 | -0.304 | -1.011 | 3.32 |
| xmirror.sr3 | +0.436 | +0.858 | 1.97 | +0.710 | +1.019 | 1.44 |
| xmirror.nc | -0.931 | -0.854 | 0.92 | -0.707 | -0.979 | 1.39 |
| xmirror.nr | +0.428 | +0.851 | 1.99 | +0.709 | +0.987 | 1.39 |
| Clamp factor | 1.225 | 1.243 |  | 1.238 | 1.255 |  |
| A - B per % of cell current, mV | 22.84 | 6.24 |  | 23.44 | 6.36 |  |

Generated by `benches/offset_budget.py report` from the budget runs in build/budget at commit 6d90d8a.
