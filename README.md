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

## Block diagram

```
                 clk rst_n load                          busy valid trim[255:0]
                      |                                        ^
              +-------v----------------------------------------+-------+
              | skifuse_logic: request synchroniser, sequencer,        |
              | shadow register (sky130_fd_sc_hd)                      |
              +---+-----------+----------------------------------^-----+
                  | pd  rd    | wl_n[16:0]                       | dout[15:0]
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
   | column x16                 |                      |         |
   |  bias_mirror -> bitline_clamp -> difference_mirror|         |
   |           -> sense_latch -> output_latch ---------+---------+
   +------------------+--------------------------------+
                      | bl[15:0], rl[15:0]
              +-------v---------------------------+
              | fuse_array: 16 x 16 cells, each an |
              | nfet_01v8 access device and a fuse |
              +------------------------------------+
```

## Results

The figures below come from the clean-clone CI run (`.ci/run`) of commit 79ecfed, taken
from that run's `build/signoff/skifuse/spec/table.md`. Every figure comes from the schematic:
no layout is drawn yet. The verdict of that run was SIGNOFF OPEN, with every failing item on
the pending list.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Read threshold, 5 corners x 40 mismatch samples | 12 to 32 kOhm | 14.37 kOhm (greatest 24.44) | fs_cold, sample 17 | met, schematic |
| Threshold offset sigma, 40 samples | at most 5 % | 2.40 % | tt | met, schematic |
| Read access, intact fuse | at most 20 ns | 13.31 ns | ss_cold | met, schematic |
| Read access, blown fuse | at most 20 ns | 13.45 ns | ss_cold | met, schematic |
| Wake-up, request to first valid word | at most 500 ns | 399.1 ns | every corner | met, schematic |
| Power-down current, pin current included | at most 1 uA | 0.32 uA | ff_hot | met, schematic |
| Boot load, patterns 0, 1 and 3 | 256 bits | 256 | tt | met, schematic |
| Boot load, patterns 0 and 1 | 256 bits | 256 | every corner | met, schematic |
| Boot-load supply current, all intact | at most 6 mA | 1.53 mA | tt | met, schematic |
| Model threshold against transistors | at most 10 % | not measured | | pending, no model yet |
| Logic bench, reset test, flow rows | | not measured | | pending, not built yet |

Stretch rows, which gate nothing: the offset sigma misses 2 % (2.40 %), and read access
misses 8 ns at every corner (8.40 to 13.45 ns). The boot-load current is that of `vdda`;
the logic's own current is not simulated.

The threshold bench also prints figures of the project's own. In a `signoff sim` run at tt
without mismatch (schematic), the flip point is 19.05 kOhm after a blown read and
18.84 kOhm after an intact read, a history shift of -1.1 %, which is one bisection step.

## Ports

| Pin | Direction | Description |
|---|---|---|
| `vdda`, `vssa` | supply | read paths, bias, timer, word-line drivers and array, 1.62 to 1.98 V |
| `vccd`, `vssd` | supply | logic, same voltage as `vdda` |
| `ibias` | input | 10 uA sourced into the pin while `busy` is high |
| `clk` | input | 20 MHz |
| `rst_n` | input | asynchronous reset, active low; its release requests a load |
| `load` | input | a rising edge requests a reload; ignored while `busy` |
| `busy` | output | high from the synchronised request, when the analog part wakes, until it sleeps again |
| `valid` | output | high once all 256 bits are loaded |
| `trim[255:0]` | output | word w, bit b at `trim[16*w + b]`; a blown fuse reads 1 |

The radio must stop the `ibias` current while `busy` is low. In power-down the macro holds
the pin at `vssa`, so a source left on would flow to `vssa` at ten times the power-down
limit. The source must reach its value within the 200 ns bias wait that follows the rise of
`busy`. The wake-up bench switches its source with `busy` through a 10 ns turn-on and
counts the pin current in the power-down current.

## Setting up and running

The project needs ngspice 45 with XSPICE and its Icarus bridge (d_cosim, `ivlng`), Icarus
Verilog, Python 3 with pytest, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the
project's sign-off command. `.ci/run` installs what the machine does not bring and runs
everything that CI runs.

```
make boot    # builds the logic and runs one boot load of the whole macro at tt
make test    # the measurement tests and the check of the generated netlists
```

`make sim BENCH=threshold CORNER=ss_cold` runs one bench at one corner without mismatch.
`signoff run signoff/skifuse.toml` runs every row at every corner. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in `signoff/pending`, which holds every unmet row and every part that is
not built yet.

## Benches

CPU time is for one run of one thread at tt, measured here with `time` on `signoff sim`.

| Bench | Circuit | Prints | CPU time at tt |
|---|---|---|---|
| `threshold` | one column with its bias generator, timer, word-line drivers, 16 cells and the gate loads of the other 15 columns; a bisection of 10 steps in each order of the two reads before the cell under test | `r_flip_kohm`, `offset_pct`, `headroom_mv`, `vcm_eq_mv`, `history_shift_pct` | 34 s (31 s on average for a mismatch sample) |
| `access` | the same column reading blown, intact, blown, with `dout` preset opposite | `t_intact_ns`, `t_blown_ns`, `dout_hold_ok` | 3 s (0.2 ns steps) |
| `wake` | the whole macro with the logic in d_cosim, held in reset, released just after a clock edge, through a full load | `i_pd_ua`, `t_wake_ns` | 7 min 45 s |
| `boot` | the whole macro with the logic in d_cosim, one full load of pattern `pattern` | `bits_correct`, `i_avg_ma` | 6 min 50 s |

The whole CI run of commit 79ecfed took 29 minutes on 8 cores, 198 CPU minutes in all.
Nearly all of it goes to the 200 threshold runs (five corners of 40 mismatch samples) and
the 17 whole-macro runs of `boot` and `wake`.

## Repository

| Folder | Contents |
|---|---|
| `netlist/` | one hand-written subcircuit a file; `gen_array.py` writes the two array netlists |
| `benches/` | ngspice decks, the fuse model, the one-column and whole-macro fixtures, the standard-cell interface and the measurement scripts |
| `rtl/` | `skifuse_logic` and its co-simulation wrapper |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | measurement tests, their inputs and the planted fault |
| `doc/` | the design review table and the notes on design failures |
