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
read through that extracted column; the bias generator, strobe driver, timer, word-line
drivers and array are schematic, and the logic runs as RTL in co-simulation, driving the core
through the cells that the routed logic puts on its outputs. A real-number SystemVerilog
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
              +---+-----------+-----------------+----------------^-----+
                  | pd        | wl_n[16:0]      | rd             | dout[15:0]
                  | mlo mhi   |                 |                |
   ibias          v           v                 v                |
 ---->+------------------+  +-----------------+ +-------------+  |
      | bias_generator   |  | wordline_driver | | read_driver |  |
      +--+------------+--+  | x17             | +------+------+  |
         | ib[15:0]   | ibt +---+---------+---+        | rd_bus  |
         |      +-----v------+  |         |            |         |
         |      | sense_timer|<-|---------|------------+         |
         |      +-----+------+  |         |            |         |
         |            | eq sae  | wl[15:0]| wlr        |         |
   +-----v------------v---------|---------v------------v-+       |
   | column x16 (drawn: 40 x 117.06 um)                  |       |
   |  bias_mirror -> bitline_clamp -> difference_mirror  |       |
   |           -> sense_latch -> output_latch -----------+-------+
   |  reference 10 + 10 + 20 kOhm, switched by mlo, mhi  |
   +------------------+----------------------------------+
                      | bl[15:0], rl[15:0]
              +-------v---------------------------+
              | fuse_array: 16 x 16 cells, each an |
              | nfet_01v8 access device and a fuse |
              +------------------------------------+
