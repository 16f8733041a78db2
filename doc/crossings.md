# Crossings of the specification's ranges

The five sign-off corners pair slow transistors with cold, high supply with fast and hot, and
move the poly resistors and capacitors with the transistors. Before the corners were taken as
closed, each block's shortest bench was run once at four crossings that those corners leave out.
The read-path blocks, the timer, the bias generator and the word-line drivers are all in the
one-column `access` and `threshold` benches, and `wake` adds the logic and the whole macro.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| `ss_cold_typ` | ss | 1.62 V | -40 C | typical |
| `ff_hot_low_vdd` | ff | 1.62 V | 85 C | low |
| `ff_hot_rc_high` | ff | 1.98 V | 85 C | high |
| `ss_cold_rc_low` | ss | 1.62 V | -40 C | low |

`make crossings` runs them (`benches/crossings.toml` adds the four corners to the macro's
configuration). The figures below come from that run on commit a86fabf, with the
drawn column extracted and the rest of the macro as schematic, without mismatch.

| Crossing | Access, blown / intact (ns) | Threshold after blown / intact read (kOhm) | Offset (%) | `headroom_mv` | Wake-up (ns) | Power-down current (uA) |
|---|---|---|---|---|---|---|
| `ss_cold_typ` | 12.33 / 12.22 | 18.84 / 19.47 | +1.7 | 74 | 399.1 | 0.20 |
| `ff_hot_low_vdd` | 8.61 / 8.42 | 18.24 / 18.04 | -1.0 | 11 | 399.1 | 0.59 |
| `ff_hot_rc_high` | 11.10 / 10.92 | 24.17 / 23.91 | -0.7 | 56 | 399.1 | 0.60 |
| `ss_cold_rc_low` | 11.13 / 10.97 | 16.02 / 16.55 | +2.7 | 65 | 399.1 | 0.20 |

Every row of the specification and every row of the project's own that these benches print was met
at all four crossings, and no block stopped working, so no case was added as a row. Two
figures sit closer to their limits than at the sign-off corners:
- At ff and 85 C with a 1.62 V supply the input cascodes keep only 11 mV at the strobe, against
  48 mV at ff_hot. The mirror's gate then sits lowest below the supply, which leaves the least
  room for the cascode. Mismatch was not run there.
- With low resistors at ss and -40 C the threshold falls to 16.0 kOhm after a blown read and
  shifts by 3.3 % with the previous read, the largest history shift seen.

## Boot load with a dead bias

The boot bench gives its supply-current figure only if the latch fired 16 times during the
load and column 0 still had at least 5 uA of bias at the last strobe, so a load without bias
cannot pass on its low current. It was run at tt on pattern 2, with the column as schematic,
once with the radio's source into `ibias` set to 0 and once set to 3 uA. In both runs `sae` fired fewer than 16 times,
the measure of the last strobe found nothing, and the run gave no figure, which `signoff`
counts as a failed run. The bias check itself (5 uA at the last strobe) was therefore not
reached in either run.
