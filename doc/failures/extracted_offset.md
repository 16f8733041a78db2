# Threshold offset moved on the extracted column

On the first extracted column the threshold at tt moved from 20.1 to 19.3 kOhm, an offset
of +2.5 % of the reference current where the schematic gave -0.1 %.

Cause: the first layout wired the cell side and the reference side differently. A coupled
6.6 fF to `dr` against 0.4 fF from B to `dc`, B coupled 10 fF to the cell sink's gate
against 4.4 fF from A to the reference sink's gate, and the mirror inputs differed by
4.8 fF in total. Each difference moves one side's current while the latch integrates.

Fix, in two steps:
- The matched rows were reordered so that every device and its twin sit mirror-symmetric
  (mirrors D 3 2 1 4 5 6 D over D 6 5 4 1 2 3 D, sinks D 3 4 7 6 D over D 6 7 4 3 D), and
  every twin pair of nets is routed as mirror images. Every coupling of a cell-side net now
  matches that of its twin within 0.3 fF or 10 %, and the totals within 0.5 %.
- That left 13.9 fF between the two mirror inputs themselves. Removing only that capacitor
  from the extraction took the offset at ss_cold from +1.8 % to 0.0 % in one run, so the
  inputs were parted and shielded, which cut it to 1.9 fF.

What is left, in runs without mismatch on the final extraction (`signoff sim`, the offset
read at the last bisection step, so each figure carries up to half a step, 0.55 %, of
quantisation): tt -0.5 %, ss_cold +1.9 %, ff_hot -0.7 %, sf_hot -1.2 %, fs_cold -1.7 %. At
ss_cold the threshold also depends on the previous read (+2.2 % after an intact read), which
points at the bit line's recovery between reads at the slowest corner rather than at the
mirror inputs: with the shields the inputs carry 5.6 fF more to the rails, and removing all
their capacitance from the extraction gave +0.2 %, removing only their coupling +1.9 %.

Over 40 mismatch samples on the final extraction (`signoff sim signoff/skifuse.toml threshold`,
outside CI, commit a86fabf) the mean offset is -1.08 % at tt, +0.82 % at ss_cold, -1.18 % at
ff_hot, -1.66 % at sf_hot and -0.64 % at fs_cold. The project row `offset_mean` (within 1.5 %
at each corner) is met at four corners and missed at sf_hot. These were its three recorded
attempts: the schematic mends (every corner within 0.8 % without mismatch, schematic), the
mirror-image layout of the twin nets, and the shielded mirror inputs. The row stays open
with its best figure, -1.66 % at sf_hot.

After the mends for the threshold's margin (a stronger equalise, the clamp pair at W 16,
L 0.5 and 1.4 ns more integration) the mean offsets over the same 40 samples are -0.85 % at
tt, +1.06 % at ss_cold, -0.32 % at ff_hot, -1.29 % at sf_hot and -1.05 % at fs_cold (CI run of
6d90d8a), so `offset_mean` is met at every corner and has left the pending list.
