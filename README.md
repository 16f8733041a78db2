# Skifuse

Skifuse is a hard macro for SKY130 that reads a 16-word by 16-bit poly-fuse OTP array
into a 256-bit shadow register. A low-power radio keeps its synthesizer and receiver trim
codes in it. After reset or a `load` request the macro wakes its analog read paths, reads
the 16 words in 16 clock cycles, raises `valid` and powers the analog part down again.

Each of the 16 columns compares the fuse current with the current of a 20 kOhm
res_high_po reference branch held at the same 0.2 V clamp voltage, so the untrimmed read
threshold is the reference resistor itself. The comparison is current-mode: the difference
currents I_cell - I_ref and I_ref - I_cell are fed straight into the two nodes of a
cross-coupled latch, after the regenerative current comparator of Kaya and Zeki (A
High-Speed CMOS Current Comparator Suitable for Algorithmic Analog-to-Digital Converters,
section 2). The reference branch is a replica of a cell path with its own word line, so
both sides start each read from the same state.

The reference branch is three res_high_po segments of one width (10, 10 and 20 kOhm), with
two NMOS switches at its access-device end, so the macro can also read against 10 kOhm
(margin low) and 40 kOhm (margin high) with ratios held by the resistor's matching. A
request with `margin` at 01 or 10 is a verify: the array is read in that mode and each word
is compared with the one already in `trim`, which, like `valid`, stays untouched. A
difference sets `margin_fail`. After programming, a verify at margin high finds weakly blown
fuses, and in the field a verify at margin low finds intact fuses that have drifted up.

One column's read path, its five blocks from the bitline clamp to the output latch, is drawn
in Magic from the kit's device generators (one script a block under `layout/`) and extracted. The benches
read through that extracted column; the bias generator, timer, word-line drivers and array
are schematic, and the logic runs as RTL in co-simulation. A real-number SystemVerilog
model of the whole macro (`model/`) takes its parameters from block runs at each corner and
serves the radio's chip-level simulations. The logic has a self-checking bench around that
model, a reset test, and a run of the kit's stock OpenROAD flow. `doc/datasheet.md` is the
macro's datasheet.

## Block diagram

```
             clk rst_n load margin[1:0]          busy valid trim[255:0] margin_fail margin_q
                      |                                        ^
              +-------v----------------------------------------+-------+
              | skifuse_logic: request synchroniser, sequencer,        |
              | margin verify, shadow register (sky130_fd_sc_hd)       |
              +---+-----------+----------------------------------^-----+
                  | pd rd     | wl_n[16:0]                       | dout[15:0]
                  | mlo mhi   |                                  |
   ibias          v           v                                  |
 ---->+------------------+  +-----------------+                  |
      | bias_generator   |  | wordline_driver |x17               |
      +--+------------+--+  +---+---------+---+                  |
         | ib[15:0]   | ibt     | wl[15:0]| wlr                  |
         |      +-----v------+  |         |                      |
         |      | sense_timer|  |         |                      |
         |      +-----+------+  |         |                      |
         |            | eq sae  |         |                      |
   +-----v------------v---------|---------v------------+         |
   | column x16 (drawn: 40 x 117.06 um)                |         |
   |  bias_mirror -> bitline_clamp -> difference_mirror|         |
   |           -> sense_latch -> output_latch ---------+---------+
   |  reference 10 + 10 + 20 kOhm, switched by mlo, mhi|
   +------------------+--------------------------------+
                      | bl[15:0], rl[15:0]
              +-------v---------------------------+
              | fuse_array: 16 x 16 cells, each an |
              | nfet_01v8 access device and a fuse |
              +------------------------------------+
```

## Results

