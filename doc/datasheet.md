# Skifuse: 256-bit poly-fuse OTP reader for SKY130

Skifuse is a hard macro that holds the trim codes of a low-power radio in a 16-word by
16-bit poly-fuse array. After reset or a `load` request it wakes its analog read paths,
reads the 16 words in 16 clock cycles into a 256-bit shadow register, raises `valid` and
powers the analog part down again. It runs from one 1.62 to 1.98 V supply over -40 to
85 C, with a 10 uA bias current and a 20 MHz clock from the radio.

Each column compares its fuse current with the current of a 20 kOhm res_high_po reference
branch clamped at the same 0.2 V, so the untrimmed read threshold is the reference resistor
itself. The difference currents drive the two nodes of a clocked latch, after the current
comparator of Kaya and Zeki (A High-Speed CMOS Current Comparator Suitable for Algorithmic
Analog-to-Digital Converters, section 2).

Every figure below comes from the clean-clone CI run of commit 32e8b20 (`.ci/run`), except
the waveform plots, which are single runs of the same decks at tt by `make plots` on the
circuit and decks of 32e8b20 (the plots' captions name the CI run whose threshold values the
threshold plot shows). Figures
marked *extracted* were simulated with the drawn column's extraction (devices and wire
capacitance) and the rest of the macro as schematic, *layout* ones were measured on the
drawn column, *model* ones come from the real-number model, and *flow* ones from the
OpenROAD flow's reports, which are estimates.

## Block diagram

