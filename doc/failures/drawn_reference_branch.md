# Margin high and ss_cold on the drawn segmented reference

The drawn column with the segmented reference branch missed rows that the schematic met.
The signoff run of commit 22b8e68 (inverter on mhi at W 0.42) and the clean-clone CI run of
8d0a349 (inverter at W 4), both on the extracted column:

| Row | 22b8e68 | 8d0a349 | Limit |
|---|---|---|---|
| `threshold_margin_high`, 10 samples at fs_cold and sf_hot | 32.39 to 64.07 kOhm | 31.35 to 56.26 kOhm | 24 to 64 |
| `mode_reads`, sf_hot at margin high | 7 of 8 | 7 of 8 | 8 |
| `model_threshold_margin`, margin high | (not run) | 12.34 % sf_hot, 11.33 % ff_hot, 10.37 % tt | 10 % |
| `offset_mean` at ss_cold, 40 samples | +3.50 % | +4.11 % | -1.5 to 1.5 % |

With the one-piece 20 kOhm reference the same row read +1.06 % at ss_cold (CI run of
6d90d8a). The miss of `mode_reads` is the 50 kOhm fuse, which reads intact at margin high at
sf_hot because the threshold there is about 52 kOhm.

## Margin high

At margin high the branch's inner nodes hold charge from between reads, which drains through
the branch as the read starts, and the slow difference mirror carries the deficit into the
integration window (see `margin_high_node_charge.md`). Every femtofarad on rm1 and rm2 and
every switch junction there raises the threshold, and the model, whose reference is the
branch's settled resistance, cannot follow it.

## ss_cold

The schematic reads +0.08 % of offset at ss_cold without mismatch and shows no history; the
extraction reads +2.05 % after a blown read and a history shift of +2.2 %. The cause was not
found.

## Attempts

| Attempt | Run | Result |
|---|---|---|
| XSL to W 4, XSN with rm2 on its shared drain | schematic, sf_hot, margin high, no mismatch | 54.46 to 52.16 kOhm (taken) |
| mhi inverter from W 0.42 to W 4 | CI run of 8d0a349 against the signoff run of 22b8e68 | margin-high window met (56.26 kOhm at most); `mode_reads` unchanged; `offset_mean` at ss_cold +3.50 to +4.11 % (taken) |
| no wiring capacitance on rm1, rm2 and rx, the best a redrawn branch could reach | extracted netlist of 8d0a349 edited by hand | margin high without mismatch 44.82 to 43.86 kOhm at tt and 40.22 to 39.36 kOhm at ff_hot, 9.1 and 10.2 % above the model; the 50 kOhm read at sf_hot still intact; `offset_mean` at ss_cold over the same 40 samples +4.11 to +3.95 % |
| 3.3 fF more on rl, the resistor's end capacitance that the one-piece reference gave rl | extracted netlist of 8d0a349 edited by hand, the same 40 samples at ss_cold | +4.11 to +4.11 % |

The edited runs were made with signoff's own start-up file beside each deck, so they draw the
same mismatch as the CI run. Runs made earlier without it drew other values, and their
sample-by-sample comparisons are not used here.

Rows `mode_reads`, `model_threshold_margin` and `offset_mean` stay open after these
attempts. A branch that selects its mode with three replica access devices on the reference
word line, one at each of rm1, rm2 and rx, would leave no large switch on an inner node and no
switch in the normal path; it is not built. The ss_cold shift needs a search through the
extraction's parasitics group by group.