The figures below come from the clean-clone CI run (`.ci/run`, empty HOME) of commit
6d90d8a, taken from that run's `build/signoff/skifuse/spec/table.md`,
`build/signoff/skifuse_column/spec/table.md` and the logs of its benches. The column's read
path is the extracted layout in every bench; the bias generator, timer, word-line drivers
and array are schematic. (`signoff` marks these rows "met on the schematic" because those
other blocks have no layout; its row titles name the extracted column.) The verdicts of that
run were SIGNOFF OPEN for the macro, with its one failing row on the pending list, and
SIGNOFF PASS for the drawn column.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Read threshold, 5 corners x 40 mismatch samples | 12 to 32 kOhm | 15.51 kOhm (greatest 26.65) | fs_cold, sample 5 | met, extracted column |
| Threshold offset sigma, 40 samples | at most 5 % | 3.52 % | tt | met, extracted column |
| Read access, intact fuse | at most 20 ns | 15.60 ns | ss_cold | met, extracted column |
| Read access, blown fuse | at most 20 ns | 15.61 ns | ss_cold | met, extracted column |
| Read access of the drawn column, blown fuse (`skifuse_column`) | at most 20 ns | 15.61 ns | ss_cold | met, extracted column |
| Wake-up, request to first valid word | at most 500 ns | 399.1 ns | every corner | met, extracted column |
| Power-down current, pin current included | at most 1 uA | 0.62 uA | ff_hot | met, extracted column |
| Boot load, patterns 0, 1 and 3 | 256 bits | 256 | tt | met, extracted column |
| Boot load, patterns 0 and 1 | 256 bits | 256 | every corner | met, extracted column |
| Boot-load supply current, all intact | at most 6 mA | 1.87 mA | tt | met, extracted column |
| Model threshold against the transistor threshold | at most 10 % | 1.64 % | ss_cold | met, model and extracted column |
| Logic bench around the model, failed checks | 0 | 0 | | met, RTL and model |
| Reset test, unknown output bits | 0 | 0 | RTL and synthesised netlist | met |
| Route violations after the stock OpenROAD flow | 0 | 0 | | met, flow |
| Setup slack, 5 % derate, slow / fast library | at least 0 ns | 7.61 / 12.47 ns | | met, flow |
| Hold slack, 5 % derate, slow / fast library | at least 0 ns | 0.134 / 0.120 ns | | met, flow |
| DRC and LVS of the drawn column (`skifuse_column`) | no errors, match | none, match | | met, layout |

Stretch rows, which gate nothing: the offset sigma misses 2 % (3.52 %), and read access
misses 8 ns at every corner (9.87 to 15.61 ns). The boot-load current is that of `vdda`;
the logic's current is not simulated, and the flow estimates it at 0.58 mA (1.05 mW at
1.8 V, see Logic below).

The project's own rows, from the same run:

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| `threshold_spread`: threshold sigma over mean, 40 samples at each corner | at most 0.0638 | 0.0498 | ff_hot | met |
| `offset_sigma_corners`: offset sigma, 40 samples at each corner | at most 4.5 % | 4.00 % | ff_hot | met |
| `mirror_headroom`: least Vds - Vdsat of every clamp and mirror device at the strobe | at least 0 mV | 25.3 mV | ff_hot, sample 36 | met |
| `offset_mean`: mean offset of 40 samples at each corner | -1.5 to 1.5 % | -1.29 % | sf_hot | met |
| `threshold_history`: threshold after a blown and after an intact read, no mismatch | 12 to 32 kOhm | 16.73 kOhm (greatest 23.91) | fs_cold | met |
| `offset_sigma_kept`: offset sigma at tt held at the 2.40 % of the first schematic | at most 2.40 % | 3.52 % | tt | missed, pending |
| `dout_hold`: `dout` holds through the equalise edge | 1 | 1 | every corner | met |
| `model_threshold_range`: threshold of the model | 12 to 32 kOhm | 16.64 kOhm (greatest 23.62) | fs_cold | met, model |

