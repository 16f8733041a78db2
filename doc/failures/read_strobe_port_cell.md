# Read strobe behind the logic's port cell

The access bench met 20 ns at every corner (15.61 ns at ss_cold) with `rd` and the word-line
inputs driven from sources with 0.3 ns edges through 100 ohm. The routed logic drives each of
its core outputs with a `sky130_fd_sc_hd__clkdlybuf4s15_1`, a delay cell of minimum drive,
and `rd` carried the gates and wire of 16 columns, the timer and the core's wire estimate.
With those cells on every input, the access bench read 22.51 ns at ss_cold and 15.1 ns at tt.
Every bit was still read correctly.

Two faults hid it:

- The flow was given 10 fF on every output, so it had no reason to size the port cells.
- The one-column fixture's load for the other 15 columns was out of date. It held no wire,
  its `rd` gates were a third of the real ones at the wrong length, and its `mlo`, `mhi`,
  `eq`, `eq_n`, `sae` and `sae_n` gates still followed the column before the margin switches.
  The whole core loads `rd` with about 0.5 pF, of which 0.32 pF is the columns' own wiring.

## Attempts

| Change | Access at ss_cold, ns | Result |
|---|---|---|
| bench with the routed logic's cells and the corrected load | 22.51 | misses 20 ns |
| the core's loads given to the flow (`set_load`, 0.50 pF on `rd`) | 22.51 | `pd`, `mlo` and `mhi` were resized, `rd` was not |
| `read_driver` in the core, `rd` from the logic takes about 10 fF | 16.42 | met |

The second attempt left `rd` alone because `rd` carries a generated clock, and the flow's
design repair does not resize cells on clock nets. The clock tree is built on `clk` alone,
so nothing else sizes that cell either.

## Fix

The core buffers the strobe itself (`netlist/read_driver.sp`, two inverters on `vdda`, the
last one sized like the timer's `sae` driver). The logic's cell on `rd` now drives one gate,
like its cells on the word lines, so `rd` and the word lines reach the core together
whatever cells the flow picks. The flow keeps the core's real loads on `pd` (0.30 pF), `mlo`
(0.17 pF) and `mhi` (0.33 pF), and sizes those port cells itself.

The access, wake and boot benches drive the core through `benches/port_drivers.sp`, which
`flow/port_drivers.py` writes from the routed netlist. The flow bench compares that file with
the cells of its own run (`flow_port_cells`), so the benches cannot drift from the logic
again. The row `access_port_cells` holds the read access at 18 ns.