```

The routed logic's own cells drive the core: a `sky130_fd_sc_hd__clkdlybuf4s15_1` on `rd` and
on each `wl_n`, and cells that the flow sizes for the core's loads on `pd`, `mlo` and `mhi`.
`rd` enters `read_driver`, two inverters on `vdda` that drive the strobe line to the timer
and the 16 columns (about 0.5 pF with its wire). The logic's cell on `rd` therefore drives one
gate of about 10 fF, like its cells on the word lines, and `rd` and the word line of a read
reach the core together.

## Results

The figures below come from the clean-clone CI run (`.ci/run`, empty HOME) of commit
32e8b20, taken from that run's `build/signoff/skifuse/spec/table.md`,
`build/signoff/skifuse_column/spec/table.md` and the logs of its benches. The column's read
path is the extracted layout in every bench; the bias generator, strobe driver, timer,
word-line drivers and array are schematic. (`signoff` marks these rows "met on the
schematic" because those other blocks have no layout; its row titles name the extracted
column.) The verdicts of that run were SIGNOFF OPEN for the macro, where every row that
failed is on the pending list, and SIGNOFF PASS for the drawn column.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Read threshold, 5 corners x 40 mismatch samples | 12 to 32 kOhm | 15.68 kOhm (greatest 26.08) | fs_cold, sample 1 | met, extracted column |
| Threshold offset sigma, 40 samples | at most 5 % | 3.29 % | tt | met, extracted column |
| Read access, intact fuse | at most 20 ns | 16.42 ns | ss_cold | met, extracted column |
| Read access, blown fuse | at most 20 ns | 16.39 ns | ss_cold | met, extracted column |
| Read access of the drawn column, blown fuse (`skifuse_column`) | at most 20 ns | 16.33 ns | ss_cold | met, extracted column |
| Wake-up, request to first valid word | at most 500 ns | 399.1 ns | every corner | met, extracted column |
| Power-down current, pin current included | at most 1 uA | 0.62 uA | ff_hot | met, extracted column |
| Boot load, patterns 0, 1 and 3 | 256 bits | 256 | tt | met, extracted column |
| Boot load, patterns 0 and 1 | 256 bits | 256 | every corner | met, extracted column |
| Boot-load supply current, all intact | at most 6 mA | 1.90 mA | tt | met, extracted column |
| Model threshold against the transistor threshold | at most 10 % | 2.89 % | ss_cold | met, model and extracted column |
| Logic bench around the model, failed checks | 0 | 0 | | met, RTL and model |
| Reset test, unknown output bits | 0 | 0 | RTL and synthesised netlist | met |
| Route violations after the stock OpenROAD flow | 0 | 0 | | met, flow |
| Setup slack, 5 % derate, slow / fast library | at least 0 ns | 8.63 / 12.89 ns | | met, flow |
| Hold slack, 5 % derate, slow / fast library | at least 0 ns | 0.403 / 0.148 ns | | met, flow |
| DRC and LVS of the drawn column (`skifuse_column`) | no errors, match | none, match | | met, layout |

The access bench drives `pd`, `rd`, `mlo`, `mhi` and the word-line inputs through the cells
of the routed logic, and the wake and boot benches put the same cells between the
co-simulated logic and the core. Stretch rows, which gate nothing: the offset sigma misses
2 % (3.29 %), and read access misses 8 ns at every corner (10.32 to 16.42 ns). The
boot-load current is that of `vdda`, the strobe driver's included; the logic's current is
not simulated, and the flow estimates it at 0.75 mA (1.34 mW at 1.8 V, see Logic below).

The project's own rows, from the same run:

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| `threshold_spread`: threshold sigma over mean, 40 samples at each corner | at most 0.0638 | 0.0392 | tt | met |
| `offset_sigma_corners`: offset sigma, 40 samples at each corner | at most 4.5 % | 3.29 % | tt | met |
| `mirror_headroom`: least Vds - Vdsat of every clamp and mirror device at the strobe | at least 0 mV | 37.5 mV | ff_hot, sample 36 | met |
| `offset_mean`: mean offset of 40 samples at each corner | -1.5 to 1.5 % | +3.77 % | ss_cold | missed, pending |
| `threshold_history`: threshold after a blown and after an intact read, no mismatch | 12 to 32 kOhm | 16.91 kOhm (greatest 24.17) | fs_cold | met |
| `offset_sigma_kept`: offset sigma at tt held at the 2.40 % of the first schematic | at most 2.40 % | 3.29 % | tt | missed, pending |
| `dout_hold`: `dout` holds through the equalise edge | 1 | 1 | every corner | met |
| `access_port_cells`: read access of every read through the routed logic's port cells | at most 18 ns | 16.42 ns | ss_cold | met |
| `threshold_margin_low`: margin-low threshold, 10 samples at fs_cold and sf_hot | 6 to 16 kOhm | 8.01 kOhm (greatest 12.49) | fs_cold, sample 1 | met |
| `threshold_margin_low_corners`: the same without mismatch at tt, ss_cold, ff_hot (`model` bench's transistor bisection) | 6 to 16 kOhm | 9.22 kOhm (greatest 11.08) | ff_hot | met |
| `threshold_margin_high`: margin-high threshold, 10 samples at fs_cold and sf_hot | 24 to 64 kOhm | 31.69 kOhm (greatest 55.66) | fs_cold, sample 10 | met |
| `threshold_margin_high_corners`: the same without mismatch at tt, ss_cold, ff_hot (`model` bench's transistor bisection) | 24 to 64 kOhm | 39.78 kOhm (greatest 44.82) | ff_hot | met |
| `mode_reads`: 8, 13, 30 and 50 kOhm fuses read in each mode at every corner | 8 of 8 | 7 | sf_hot, margin high | missed, pending |
| `model_threshold_range`: threshold of the model | 12 to 32 kOhm | 16.68 kOhm (greatest 23.64) | fs_cold | met, model |
| `model_threshold_margin`: model against transistors at margin low and high | at most 10 % | 11.38 % | sf_hot, margin high | missed, pending |
| `model_power_down`: model's power-down current against the whole core's, settled | at most 25 % | 0.09 % | fs_cold | met, model |
| `model_load_current`: model's average current over a load of the all-intact array | at most 15 % | 5.35 % | tt | met, model |
| `flow_port_cells`: core outputs whose routed cell differs from the benches' | 0 | 0 | | met, flow |

Four own rows stay in `signoff/pending`, each after three recorded attempts:
`offset_sigma_kept` (`doc/failures/offset_sigma.md`), and `offset_mean` at ss_cold,
`mode_reads` and `model_threshold_margin`, which the segmented reference branch brought
(`doc/failures/drawn_reference_branch.md`). With the one-piece reference the CI run of
6d90d8a read a mean offset of +1.06 % at ss_cold; the drawn segmented branch reads +3.77 %
there, while the schematic reads +0.19 % without mismatch (`signoff sim --schematic` on
32e8b20), and the cause in the extraction was not found. At margin high the branch's inner
nodes raise the threshold 3 to 12 % above the resistors' two times the normal reference
(`doc/failures/margin_high_node_charge.md`), which the model cannot follow and which leaves a
50 kOhm fuse intact at sf_hot.
`threshold_spread` holds every corner's mean plus and minus 4.5 sigma inside the 12 to
32 kOhm window (bound (16.84 - 12) / (4.5 x 16.84) from fs_cold's mean in the CI run of
6d90d8a, applied at every corner). `mirror_headroom` covers the clamp pair, all six PMOS
mirror devices and their cascodes, and the four NMOS sinks; at margin low these devices carry
twice the read current and leave saturation by up to 64 mV at the strobe, which no row
judges. `access_port_cells` holds the read access at 18 ns, 10 % over the 16.4 ns that the
strobe driver gives at ss_cold (22.5 ns before it, `doc/failures/read_strobe_port_cell.md`).

The mismatch samples are the fixed seeds' draws for the devices in the order of the
one-column fixture. A second draw, with the strobe driver placed ahead of the column, gave
a margin-high threshold of 69.87 kOhm at sf_hot in one of its 10 samples, above the 64 kOhm
of `threshold_margin_high` (`doc/failures/mismatch_draw_order.md`).

By corner, over the 40 mismatch samples of the same run (extracted column):

| Corner | Threshold, kOhm: least / mean / greatest | Sigma / mean | Mean - 4.5 sigma / mean + 4.5 sigma, kOhm | Offset mean / sigma, % | Least headroom, mV | History shift, % | Access blown / intact, ns | Power-down current, uA |
|---|---|---|---|---|---|---|---|---|
| tt | 19.05 / 20.22 / 22.41 | 3.92 % | 16.65 / 23.78 | -0.23 / 3.29 | 71.6 | 0.0 | 12.20 / 12.14 | 0.24 |
| ss_cold | 19.89 / 21.18 / 22.90 | 3.34 % | 17.99 / 24.36 | +3.77 / 3.02 | 59.3 | +2.2 | 16.39 / 16.42 | 0.20 |
| ff_hot | 16.55 / 17.95 / 19.47 | 3.80 % | 14.89 / 21.02 | -0.21 / 2.88 | 37.5 | 0.0 | 10.44 / 10.32 | 0.62 |
| sf_hot | 22.65 / 23.78 / 26.08 | 3.36 % | 20.19 / 27.38 | -0.11 / 2.95 | 76.7 | +1.1 | 12.67 / 12.55 | 0.29 |
| fs_cold | 15.67 / 16.66 / 18.24 | 3.90 % | 13.74 / 19.59 | +0.28 / 3.12 | 58.1 | 0.0 | 12.62 / 12.62 | 0.19 |

The history shifts come from the threshold runs' logs (`history_shift_pct`). The bisection
step is 1.1 %, so a history shift of 1.1 % is one step. The narrowest margin to the window is
at fs_cold, where the mean less 4.5 sigma is 13.74 kOhm, 14.5 % above the 12 kOhm limit.
`doc/datasheet.md` gives the thresholds in the three read modes by corner, and
`doc/crossings.md` the benches at five crossings of the specification's ranges.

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
integration cost 1.9 ns of read access at ss_cold (15.61 ns from 13.69 ns, in the access
bench of that run, which drove `rd` from a source). Larger mirrors were not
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
    I_flip = V_clamp / (R_ref,mode + R_access,ref) - (I_error,A - I_error,B) / 2

A cell reads 1 (blown) where I_cell < I_flip, and `dout` changes one access time after the
word line rises. R_ref,mode is R_ref in a normal read, R_ref,low with `mlo` high and
R_ref,high with `mhi` high; `mlo` wins where both are high, as in the reference branch. A
read made while the bias settles (200 ns after `pd` falls), with `vdda` outside 1.62 to
1.98 V or with `ibias` under 5 uA gives unknown bits. The model's 5 uA bound is not where the
macro stops reading. The model is checked against the transistors at 10 uA only, and it keeps
its access time at any current. A testbench sets the fuses with `set_fuse` and `set_word`;
`doc/datasheet.md` says how to use it.

The supply current `i_vdda` is I_power-down while `pd` is high and I_idle while the core is
awake between reads. While `rd` is high it follows the fuses on the selected word line:

    I_read = I_read,rest + sum over the 16 columns of (I_read,column + G_cell x I_cell)

I_read,column is a column's own current and G_cell the column's supply current per ampere of
cell current, the mirror copies of the cell current included. The read figures hold each
read's tail after `rd` falls, so I_idle is the current between reads once it has settled.

### Read parameters

The `model` bench (`benches/model.py`) finds the read parameters at each corner from
operating points of the column, the bias generator and the array (`benches/model_blocks.sp`),
none of them at the latch's flip point. The reference branch at the read state gives
V_clamp and the reference current in each read mode; the access device of one cell at each
mode's reference current gives R_access, and the replica is taken equal to it, so each
R_ref is the branch less the access device at that current. With the bit line sinking
exactly the reference current and A and B held at the equalise level, the clamp pair gives
dV_clamp and the difference mirror its error currents. The access bench gives the access
time. The bench then bisects the model's threshold over whole loads in Icarus
(`benches/model_threshold.sv`; in a margin mode each step is a load and then a verify in that mode, and the reading is the loaded bit turned by `margin_fail`), bisects the
transistor threshold with the `threshold` deck in the same mode without mismatch, and
compares them. A row's `mode` (0 normal, 1 margin low, 2 margin high) sets the read mode;
`model_threshold` and `model_threshold_range` read in mode 0 and `model_threshold_margin`
in modes 1 and 2. The same model compiles in Verilator (`make model-verilator`) and gives
the same threshold at tt.

Parameters and thresholds from the `model` bench of the CI run of 32e8b20 (extracted column,
normal reads):

| Corner | R_ref, kOhm | R_ref,low / R_ref,high, kOhm | R_access, ohm | V_clamp, mV | I_error A / B, nA | Access, ns | Model threshold, kOhm | Transistor threshold, kOhm | Error, % |
|---|---|---|---|---|---|---|---|---|---|
| tt | 20.113 | 10.231 / 40.170 | 390.8 | 194.32 | 99.53 / 99.53 | 12.20 | 20.11 | 20.33 | -1.06 |
| ss_cold | 22.079 | 11.214 / 44.097 | 389.0 | 200.19 | 85.18 / 85.18 | 16.42 | 22.08 | 21.46 | +2.89 |
| ff_hot | 17.857 | 9.104 / 35.659 | 381.9 | 181.22 | 115.08 / 115.06 | 10.44 | 17.86 | 18.24 | -2.10 |
| sf_hot | 23.644 | 12.034 / 47.231 | 486.2 | 223.68 | 115.49 / 115.46 | 12.67 | 23.64 | 23.91 | -1.13 |
| fs_cold | 16.678 | 8.505 / 33.292 | 367.6 | 158.63 | 75.48 / 75.48 | 12.62 | 16.68 | 16.91 | -1.37 |

dV_clamp is under 0.1 uV at every corner. R_ref,low holds the 0.2 kOhm of the margin-low
switch XSL. With no mismatch the clamp pair and the two mirror halves match to within 0.1 uV
and 0.03 nA, so the model's threshold is the reference resistor at every corner, and the
transistors' flip point lies within 2.9 % of it in a normal read. The model leaves out the
bit-line settling and the latch's dynamics.

The margin modes, from the same run:

| Corner | Margin low: model / transistors, kOhm | Error, % | Margin high: model / transistors, kOhm | Error, % |
|---|---|---|---|---|
| tt | 10.23 / 10.27 | -0.43 | 40.17 / 44.82 | -10.37 |
| ss_cold | 11.21 / 11.08 | +1.18 | 44.10 / 44.33 | -0.54 |
| ff_hot | 9.10 / 9.22 | -1.26 | 35.66 / 39.78 | -10.37 |
| sf_hot | 12.03 / 12.22 | -1.51 | 47.23 / 53.30 | -11.38 |
| fs_cold | 8.50 / 8.55 | -0.49 | 33.29 / 36.48 | -8.74 |

At margin high the transistors carry the charge of the reference branch's inner nodes, which
the model of settled currents cannot, and `model_threshold_margin` misses its 10 % at tt,
ff_hot and sf_hot; it stays on the pending list (`doc/failures/model_margin_high_threshold.md`).

### Supply parameters and their check

The `supply` bench (`python3 benches/model.py supply`) takes the read parameters as above
and the supply parameters from transients, never from operating points: an operating point
can sit on a latch's balance point, and a supply current read in the first microseconds of
a transient is the settling of its starting point. `benches/model_supply_blocks.sp` runs one
column with its own supply source, with the bias generator, the strobe driver, the timer,
the 17 word-line drivers and the gates and wire of the 15 other columns, through a load like
the sequencer's (`pd` low
for 1000 ns, 16 reads of 25 ns from 200 ns on, alternately on a 2 kOhm and a 200 kOhm fuse),
and then from the awake state into power-down for 2 ms. From these:

- I_power-down is 16 times the column's current plus the rest's, each averaged over the
  last quarter of the 2 ms, which must agree with the quarter before within 5 %.
- I_idle is 16 times the column's current plus the rest's over the last 50 ns before the
  first read.
- For reads 2 to 15, a read's cycle current is its `rd`-high average plus the average of
  the low window after it, less the idle current. The intact and blown reads give
  I_read,column and G_cell against the model's own I_cell at 2 kOhm and 200 kOhm; the rest's
  average gives I_read,rest.

The bench then runs the model in Icarus over a load of the all-intact array
(`benches/model_load.sv`), integrating `i_vdda` from `pd` falling to `pd` rising, and reads
its power-down current after the load. The transistor figures come from the whole core
(`netlist/skifuse_core.sp` with the drawn column and the array, `benches/model_supply_core.sp`),
its `pd`, `rd` and word lines driven from sources through 100 ohm: the power-down current
straight from the awake state into power-down over 2 ms at a 1 % relative tolerance, flat by
the same rule, at every corner (`model_power_down`, within 25 %), and where a row sets
`load = 1` the average current over a load of the all-intact array (`model_load_current`,
within 15 % at tt). The transient runs use Gear integration; see
`doc/failures/power_down_transient_integration.md`.

Figures from the `supply` bench of the CI run of 32e8b20 (extracted column). CI runs the load
at tt only, where its row is set:

| Corner | I_power-down, nA | I_idle, mA | I_read,column, uA | I_read,rest, uA | G_cell | Core power-down, nA | Error, % | Model load, mA | Core load, mA | Error, % |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.339 | 1.219 | 84.18 | 233.0 | 1.228 | 3.337 | +0.06 | 2.002 | 1.900 | +5.35 |
| ss_cold | 1.568 | 0.760 | 80.55 | 200.1 | 1.275 | 1.569 | -0.03 | not run | not run | |
| ff_hot | 362.3 | 1.893 | 99.64 | 261.8 | 1.244 | 362.3 | 0.00 | not run | not run | |
| sf_hot | 11.25 | 0.933 | 83.13 | 208.7 | 1.153 | 11.25 | -0.03 | not run | not run | |
| fs_cold | 1.900 | 0.944 | 78.78 | 200.6 | 1.308 | 1.902 | -0.09 | not run | not run | |

These power-down currents are settled ones, a few nanoamperes at tt. The wake bench reads
0.24 uA at tt from 250 to 395 ns after the start of its transient, while the macro is still
settling from its operating point, and the power-down row of the specification is held to
that reading. The core's power-down current depends on its history by a few percent
(after a load it settles about 5 % higher at tt, in the runs made while the bench was
written). The model's load current is 5.3 % high at tt, mostly from the first 100 ns of the
load, where the bias is still settling and the model draws the settled idle current.
I_read,rest holds the strobe driver, which charges the strobe line and its wire (about
0.5 pF) from `vdda` on every read.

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
  The constraints give `pd`, `mlo` and `mhi` the loads that they see in the core (0.30,
  0.17 and 0.33 pF, the charge of one edge in the whole core at tt), and every other output
  10 fF; `rd` and each `wl_n` enter one driver in the core. After the timing runs the
  script reads the cell on each core output from the routed netlist
  (`flow/port_drivers.py`) and prints `port_cells_changed`, the number of outputs whose
  cell differs from `benches/port_drivers.sp`, through which the access, wake and boot
  benches drive the core. `make port-drivers` runs the flow and rewrites that file.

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

Figures of the `logic` and `flow` benches in the CI run of 32e8b20: `failures = 0` and
`reset_unknown_outputs = 0`, with 0 of 282 output bits unknown on the RTL and on the netlist
in 5 sequences, 2 of them verifies at margin low and 2 at margin high.

| Figure | Value |
|---|---|
| Route violations | 0 |
| Setup slack, slow / fast library | 8.63 / 12.89 ns |
| Hold slack, slow / fast library | 0.403 / 0.148 ns |
| Cell area | 17611 um2, 15327 um2 without the margin verify (CI run of 6d90d8a) |
| Die | 181.97 x 181.97 um, 2 um between core and die edge |
| Cells on the core outputs | `sky130_fd_sc_hd__buf_12` on `pd` and `mhi`, `buf_4` on `mlo`, `clkdlybuf4s15_1` on `rd` and each `wl_n` |
| Power at the typical library, 20 MHz, inputs toggling once in ten cycles | 1.34 mW (estimate) |

The margin verify takes the synthesised area from 10505 to 12668 um2. With the default 1 um between core and die edge, the last met4 stripe of the power grid fell at
the core's right edge, and the router was left with 18 met3 spacing violations between its
via pads and the pins there; the flow now keeps 2 um.

The constraints add a hold check on every gate where the gated clock meets the word
select, so the word lines cannot glitch after the clock tree is built
(`doc/failures/word_line_glitch.md`).

## Planted faults

Each is a patch that `signoff` applies to a copy of the project; the four of the macro were
caught in the CI run of 32e8b20, and the layout fault in the drawn column's run.

| Fault | Patch | Caught by |
|---|---|---|
| The clamp replica's gate on `vssa`, in the schematic and the layout | `tests/faults/replica_gate_grounded.patch` | `access_blown`: no read gives a figure |
| The two 10 kOhm reference segments at half their length, in the schematic and the layout | `tests/faults/reference_half_length.patch` | `model_threshold_range`: 8.59 to 12.15 kOhm, four corners of five outside |
| One PMOS mirror finger wired across the common centroid, in the layout script | `tests/faults/mirror_finger_crossed.patch` | LVS of `column` |
| The shadow register capturing one cycle early, in the RTL | `tests/faults/capture_one_cycle_early.patch` | `logic_bench`: 17 failed checks |
| A verify writing its margin reading into `trim`, in the RTL | `tests/faults/verify_captures_into_trim.patch` | `logic_bench`: 7 failed checks |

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
| `ibias` | input | 10 uA sourced into the pin while `busy` is high. Every figure holds at 10 uA. The sense timer runs on this current, so the read access grows as it falls, and far below 10 uA the reads fail. At ss_cold a read at 5 uA fails. |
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

`make sim BENCH=threshold CORNER=ss_cold` runs one bench at one corner without mismatch
(`MODE=1` at margin low, `MODE=2` at margin high), and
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

CPU minutes of each bench in the clean-clone CI run of 32e8b20, summed over its runs from
their run folders (every ngspice run is single-thread, so a run's wall time is its CPU time).

| Bench | Circuit | Prints | Runs in CI | CPU, min |
|---|---|---|---|---|
| `threshold` | one column with its bias generator, strobe driver, timer, word-line drivers, 16 cells and the gates and wire of the other 15 columns, its inputs driven from sources with 0.3 ns edges through 100 ohm; a bisection of 7 steps from a 10 to 40 kOhm bracket (scaled by 0.5 at margin low and 2 at margin high, `mode`) after a blown read, or in both orders with `orders=2` | `r_flip_kohm`, `offset_pct`, `headroom_mv`, `vcm_eq_mv`, and `history_shift_pct` with `orders=2` | 245 | 99.8 |
| `access` | the same column, its inputs driven through the routed logic's port cells (`benches/port_drivers.sp`), reading blown, intact, blown, with `dout` preset opposite | `t_intact_ns`, `t_blown_ns`, `t_read_ns`, `dout_hold_ok` | 5 | 0.8 |
| `modes` | the same column as `threshold`, reading 8, 13, 30 and 50 kOhm fuses in the mode `mode`, each after a read of the other bit | `bits_correct` | 15 | 2.3 |
| `wake` | the whole macro with the logic in d_cosim behind the routed logic's port cells, held in reset, released just after a clock edge, through a full load | `i_pd_ua`, `t_wake_ns` | 5 | 22.7 |
| `boot` | the whole macro with the logic in d_cosim behind the routed logic's port cells, one full load of pattern `pattern` | `bits_correct`, `i_avg_ma` | 12 | 45.5 |
| `model` | command: operating points of the column, bias and array, the access deck, the model in Icarus and the threshold deck without mismatch, in the read mode `mode` | the parameters, `threshold_kohm`, `transistor_threshold_kohm`, `threshold_error_pct` | 15 | 8.6 |
| `supply` | command: transients of the column and the other blocks into power-down and through a load, the model in Icarus over a load, and the whole core into power-down, or through a load with `load=1` | the supply parameters, `power_down_error_pct`, `load_error_pct` | 6 | 11.7 |
| `logic` | command: the logic bench and the reset test in Icarus, after the flow's synthesis | `failures`, `reset_unknown_outputs` | 1 | 0.2 |
| `flow` | command: the stock OpenROAD flow, one timing run for each library, and the cells on the core outputs | `route_violations`, setup and hold slack at each library, `logic_area_um2`, `logic_power_mw`, `port_cells_changed` | 1 | 4.9 |

That run took 29 minutes on 8 cores and 200.5 CPU minutes in all (user and system time of
`.ci/run`: 11820.8 s and 206.7 s), at the 200 CPU minutes that let CI finish within 120
minutes on a 2-core machine. The CI run of a00555e, whose benches differ only in where the
strobe driver stands in the one-column fixture, took 216.5 CPU minutes while other
simulations ran beside it, so the total moves by several percent from run to run. The
whole-macro decks use KLU, which gave the figures of the default solver at tt in 60 % of its
CPU time. KLU gave the threshold deck nothing, and a 0.25 ns step neither saved time nor kept
one sample's flip point.

## Repository

| Folder | Contents |
|---|---|
| `netlist/` | one hand-written subcircuit a file; `gen_array.py` writes the two array netlists |
| `benches/` | ngspice decks, the fuse model, the one-column and whole-macro fixtures, the routed logic's port cells (written by `flow/port_drivers.py`), the measurement scripts, the model's bench, the offset budget and the logic's testbenches, and the crossings and budget configurations |
| `rtl/` | `skifuse_logic` and its co-simulation wrapper |
| `model/` | the real-number model of the macro and of its core |
| `flow/` | the OpenROAD flow's configuration, constraints, script, report reader and port-cell reader |
| `layout/` | one Magic script a drawn block, the shared helpers, the column's assembly (`column.tcl`) and the KLayout script that renders it |
| `signoff/` | the two configurations, the locked limits and the pending list |
| `tests/` | measurement tests, their inputs and the planted faults |
| `doc/` | the datasheet, its plots and their generator, the design review table, the crossings note, the offset budget, the notes on design failures and the layout picture |