`offset_sigma_kept` stays in `signoff/pending` after three recorded attempts
(`doc/failures/offset_sigma.md`). `threshold_spread` holds every corner's mean plus and minus
4.5 sigma inside the 12 to 32 kOhm window: its bound is (16.84 - 12) / (4.5 x 16.84) from
fs_cold's mean, the lowest, and it is applied at every corner. `mirror_headroom` covers the
clamp pair, all six PMOS mirror devices and their cascodes, and the four NMOS sinks.

By corner, over the 40 mismatch samples of the same run (extracted column):

| Corner | Threshold, kOhm: least / mean / greatest | Sigma / mean | Mean - 4.5 sigma / mean + 4.5 sigma, kOhm | Offset mean / sigma, % | Least headroom, mV | History shift, % | Access blown / intact, ns | Power-down current, uA |
|---|---|---|---|---|---|---|---|---|
| tt | 18.64 / 20.31 / 22.65 | 4.21 % | 16.46 / 24.16 | -0.85 / 3.52 | 77.4 | -1.1 | 11.67 / 11.58 | 0.24 |
| ss_cold | 20.33 / 21.78 / 24.44 | 4.25 % | 17.61 / 25.95 | +1.06 / 3.82 | 60.8 | +2.2 | 15.61 / 15.60 | 0.20 |
| ff_hot | 16.55 / 17.92 / 20.33 | 4.98 % | 13.91 / 21.94 | -0.32 / 4.00 | 25.3 | -1.1 | 10.05 / 9.87 | 0.62 |
| sf_hot | 22.17 / 24.02 / 26.65 | 4.07 % | 19.62 / 28.43 | -1.29 / 3.50 | 78.3 | 0.0 | 12.07 / 11.88 | 0.29 |
| fs_cold | 15.51 / 16.84 / 18.84 | 4.25 % | 13.61 / 20.06 | -1.05 / 3.55 | 64.8 | 0.0 | 12.07 / 11.99 | 0.19 |

The history shifts come from the threshold runs' logs (`history_shift_pct`). The bisection
step is 1.1 %, so a history shift of 1.1 % is one step. The narrowest margin to the window is
at fs_cold, where the mean less 4.5 sigma is 13.61 kOhm, 13 % above the 12 kOhm limit; in the
CI run of 4921e2d, before the mends below, the lowest sample alone was 12.90 kOhm.
`doc/crossings.md` gives the benches at five crossings of the specification's ranges.

### Threshold margin

Three changes took the threshold's spread at fs_cold from 7.06 % to 4.25 % of its mean and
the least sample from 12.90 to 15.51 kOhm, each measured on the extracted column over the
same 40 seeds at fs_cold (runs outside CI):

| Change | Threshold sigma / mean at fs_cold | Least sample, kOhm |
|---|---|---|
| as in the CI run of 4921e2d | 7.06 % | 12.90 |
| equalise pair W 4 in place of W 1 (`doc/failures/weak_equalise_at_fs_cold.md`) | 5.23 % | 15.17 |
| and 1.4 ns more integration (sae ramp capacitor 7.6 um square in place of 7 um) | 5.13 % | 15.17 |
| and the clamp pair and its replica at W 16, L 0.5 in place of W 4, L 1 | 4.25 % | 15.51 |

The second row was run with the switch sizes edited into the extracted netlist, the third
with the redrawn latch, and the last is the CI run of 6d90d8a with the redrawn clamp. The equalise was the reason why the
extraction carried so much more offset than the schematic at fs_cold: at 1.62 V and -40 C its
W 1 switches barely conducted at A and B's level, and with the wiring of the drawn column on A
and B they left up to 70 mV of the previous decision at the release of `eq`. The longer
integration costs read access (15.61 ns at ss_cold, from 13.69 ns). Larger mirrors were not
tried in the column, because paired runs show that they raise the offset in this read path
(R15 in `doc/design_review.rst`).