```
       clk rst_n load margin[1:0]          busy valid trim[255:0] margin_fail margin_q[1:0]
            |                                   ^
   +--------v-----------------------------------+-------+
   | skifuse_logic: synchronisers, sequencer, verify,   |
   | clock gate, shadow register (sky130_fd_sc_hd)      |
   +---+--------+-------------------------------^-------+
       | pd rd  | wl_n[16:0]                    | dout[15:0]
       | mlo mhi|                               |
 ibias v        v                               |
 -->[bias_generator] [wordline_driver x17]      |
       |  [read_driver]-rd_bus->[sense_timer]   |
       |       | rd_bus   | eq sae              |
   +---v-------v----------v---------------------+---+
   | 16 columns: bias_mirror, bitline_clamp (with    |
   | the 10 + 10 + 20 kOhm reference and its mode    |
   | switches), difference_mirror, sense_latch,      |
   | output_latch                                    |
   +---------------------+---------------------------+
                         | bl[15:0], rl[15:0]
   +---------------------v---------------------------+
   | fuse array: 16 x 16 cells, nfet_01v8 and fuse   |
   +-------------------------------------------------+
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| `vdda`, `vssa` | supply | read paths, bias, timer, word-line drivers and array, 1.62 to 1.98 V |
| `vccd`, `vssd` | supply | logic, at the voltage of `vdda` |
| `ibias` | input | 10 uA sourced into the pin while `busy` is high. Every figure holds at 10 uA. The sense timer runs on this current, so the read access grows as it falls, and far below 10 uA the reads fail. At ss_cold a read at 5 uA fails. The pin is held at `vssa` in power-down. |
| `clk` | input | 20 MHz |
| `rst_n` | input | asynchronous reset, active low; its release requests a load |
| `load` | input | a rising edge requests a load or a verify; ignored where its edge, two flip-flops later, finds `busy` high |
| `margin[1:0]` | input | mode of the request: 00 load, 01 verify at margin low, 10 verify at margin high, 11 load; steady from a clock cycle before the rise of `load` until `busy` rises |
| `busy` | output | high from the synchronised request until the analog part sleeps again |
| `valid` | output | high once all 256 bits are loaded, low from the next load; held through a verify |
| `trim[255:0]` | output | word w, bit b at `trim[16*w + b]`; a blown fuse reads 1 |
| `margin_fail` | output | set by a verify that read any bit unlike `trim`; cleared when the next load or verify starts, and by reset |
| `margin_q[1:0]` | output | mode of the last verify (01 or 10), 00 after reset |

The radio must stop the `ibias` current while `busy` is low, and must have it at its value
within the 200 ns bias wait that follows the rise of `busy`.

## Modes

| Mode | `busy` | `valid` | `pd` (inner) | Supply current |
|---|---|---|---|---|
| Reset | 0 | 0 | 1 | power-down |
| Power-down, words held | 0 | 1 | 1 | power-down |
| Bias wait, 4 cycles | 1 | 0 | 0 | awake |
| Load, 16 cycles | 1 | 0 | 0 | reading |
| Verify, 4 + 16 cycles | 1 | 1 | 0 | awake, then reading |

A load always reads all 16 words. `trim` keeps its old words until each is overwritten, and
reset clears it.

## Timing of a load

Clock edges are counted from edge 0, at which `busy` rises. The request takes two or three
edges to get there through its synchroniser.

| Edge | Event |
|---|---|
| 0 | `busy` rises, `pd` falls, the bias starts |
| 4 + k | `rd` and the word lines of word k rise for the high half of the cycle (k = 0 to 15) |
| 5 + k | word k is captured in `trim` |
| 20 | `pd` rises, `busy` falls and `valid` rises |

```
clk     _|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_ ... _|‾|_|‾|_|‾|_
edge     0   1   2   3   4   5   6         19  20
busy    _|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾ ... ‾‾‾‾‾‾‾|_____
pd      ‾|___________________________ ... _______|‾‾‾‾‾
rd      _________________|‾|_|‾|_|‾|_ ... _|‾|_________
word            bias wait  w0  w1  w2       w15
trim                         w0  w1  w2 ...      w15
valid   _____________________________ ... _______|‾‾‾‾‾
```

Inside each read, `eq` releases the latch and `sae` strobes it, both timed by the
`sense_timer` from the rise of `rd`, and the output latch holds `dout` once `sae` falls.
`rd` reaches the timer and the 16 columns through `read_driver`, two inverters on `vdda`
that drive the strobe line (about 0.5 pF with its wire). The logic drives `rd` and each
`wl_n` with a `sky130_fd_sc_hd__clkdlybuf4s15_1`, which sees one driver input of about
10 fF in the core, so `rd` and the word line of a read arrive together. The flow is given
the core's loads on `pd` (0.30 pF), `mlo` (0.17 pF) and `mhi` (0.33 pF), and drives them with
a `sky130_fd_sc_hd__buf_12`, a `buf_4` and a `buf_12`.

## Margin verify

The reference branch of each column is three res_high_po segments of one width, 10, 10 and
20 kOhm, with two NMOS switches at its access-device end. A load reads against the first two
(20 kOhm). A verify reads against the first segment alone (margin low, 10 kOhm) or all three
(margin high, 40 kOhm), so the ratios between the modes hold to the resistor's matching.

| `margin` at the request | Sequence | Reference | Inner `mlo`, `mhi` while `busy` | `trim`, `valid` |
|---|---|---|---|---|
| 00 | load | 20 kOhm | 0, 0 | `valid` falls, the 16 words are captured |
| 01 | verify at margin low | 10 kOhm | 1, 0 | unchanged; each word is compared with `trim` |
| 10 | verify at margin high | 40 kOhm | 0, 1 | unchanged; each word is compared with `trim` |
| 11 | load | 20 kOhm | 0, 0 | as 00 |

A verify runs the edges of a load. `mlo` or `mhi` rises with the fall of `pd` at edge 0 and
falls with its rise at edge 20, so both are low in power-down. At edge 5 + k word k is
compared with `trim`, and any difference sets `margin_fail`, which holds until the next
request starts. `margin_q` takes the mode at edge 0 and keeps it after later loads. The boot
load after reset is always a load, and a verify requested while `valid` is low is ignored.
`margin` must be steady from a clock cycle before the rise of `load` until `busy` rises.

We use the two modes as follows:

- After programming, a verify at margin high fails for a blown fuse under the margin-high
  threshold (35 to 52 kOhm over the corners, table below), a weak blow that a later read at
  a hot corner could take for intact.
- In the field, a verify at margin low fails for every intact fuse that has drifted above
  about 10 kOhm, while the running radio keeps its trim.

Thresholds in each mode on the extracted column, from the clean-clone CI run of commit
32e8b20: without mismatch, or least / mean / greatest over the mismatch samples where a
count is given.

| Corner | Margin low, kOhm | Normal, kOhm (40 samples) | Margin high, kOhm | High over normal |
|---|---|---|---|---|
| tt | 10.27 | 19.05 / 20.22 / 22.41 | 44.82 | 2.20 |
| ss_cold | 11.08 | 19.89 / 21.18 / 22.90 | 44.33 | 2.07 |
| ff_hot | 9.22 | 16.55 / 17.95 / 19.47 | 39.78 | 2.18 |
| sf_hot | 11.57 / 12.00 / 12.49 (10) | 22.65 / 23.78 / 26.08 | 46.80 / 51.86 / 55.66 (10) | 2.18 |
| fs_cold | 8.01 / 8.39 / 8.73 (10) | 15.67 / 16.66 / 18.24 | 31.69 / 35.24 / 38.93 (10) | 2.12 |
| Limit | 6 to 16 | 12 to 32 | 24 to 64 | |

The last column divides the margin-high threshold by the normal one, both without mismatch
(the normal one after a blown read) or both as means. Margin low reads at 0.50 to 0.52 of
the normal threshold, as its resistors
give, but margin high reads 2.1 to 2.2 times it, where the resistors give 2.0. Between reads
the reference branch floats up to the clamp level, and at margin high the charge of its inner
nodes drains through the branch as the read starts, which the difference mirror still carries
into the latch's window. Over these samples a blown fuse must exceed about 56 kOhm to pass a
margin-high verify at every corner, and a 50 kOhm fuse reads intact at sf_hot. The model
(below) places the margin-high threshold at the resistors' 2.0 and lies 8.7 to 11.4 % under
the transistors at tt, ff_hot, sf_hot and fs_cold. At margin low the clamp and mirror devices
carry twice the read current and leave saturation by up to 64 mV at the strobe (normal reads
keep at least 37 mV), which the threshold does not show. These samples are the draws of the
CI seeds; another draw of 10 samples gave 69.87 kOhm at sf_hot in one of them, above the
64 kOhm that the project holds the margin-high threshold to.

Reads of one column in each mode, with 8, 13, 30 and 50 kOhm fuses each after a read of the
other bit, gave the bit of the mode's nominal reference in 119 of 120 reads over the five
corners; the miss is the 50 kOhm fuse at sf_hot at margin high.

## Electrical characteristics

Over the five corners of the sign-off (typical; ss at 1.62 V and -40 C; ff at 1.98 V and
85 C; sf at 1.62 V and 85 C; fs at 1.62 V and -40 C; poly resistors and capacitors at
their matching extremes) and, where stated, 40 mismatch samples at each.

| Parameter | Conditions | Min | Typ | Max | Limit | Unit | Source |
|---|---|---|---|---|---|---|---|
| Read threshold | every corner and mismatch sample | 15.67 | 20.22 | 26.08 | 12 to 32 | kOhm | extracted |
| Read threshold, no mismatch | every corner, after a blown and after an intact read | 16.91 | 20.33 | 24.17 | 12 to 32 | kOhm | extracted |
| Read threshold, sigma over mean | 40 samples at each corner | 3.34 | 3.92 | 3.92 | | % | extracted |
| Margin-low threshold | 10 samples at fs_cold and sf_hot, none elsewhere | 8.01 | 10.27 | 12.49 | 6 to 16 | kOhm | extracted |
| Margin-high threshold | 10 samples at fs_cold and sf_hot, none elsewhere | 31.69 | 44.82 | 55.66 | 24 to 64 | kOhm | extracted |
| Threshold offset, sigma | 40 samples at tt | | 3.29 | | at most 5 | % of I_ref | extracted |
| Threshold offset, sigma | 40 samples at each other corner | 2.88 | | 3.12 | | % of I_ref | extracted |
| Threshold offset, mean of 40 samples | each corner | -0.23 | -0.23 | +3.77 | | % of I_ref | extracted |
| Read access, intact fuse | word line to `dout`, core driven by the routed logic's cells | 10.32 | 12.14 | 16.42 | at most 20 | ns | extracted |
| Read access, blown fuse | word line to `dout`, core driven by the routed logic's cells | 10.44 | 12.20 | 16.39 | at most 20 | ns | extracted |
| Wake-up | release of `rst_n` to word 0 in `trim` | 399.1 | 399.1 | 399.1 | at most 500 | ns | extracted |
| Power-down current | `vdda` and the `ibias` pin, 250 to 395 ns into the wake bench | 0.19 | 0.24 | 0.62 | at most 1 | uA | extracted |
| Power-down current, settled | `vdda`, whole core, flat after 2 ms | 0.0016 | 0.0033 | 0.362 | | uA | extracted |
| Boot-load current | `vdda`, all fuses intact, tt | | 1.90 | | at most 6 | mA | extracted |
| Logic current during a load | typical library, 20 MHz | | 0.75 | | | mA | flow, estimate |
| Column area | 40.00 x 117.06 um | | 4682.4 | | | um2 | layout |
| Logic cell area | sky130_fd_sc_hd | | 17611 | | | um2 | flow |
| Model threshold against transistors | each corner, normal reads, magnitude | 1.06 | 1.06 | 2.89 | at most 10 | % | model |

The threshold over the 40 mismatch samples of each corner, with the window that the mean
plus and minus 4.5 sigma spans (a column of 16 needs the window to hold far into the tail):

| Corner | Least, kOhm | Mean, kOhm | Greatest, kOhm | Sigma / mean | Mean - 4.5 sigma, kOhm | Mean + 4.5 sigma, kOhm |
|---|---|---|---|---|---|---|
| tt | 19.05 | 20.22 | 22.41 | 3.92 % | 16.65 | 23.78 |
| ss_cold | 19.89 | 21.18 | 22.90 | 3.34 % | 17.99 | 24.36 |
| ff_hot | 16.55 | 17.95 | 19.47 | 3.80 % | 14.89 | 21.02 |
| sf_hot | 22.65 | 23.78 | 26.08 | 3.36 % | 20.19 | 27.38 |
| fs_cold | 15.67 | 16.66 | 18.24 | 3.90 % | 13.74 | 19.59 |

Typical is the tt corner (the mean of its 40 samples for the threshold). The wake-up time is
set by the logic's clock cycles, so it is the same at every corner. The offset sigmas and
means at single corners come from the threshold runs' logs. The mean offset at ss_cold,
+3.77 %, is over the project's own 1.5 % and stays open (the read threshold there is 2.8 %
under the one-piece reference's 21.78 kOhm, and still inside the window). The settled
power-down currents come from the `supply` bench; the wake bench's
figure, which the power-down limit judges, is read while the macro still settles from its
operating point. The logic's current is the flow's power estimate (1.34 mW at 1.8 V, inputs
toggling once in ten cycles); the logic is not simulated in ngspice. Only one column's read
path is drawn, and the extraction holds devices and wire capacitance, not wire resistance.

## Using the model

`model/skifuse_model.sv` is a real-number SystemVerilog model of the macro for chip-level
simulation. It has the macro's pins (supplies and `ibias` as `real`), contains the
sequencer RTL `skifuse_logic` itself, and models the core by its equations. For every
column, a read compares

    I_cell = (V_clamp + dV_clamp) / (R_fuse + R_access)

with the flip current

    I_flip = V_clamp / (R_ref,mode + R_access,ref) - (I_error,A - I_error,B) / 2

and `dout` is 1 (blown) where I_cell < I_flip, one access time after the word line rises.
R_ref,mode is R_ref in a load and R_ref,low or R_ref,high in a verify at margin low or high.
A read that is not defined (the bias within 200 ns of `pd` falling, `vdda` outside 1.62 to
1.98 V, `ibias` under 5 uA, or a word line moving before the strobe) gives unknown bits,
which reach `trim`, or make `margin_fail` unknown in a verify. The model's 5 uA bound is not
where the macro stops reading. The model is checked against the transistors at 10 uA only,
and it keeps its access time at any current. The supply current `i_vdda` is the settled
power-down current while `pd` is high and the idle current between reads; while `rd` is high
each column adds its own current and 1.15 to 1.31 times its cell current, so a read draws
more where fuses are intact.

The testbench sets the fuses with `dut.set_fuse(word, column, ohms)` or
`dut.set_word(word, bits, blown_ohms, intact_ohms)`; every fuse starts intact at 2 kOhm.
The built-in parameters are typical-corner values from an earlier run on the schematic
column. They leave out the strobe driver's share of the read current (I_read,rest is 107 uA
built in, and 233 uA at tt in the CI run of 32e8b20). The model bench writes a parameter
file for each corner (`model_parameters.txt` in its run folder), which
`+skifuse_parameters=FILE` loads. The model compiles in Icarus Verilog (`iverilog -g2012`)
and in Verilator (`--binary --timing`), and both give the same threshold.

Thresholds of the model with the parameters of each corner, against the transistors
without mismatch, from the `model` bench:

| Corner | Normal: model / transistors, kOhm | Error, % | Margin low, error, % | Margin high, error, % |
|---|---|---|---|---|
| tt | 20.11 / 20.33 | -1.06 | -0.43 | -10.37 |
| ss_cold | 22.08 / 21.46 | +2.89 | +1.18 | -0.54 |
| ff_hot | 17.86 / 18.24 | -2.10 | -1.26 | -10.37 |
| sf_hot | 23.64 / 23.91 | -1.13 | -1.51 | -11.38 |
| fs_cold | 16.68 / 16.91 | -1.37 | -0.49 | -8.74 |

The model places the margin-high threshold at the resistors' value and lies up to 11.4 %
under the transistors there (see Margin verify). Its power-down current agrees with a settled
transient of the whole core within 0.1 %, and its average current over a load of the
all-intact array lies 5.3 % above the core's at tt. The model has no mismatch. The offset
sigma above, 3.29 % of the reference current at tt, moves a single cell's threshold by about
the same share.

## Plots

![Read threshold over corners and mismatch samples](threshold.png)

![One read at tt](read_waveform.png)

![Wake-up at tt](wake.png)

![Supply current during a load at tt](load_current.png)

![Drawn column](column_layout.png)

The first four are drawn by `make plots RUN=...` (generator `doc/plots.py`) from the
access, wake and boot benches at tt and the threshold values of the named run; the layout
by `make layout-plot`.
