# Crossings of the specification's ranges

The five sign-off corners pair slow transistors with cold, high supply with fast and hot, and
move the poly resistors and capacitors with the transistors. Before the corners were taken as
closed, each block's shortest bench was run once at four crossings that those corners leave out.
The read-path blocks, the strobe driver, the timer, the bias generator and the word-line drivers are all in the
one-column `access` and `threshold` benches, and `wake` adds the logic and the whole macro.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| `ss_cold_typ` | ss | 1.62 V | -40 C | typical |
| `ff_hot_low_vdd` | ff | 1.62 V | 85 C | low |
| `ff_hot_rc_high` | ff | 1.98 V | 85 C | high |
| `ss_cold_rc_low` | ss | 1.62 V | -40 C | low |
| `fs_hot_low_vdd` | fs | 1.62 V | 85 C | low |

`make crossings` runs them (`benches/crossings.toml` adds the five corners to the macro's
configuration), and repeats the threshold bench with 10 mismatch samples at the two hot,
low-supply crossings. The figures below come from those runs on commit 6d90d8a, with the
drawn column extracted and the rest of the macro as schematic, except the access times. Those
come from the access bench alone at the five crossings on commit 32e8b20
(`signoff sim benches/crossings.toml access`), which drives the core through the routed
logic's port cells and the strobe driver.

| Crossing | Access, blown / intact (ns) | Threshold after blown / intact read (kOhm) | Offset (%) | `headroom_mv` |
|---|---|---|---|---|
| `ss_cold_typ` | 14.82 / 14.81 | 19.05 / 19.47 | +1.8 | 73.3 |
| `ff_hot_low_vdd` | 10.34 / 10.14 | 18.04 / 18.04 | -1.1 | 14.3 |
| `ff_hot_rc_high` | 13.12 / 12.99 | 23.91 / 23.91 | -0.8 | 55.5 |
| `ss_cold_rc_low` | 13.34 / 13.28 | 16.02 / 16.55 | +3.0 | 61.8 |
| `fs_hot_low_vdd` | 11.71 / 11.58 | 17.85 / 17.85 | -0.2 | **-37.8** |

With 10 mismatch samples:

| Crossing | Threshold, least to greatest (kOhm) | Threshold sigma / mean | Offset mean / sigma (%) | `headroom_mv`, least to greatest |
|---|---|---|---|---|
| `ff_hot_low_vdd` | 16.19 to 19.89 | 5.45 % | -2.07 / 4.37 | 2.7 to 26.3 |
| `fs_hot_low_vdd` | 16.19 to 19.47 | 5.00 % | -1.38 / 3.88 | **-48.1 to -30.6** |

At `fs_hot_low_vdd` the input cascodes XP1C and XP4C are out of saturation at the strobe in
every run (XP1C -37.8 mV and XP4C -33.4 mV without mismatch, while XP1 keeps 54.6 mV). The
threshold still lies inside the specification's window there, but the compliance that the
project row `mirror_headroom` holds at the sign-off corners is not met at this crossing. Three
recorded attempts on the `vcasp` diode missed, so it stays in the pending list
(`doc/failures/cascode_window_at_fs_hot.md`). Every other crossing keeps every clamp and
mirror device in saturation, with the least room, 2.7 mV, at `ff_hot_low_vdd` under mismatch.
The mean offset of the 10 samples at `ff_hot_low_vdd`, -2.07 %, is also outside the 1.5 % that
the project row `offset_mean` holds at the sign-off corners; no mend was tried for it, and it
is listed as open. With low resistors at ss and -40 C the threshold shifts by 3.3 % with the
previous read, the largest history shift seen.

The wake bench was not rerun at the crossings after the clamp, equalise and timer changes. In
the earlier run on commit a86fabf it gave 399.1 ns at each of the four first crossings, and a
power-down current of 0.20, 0.59, 0.60 and 0.20 uA.

## Boot load with a dead bias

The boot bench gives its supply-current figure only if the latch fired 16 times during the
load and column 0 still had at least 5 uA of bias at the last strobe, so a load without bias
cannot pass on its low current. It was run at tt on pattern 2, with the column as schematic,
once with the radio's source into `ibias` set to 0 and once set to 3 uA. In both runs `sae` fired fewer than 16 times,
the measure of the last strobe found nothing, and the run gave no figure, which `signoff`
counts as a failed run. The bias check itself (5 uA at the last strobe) was therefore not
reached in either run.