`make budget` (`benches/offset_budget.py`) measures each matched group's share of the
threshold in the clocked read, from a 2 mV source in series with each gate of the schematic,
and compares the schematic with the extraction by currents injected at labelled nets. Its
note, `doc/offset_budget.md`, comes from runs at commit 6d90d8a. The three PMOS mirror pairs
carry the largest shares (2.83, 1.71 and 1.71 % of the threshold at tt), then the two NMOS
sink pairs, the keep-alive sinks and the clamp pair (1.2 to 1.3 % each). The quadrature sum,
4.41 % at tt and 4.49 % at fs_cold, lies 24 and 25 % above the 40-sample sigma of the
schematic (3.56 and 3.60 %), outside the 20 % that the budget was to reach; the excess was not
traced. On the extraction A - B moves 6.2 to 6.4 mV per percent of cell current against 23 mV
on the schematic, because the wiring adds about 47 fF to each of A and B, so anything that
sets A and B before the strobe weighs nearly four times as much there.

## Model

`model/skifuse_model.sv` has the macro's pins, with the supplies and `ibias` as `real`. It
contains `skifuse_logic` itself and `skifuse_core_model`, which reads each column by its
equations:

    I_cell = (V_clamp + dV_clamp) / (R_fuse + R_access)
    I_flip = V_clamp / (R_ref + R_access,ref) - (I_error,A - I_error,B) / 2

A cell reads 1 (blown) where I_cell < I_flip, and `dout` changes one access time after the
word line rises. A read made while the bias settles (200 ns after `pd` falls), with `vdda`
outside 1.62 to 1.98 V or with `ibias` under 5 uA gives unknown bits. The supply current
`i_vdda` takes one value in power-down, between reads and while `rd` is high. A testbench
sets the fuses with `set_fuse` and `set_word`; `doc/datasheet.md` says how to use it.

The `model` bench (`benches/model.py`) finds the parameters at each corner from operating
points of the extracted column, the bias generator and the array (`benches/model_blocks.sp`),
none of them at the latch's flip point. The reference branch at the read state gives
V_clamp and the reference current; the access device of one cell at that current gives
R_access, and the replica is taken equal to it. With the bit line sinking exactly the
reference current and A and B held at the equalise level, the clamp pair gives dV_clamp
and the difference mirror its error currents. The access bench gives the access time.
The bench then bisects the model's threshold over whole loads in Icarus
(`benches/model_threshold.sv`), bisects the transistor threshold with the `threshold` deck
without mismatch, and compares them. The same model compiles in Verilator
(`make model-verilator`) and gives the same threshold at tt.

Parameters and thresholds from the `model` bench of the CI run of 6d90d8a:

| Corner | R_ref, kOhm | R_access, ohm | V_clamp, mV | dV_clamp, mV | I_error A / B, nA | Access, ns | Model threshold, kOhm | Transistor threshold, kOhm | Error, % |
|---|---|---|---|---|---|---|---|---|---|
| tt | 20.087 | 390.8 | 194.28 | 0.000 | 99.71 / 99.71 | 11.67 | 20.09 | 20.33 | -1.19 |
| ss_cold | 22.048 | 389.0 | 200.15 | 0.000 | 85.34 / 85.34 | 15.61 | 22.05 | 21.69 | +1.64 |
| ff_hot | 17.832 | 381.9 | 181.17 | -0.000 | 115.30 / 115.26 | 10.05 | 17.83 | 18.04 | -1.18 |
| sf_hot | 23.624 | 486.2 | 223.65 | -0.000 | 115.63 / 115.61 | 12.07 | 23.62 | 23.91 | -1.21 |
| fs_cold | 16.642 | 367.6 | 158.57 | -0.000 | 75.66 / 75.66 | 12.07 | 16.64 | 16.73 | -0.51 |

With no mismatch the clamp pair and the two mirror halves match to within 0.1 uV and
0.04 nA, so the model's threshold is the reference resistor at every corner, and the
transistors' flip point lies within 1.7 % of it. The model leaves out the bit-line settling
and the latch's dynamics; the difference was not broken down further. The model's supply
currents (power-down, between reads, reading) are 3.1 nA, 1.22 mA and 1.24 mA at tt: 16 times
the column's operating-point current plus the rest of the bench, without switching currents,
the logic or the `ibias` pin. The wake bench's transient gives 0.24 uA in power-down at tt.

## Logic

`rtl/skifuse_logic.sv` holds the request synchronisers, the sequencer, the latch-based
clock gate that makes `rd`, the margin verify and the 256-bit shadow register.

A request is a rising edge of `load`, two flip-flops after the pin, that finds `busy` low;
`load` held high gives one sequence. `margin` passes two flip-flops in step with `load` and
is taken with the request, so a change during a sequence has no effect:

| `margin` | Sequence | Reference | `mlo`, `mhi` while `busy` | `trim`, `valid` |
|---|---|---|---|---|
| 00 or 11 | load | 20 kOhm | 0, 0 | `valid` falls; `trim` takes the 16 words |
| 01 | verify at margin low | 10 kOhm | 1, 0 | both held; each word read is compared with `trim` |
| 10 | verify at margin high | 40 kOhm | 0, 1 | both held; each word read is compared with `trim` |

Any difference in a verify sets `margin_fail`, which holds until the next load or verify
starts; `margin_q` holds the mode of the last verify. Reset clears both. The boot load after
reset is always a load, whatever `margin` holds, and a verify request while `valid` is low
is dropped. `mlo` and `mhi` are flip-flops that change on the same edges as `pd`, so both
are low in power-down. In simulation an unknown `dout` in a verify makes `margin_fail`
unknown rather than 0, so a read outside its defined conditions cannot pass unseen.

Three benches check the logic.

- `logic`: `benches/logic_tb.sv` runs the logic around the model in Icarus with 19 named
  checks, listed below. It prints the comparisons made by each and the number of named
  checks that failed, and lists those.
- The reset test (`benches/logic_reset_tb.sv`) asserts reset with every input driven, and
  `load` and `margin` toggling off the clock grid, and counts output bits that are ever x
  or z, on the RTL and on the flow's synthesised netlist with the kit's cell models. It
  stops with an error unless both modes of verify ran after the release. It runs inside the
  `logic` bench.
- `flow`: `flow/run.sh` runs the kit's stock OpenROAD flow on `skifuse_logic` for
  sky130hd at 20 MHz with the ss_n40C_1v60 and ff_n40C_1v95 libraries, then times the
  routed design one library at a time with 5 % early and late derates. `rd` is a
  combinational generated clock on its port, because synthesis merges the gate's AND into
  the word decode. `margin`, like `load` and `rst_n`, is a false path into its
  synchroniser; `mlo`, `mhi`, `margin_fail` and `margin_q` have the output delays of `pd`.

| Check | What it covers |
|---|---|
| `boot_after_reset` | reset values, then one load on the third edge after the release |
| `load_request` | one load for one request |
| `request_during_load` | requests 2, 9 and 16 cycles into a load ignored |
| `reset_during_load` | reset values mid-load, then a boot load |
| `distinct_words` | a distinct word at each address |
| `random_pattern` | four pseudo-random patterns with a fixed seed, resistances drawn too |
| `marginal_fuses` | a checkerboard 2 % either side of the model's threshold, and its inverse |
| `busy_valid_sequence` | at every change: `pd` the inverse of `busy`, `rd` only while `busy`, `valid` low through a load and high through a verify, 20-cycle sequences |
| `wake_up` | request to word 0 in `trim` over 50 clock phases, at most 500 ns (worst 399.5 ns, with the request 0.5 ns after a rising edge) |
| `verify_margin_low` | a load, then a verify at margin low with one fuse at 13 kOhm: `trim` unchanged at every edge, `valid` high throughout, `margin_fail` 1, `margin_q` 01 |
| `verify_margin_high_pass` | the next load clears `margin_fail` and keeps `margin_q`; a verify at margin high of 2 and 200 kOhm fuses gives `margin_fail` 0, `margin_q` 10 |
| `verify_margin_high_fail` | one fuse at 30 kOhm fails at margin high; the next verify, with it at 200 kOhm, clears the failure as it starts |
| `reserved_margin` | `margin` 11 gives a load |
| `margin_change_during_load` | `margin` changed twice during a load and during a verify: neither changes mode |
| `verify_without_valid` | with `valid` forced low, a verify request starts nothing; outside a load `valid` is low only in the cycle in which the boot load starts, so the bench forces it |
| `margin_thresholds` | each mode's threshold from the model's equations and parameters (10.044 and 40.171 kOhm typical); fuses 2 % inside it pass, and one fuse 2 % across it in each word in turn fails |
| `load_held` | `load` held high from the request to 60 cycles past the end gives one load, and one verify |
| `reset_to_normal` | reset with `margin_fail` set and `margin` 01 held: both outputs cleared, the boot load a normal load that reads `trim` normally, the next request a verify |
| `margin_switches` | at every change: `mlo` and `mhi` low while `pd` is high, and high only in a verify of their mode; one rise for each verify |

Figures of runs of the `logic` and `flow` benches (`signoff sim ... --corner tt`) outside
CI, on the parent commit cabcd28 with the margin verify added: `failures = 0` and
`reset_unknown_outputs = 0`, with 0 of 282 output bits unknown on the RTL and on the netlist
in 5 sequences, 2 of them verifies at margin low and 2 at margin high.

| Figure | Value |
|---|---|
| Route violations | 0 |
| Setup slack, slow / fast library | 8.63 / 12.88 ns |
| Hold slack, slow / fast library | 0.179 / 0.151 ns |
| Cell area | 17631 um2, 15327 um2 without the margin verify (CI run of 6d90d8a) |
| Die | 181.97 x 181.97 um, 2 um between core and die edge |
| Power at the typical library, 20 MHz, inputs toggling once in ten cycles | 1.33 mW (estimate) |

The margin verify takes the synthesised area from 10505 to 12668 um2. With the default 1 um between core and die edge, the last met4 stripe of the power grid fell at
the core's right edge, and the router was left with 18 met3 spacing violations between its
via pads and the pins there; the flow now keeps 2 um.

The constraints add a hold check on every gate where the gated clock meets the word
select, so the word lines cannot glitch after the clock tree is built
(`doc/failures/word_line_glitch.md`).

## Planted faults

Each is a patch that `signoff` applies to a copy of the project; all four were caught in
the CI run of 6d90d8a.

| Fault | Patch | Caught by |
|---|---|---|
| The clamp replica's gate on `vssa`, in the schematic and the layout | `tests/faults/replica_gate_grounded.patch` | `access_blown`: no read gives a figure |
| The reference resistor at half its length, in the schematic and the layout | `tests/faults/reference_half_length.patch` | `model_threshold_range`: 8.44 to 11.97 kOhm |
| One PMOS mirror finger wired across the common centroid, in the layout script | `tests/faults/mirror_finger_crossed.patch` | LVS of `column` |
| The shadow register capturing one cycle early, in the RTL | `tests/faults/capture_one_cycle_early.patch` | `logic_bench`: 8 failed checks |

## Layout

`make layout` runs `layout/column.tcl` in Magic, which sources the shared helpers
(`layout/helpers.tcl`) and one script for each block (`layout/bitline_clamp.tcl` and so
on), stacks the blocks and writes `build/layout/column.gds`. The column is 40.00 x 117.06 um,
4682.4 um2 (`column.area_um2` of the `skifuse_column` run named under Results), with the five
blocks stacked from the array side up:

| Block | From y, um | Drawn as |
|---|---|---|
| `bitline_clamp` | 0 | the reference branch as three res_high_po_1p41 segments of one width (XRF3 20 kOhm in three legs, XRF2 and XRF1 10 kOhm in two legs each, stacked with their first heads in line); the margin switches XSL (one finger of W 4) and XSN (seven fingers of W 4) in one guard ring under the replica access device, with the `mhi` inverter (two fingers of W 2 in each device) over XSN; above them the clamp pair D A B B A A B B A D (fingers of W 4, L 0.5) with dummies in a guard ring |
| `bias_mirror` | 26.50 | column bias input, cascode bias, clamp-gate replica (four fingers like the clamp pair), keep-alive sinks, latch common mode, input precharge and power-down switches |
| `difference_mirror` | 45.50 | six PMOS mirror devices in two common-centroid rows of six fingers and two dummies, cascodes beside them in the same order, NMOS sinks common-centroid with dummies |
| `sense_latch` | 90.06 | latch and its switches mirror-symmetric about the line between A and B; the equalise pair and its dummies split in two fingers, one on each side of that line |
| `output_latch` | 108.11 | set-reset latch gated by `sae` |

Magic measures each segment's centre line as 42.40, 42.40 and 86.00 um, the lengths of the
schematic, which carries the heads of all three; the legs are drawn 0.49 um apart, because at
the generator's 0.48 um no leg length on the grid gives those lengths. `rm1`, `rm2` and `rx`
are labelled. `mlo` and `mhi` enter at the bottom, like `bl` and `rl`; `mlo` shares the track
of `eq`, whose only pad is in the sense latch, and `mhi` takes the last free track.

Rails and control lines run across the column, so columns abut at a 40 um pitch. The
extraction holds the devices and the wire capacitance; wire resistance is not extracted.
In the CI run above, DRC found no errors and LVS matched the column's schematic.

![Drawn column, rendered with KLayout](doc/column_layout.png)

`make layout-plot` renders `doc/column_layout.png` from the GDS.

## Ports

| Pin | Direction | Description |
|---|---|---|
| `vdda`, `vssa` | supply | read paths, bias, timer, word-line drivers and array, 1.62 to 1.98 V |
| `vccd`, `vssd` | supply | logic, same voltage as `vdda` |
| `ibias` | input | 10 uA sourced into the pin while `busy` is high |
| `clk` | input | 20 MHz |
| `rst_n` | input | asynchronous reset, active low; its release requests a load |
| `load` | input | a rising edge requests a load or a verify; ignored where its edge, two flip-flops later, finds `busy` high |
| `margin[1:0]` | input | mode of the request: 00 load, 01 verify at margin low (10 kOhm), 10 verify at margin high (40 kOhm), 11 load; steady from a clock cycle before the rise of `load` until `busy` rises |
| `busy` | output | high from the synchronised request, when the analog part wakes, until it sleeps again |
| `valid` | output | high once all 256 bits are loaded; stays high through a verify |
| `margin_fail` | output | high after a verify that read any bit differently from `trim`, to be read once `busy` has fallen; cleared as the next load or verify starts, and by reset |
| `margin_q[1:0]` | output | mode of the last verify, 01 or 10; 00 after reset |
| `trim[255:0]` | output | word w, bit b at `trim[16*w + b]`; a blown fuse reads 1 |

The radio must stop the `ibias` current while `busy` is low. In power-down the macro holds
the pin at `vssa`, so a source left on would flow to `vssa` at ten times the power-down
limit. The source must reach its value within the 200 ns bias wait that follows the rise of
`busy`. The wake-up bench switches its source with `busy` through a 10 ns turn-on and
counts the pin current in the power-down current.

## Setting up and running

The project needs ngspice 45 with XSPICE and its Icarus bridge (d_cosim, `ivlng`), Icarus
Verilog, Magic, netgen, KLayout, OpenROAD with Yosys and OpenROAD-flow-scripts under
`$FLOW_HOME`, Python 3 with pytest and matplotlib, the SKY130 kit under `$PDK_ROOT`, and
`signoff`, the project's sign-off command. `.ci/run` installs what the machine does not
bring and runs everything that CI runs.

```
make boot    # draws the column, builds the logic and runs one boot load of the whole macro at tt
make test    # the measurement tests and the check of the generated netlists
```

`make sim BENCH=threshold CORNER=ss_cold` runs one bench at one corner without mismatch, and
`make model` runs the model's threshold bench with its typical parameters (`PARAMETERS=`
takes a file that the `model` bench wrote). `signoff run signoff/skifuse.toml` runs every
row at every corner, and `signoff run signoff/skifuse_column.toml` checks the drawn column
(DRC, LVS, extraction and its read access). The last line of each is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which holds every unmet row and every part that is not built yet.
`make plots RUN=...` redraws the datasheet's plots. Outside CI, `make budget` and
`make budget-samples` write the offset budget (`doc/offset_budget.md`), and `make crossings`
runs the benches at the crossings of the specification's ranges (`doc/crossings.md`).

## Benches

Times are the wall time of each run at tt in the CI run of 6d90d8a, read from its run
folders, with eight runs at a time on eight cores; other simulations outside CI shared the
machine during that run, so they are somewhat long. Every ngspice run is single-thread.

| Bench | Circuit | Prints | Time at tt |
|---|---|---|---|
| `threshold` | one column with its bias generator, timer, word-line drivers, 16 cells and the gate loads of the other 15 columns; a bisection of 7 steps from a 10 to 40 kOhm bracket after a blown read, or in both orders with `orders=2` | `r_flip_kohm`, `offset_pct`, `headroom_mv`, `vcm_eq_mv`, and `history_shift_pct` with `orders=2` | 29 s a mismatch sample, 44 s with `orders=2` |
| `access` | the same column reading blown, intact, blown, with `dout` preset opposite | `t_intact_ns`, `t_blown_ns`, `dout_hold_ok` | 3 s |
| `wake` | the whole macro with the logic in d_cosim, held in reset, released just after a clock edge, through a full load | `i_pd_ua`, `t_wake_ns` | 4 min 48 s |
| `boot` | the whole macro with the logic in d_cosim, one full load of pattern `pattern` | `bits_correct`, `i_avg_ma` | 4 min 20 s (pattern 0) |
| `model` | command: operating points of the column, bias and array, the access deck, the model in Icarus and the threshold deck without mismatch | the parameters, `threshold_kohm`, `transistor_threshold_kohm`, `threshold_error_pct` | 27 s |
| `logic` | command: the logic bench and the reset test in Icarus, after the flow's synthesis | `failures`, `reset_unknown_outputs` | 12 s |
| `flow` | command: the stock OpenROAD flow and one timing run for each library | `route_violations`, setup and hold slack at each library, `logic_area_um2`, `logic_power_mw` | 2 min 52 s |

The whole CI run of commit 6d90d8a took 24 minutes on 8 cores and 140.7 CPU minutes in all
(user and system time of `.ci/run`: 8319.6 s and 120.0 s), within the 200 CPU minutes that
let it finish within 120 minutes on a 2-core machine. Most of it goes to the 210 threshold runs (five corners of
40 mismatch samples and five runs of both orders) and the 17 whole-macro runs of `boot`
and `wake`.

## Repository

| Folder | Contents |
|---|---|
| `netlist/` | one hand-written subcircuit a file; `gen_array.py` writes the two array netlists |
| `benches/` | ngspice decks, the fuse model, the one-column and whole-macro fixtures, the standard-cell interface, the measurement scripts, the model's bench, the offset budget and the logic's testbenches, and the crossings and budget configurations |
| `rtl/` | `skifuse_logic` and its co-simulation wrapper |
| `model/` | the real-number model of the macro and of its core |
| `flow/` | the OpenROAD flow's configuration, constraints, script and report reader |
| `layout/` | one Magic script a drawn block, the shared helpers, the column's assembly (`column.tcl`) and the KLayout script that renders it |
| `signoff/` | the two configurations, the locked limits and the pending list |
| `tests/` | measurement tests, their inputs and the planted faults |
| `doc/` | the datasheet, its plots and their generator, the design review table, the crossings note, the offset budget, the notes on design failures and the layout picture |
