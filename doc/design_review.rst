Design review
=============

The architecture was reviewed before any circuit was drawn, by working concrete
cases through it at the worst corner with real loads. Each row below is a case
that failed on the architecture as first written, the fix that the circuit now
carries, and the test or run that covers it. Rows C1 and C2 came from a second
reading of the architecture and its specification, rows R10 to R14 from a review of
the layout, model and budget plan after the first schematic had landed, R15 from a
review of the threshold-margin work that followed the signed-off column, and R16 and R19
from the review of the margin-read modes.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The cell mirror restarted from cut-off on every read while the reference
       branch stayed on. With 0.5 to 1.1 pF on the mirror gate, the cell copy
       reached only 40 to 60 % of its value at the strobe, which put the
       threshold at 6 to 12 kOhm and made it depend on the previous bit.
     - high
     - The reference branch is a replica of a cell path, with its own word line
       and a reference line loaded by 15 dummy access devices. Matched 1 uA
       keep-alive sinks hold every branch on, and the two mirror inputs are
       shorted while ``rd`` is low.
     - ``threshold`` bench, rows ``threshold`` and ``offset_sigma``; the bench
       also prints the flip point after an intact and after a blown read.
   * - R2
     - pfet_01v8 needs about 1.47 V of gate drive at 10 uA at ss and -40 C, so
       the cell stack needed 1.64 to 1.84 V from a 1.62 V supply.
     - high
     - The PMOS mirrors are pfet_01v8_lvt, which leaves a stack of about 1.43 V.
     - ``threshold`` and ``access`` rows at ss_cold and fs_cold; the threshold
       bench prints ``headroom_mv``.
   * - R3
     - With only an NMOS tail switched, the latch PMOS pair drew about 20 uA per
       column from the common-mode node during equalise, lifting it until the
       PMOS copies had too little headroom at ff_hot, and the pair integrated
       its own mismatch.
     - medium
     - A PMOS header beside the NMOS tail, both enabled by ``sae``.
     - ``offset_sigma`` and ``access_*`` rows; the threshold bench prints the
       common mode at ``eq`` release (``vcm_eq_mv``).
   * - R4
     - ``eq`` and ``sae`` ended on the same ``rd`` edge, so the output latch
       could close on a mid-rail input.
     - medium
     - Break before make in the timer: ``eq`` is a NOR of the early ramp and
       ``sae`` itself. The output latch is a set-reset latch gated by ``sae``,
       so it holds as soon as ``sae`` falls.
     - ``boot_corners``; the access bench prints ``dout_hold_ok`` and the
       project row ``dout_hold`` holds it at every corner.
   * - R5
     - A checkerboard reads correctly with swapped word lines 0 and 2, a write
       pointer two words late, or ``dout[b]`` swapped with ``dout[b+2]``.
     - medium
     - Boot pattern 3, a distinct word at each address, checked by its
       generator against shifts, swaps and reversals.
     - ``boot_typical`` at patterns 0, 1 and 3.
   * - R6
     - The wake budget left out the request synchroniser, which put word 0 at
       500 ns plus clock-to-output.
     - medium
     - Four cycles of bias wait, word 0 captured 400 ns after the request at the
       worst clock phase.
     - ``wake`` row, with the request just after a clock edge.
   * - R7
     - The wake row could not fail: a clock count, a ratiometric read that works
       at half bias, and output latches that may already hold word 0.
     - medium
     - ``t_wake_ns`` is the later of a correct word-0 capture and the column
       bias settling within 2 % of its value at the last read. Word 0 holds
       13 and 30 kOhm fuses and the output latches start at its inverse. An
       operating point from the transient fallback fails the run.
     - ``wake`` row; ``tests/test_measure.py``.
   * - R8
     - Access and threshold benches could pass when nothing happened: no edge,
       a crossing before the edge, a bracket whose ends read alike, or a step
       that reused the last plot.
     - medium
     - Blown, intact, blown reads with ``dout`` preset opposite and every
       measure delayed to its word-line edge; a 5 to 80 kOhm bracket whose ends
       must read intact and blown (now 10 to 40 kOhm in 7 steps, the same 1.1 %
       resolution); every step a new plot that reached its stop time.
     - ``tests/test_read_measure.py`` (known answer, inverted reading, bracket
       that never flips, reused plot, short run, garbled and missing input).
   * - R9
     - Bisection with ``alterparam`` and ``reset`` reloads the models at every
       step, which put the threshold rows past 30 minutes of CI.
     - medium
     - The fuse under test is stepped with ``alter`` on its resistor, with no
       reset.
     - CPU time of each bench at tt, in the README.
   * - C1
     - The access bench held one column, so ``sae``, ``eq``, ``rd`` and each
       word line drove one column's gates instead of sixteen, and a slow edge
       in the macro could push access past 20 ns unseen.
     - medium
     - The one-column benches load every shared line with the gates of the
       other 15 columns, and the timer, word-line drivers and core carry wire
       estimates for the full macro width.
     - ``access`` rows at every corner (13.4 ns at ss_cold on the schematic).
   * - C2
     - Nothing said what the 10 uA into ``ibias`` does during sleep. Left on,
       it flows to ``vssa`` at ten times the power-down limit, unseen by a
       measurement on ``vdda``.
     - medium
     - The radio sources ``ibias`` only while ``busy`` is high, and the pin is
       held at ``vssa`` in power-down. The wake bench switches its source with
       ``busy`` through a 10 ns turn-on and adds the pin current to
       ``i_pd_ua``.
     - ``power_down_current`` and ``wake`` rows.
   * - R10
     - With the drawn column in the benches, the threshold deck's device probes
       named devices that the flat, renumbered extraction no longer has, so no
       threshold figure could be read from any run.
     - high
     - Benches of the drawn column read only its ports and the nets that its
       layout labels (``sc1``, ``sc2``, ``sr1``, ``sr2``, ``dc``, ``dr``, ``a``,
       ``b``). The replica access device's source is the column pin
       ``ref_source``, tied to ``vssa`` in the core, and the reference current is
       read through a 0 V source outside the column. ``headroom_mv`` takes Vds
       from those nets and Vdsat from an operating point of the schematic blocks
       at the same corner.
     - ``threshold``, ``offset_sigma``, ``mirror_headroom`` and ``offset_mean``
       on the extracted column at every corner; ``tests/test_read_measure.py``.
   * - R11
     - Both circuit faults patched a schematic that the extraction replaces, so
       a fault either changed nothing that was simulated or broke LVS.
     - high
     - A slip in a column block is planted in the schematic and in the layout
       script together, and the fault's build step redraws the layout.
     - ``[[fault]]`` entries of both configurations, run by ``signoff run``.
   * - R12
     - The mirror compliance and the systematic offset missed their budgets at
       three corners: input cascodes short of saturation at ff_hot, output
       cascodes in triode at sf_hot and fs_cold, and a mean offset of +2.1 to
       +6.2 %.
     - high
     - Input precharge while ``rd`` is low, W 12 cascodes and a 3/8-size
       ``vcasp`` diode; A and B equalised near one NMOS threshold; dummy fuses
       on the reference line (notes in ``doc/failures/``).
     - Project rows ``mirror_headroom`` (at least 0 mV, every corner and sample)
       and ``offset_mean`` (within 1.5 % at each corner).
   * - R13
     - A model whose offset is taken at the transistors' flip point agrees with
       them by construction, so the agreement row could not fail.
     - medium
     - The model's parameters come from block runs away from the flip point:
       the reference branch and clamp voltage at the read state, the clamp pair
       and difference mirror with the bit line forced to the reference current,
       and the access device alone at that current.
     - ``model_threshold`` at every corner, and the project row
       ``model_threshold_range``, which the half-length reference fault fails.
   * - R14
     - A 30 um pitch could not hold one mirror row, and a resistor folded into
       segments gains about 4 % from its extra heads, which LVS does not see.
     - medium
     - Two common-centroid rows of mirror devices in a 40 um pitch. Each poly
       resistor, and each segment of the reference branch, is one device from
       the kit's generator, whose extracted length equals the schematic's, and
       the schematic carries every head that the layout has.
     - ``column.area_um2`` in the analog configuration; ``threshold`` on the
       extracted column.
   * - R15
     - Bigger mirrors raise the offset in this read path. While ``rd`` is low
       both mirror inputs carry a read's current, so every copy carries its
       full mismatch from the release of ``eq``, while the fuse's difference
       reaches the copies only through the input node (C/gm of 3 to 6 ns
       against a window of about 4 ns). More gate area cuts the mismatch by its
       square root but slows that node in proportion, so a static budget
       predicts the wrong sign.
     - high
     - The six PMOS mirror devices keep their size. The threshold's spread is
       cut by the clamp's gm, a stronger equalise and 1.4 ns more integration,
       and the offset budget is measured in the clocked read at the sizes in
       use (``make budget``).
     - Paired run outside CI on the schematic, 40 samples at tt on the same
       seeds and device order (commit c25e4a4): offset sigma 2.92 % at today's
       size against 4.12 % with the six mirror devices at W 11.32, L 2.83 (twice
       the area), threshold sigma over mean 4.08 % against 5.67 %, paired
       correlation 0.85. Project row ``threshold_spread``.
   * - R16
     - A margin load that wrote ``trim`` would change the live trim of a
       running radio. A field self-check at margin low would flip a 13 kOhm
       fuse that reads 0 in normal mode to 1 in the synthesizer or receiver
       trim, and ``valid`` would drop until a normal reload, so the check
       would disturb exactly the bits it is there to find.
     - medium
     - A margin load is a verify. Each word read at the margin level is
       compared with the word already in ``trim``, any difference sets the
       sticky ``margin_fail``, ``margin_q`` names the mode checked, and
       ``trim`` and ``valid`` are left alone. A verify request while ``valid``
       is low is ignored, and the boot load after reset is always normal.
     - ``logic_bench``: a margin-low verify with one fuse at 13 kOhm (``trim``
       unchanged at every edge, ``valid`` high throughout, ``margin_fail``
       set), a margin-high verify of 2 and 200 kOhm fuses (no fail), and the
       planted fault ``verify_captures_into_trim``.
   * - R19
     - The margin rows would take CI past its 200 CPU minutes: 10 samples in
       two modes at five corners, the model's margin thresholds and a
       whole-macro load in three modes add about 54 CPU minutes to 158.
     - high
     - The margin windows take 10 samples only at the corners that bound them
       (fs_cold holds the lowest thresholds, sf_hot the highest) and run
       without mismatch at the other three. The three-mode reads of 8, 13, 30
       and 50 kOhm run on the one-column fixture, and the verify sequence in
       the Icarus bench. The whole-macro decks use the KLU solver, which gave
       the same figures at tt in 59 % of the CPU time.
     - Rows ``threshold_margin_low``, ``threshold_margin_high`` and their
       ``_corners`` rows, ``mode_reads``, and the CPU time of each bench summed
       in the README after the clean-clone CI run.
   * - R20
     - The routed logic's minimum delay cell on ``rd`` drove 0.5 pF: 22.5 ns
       access at ss_cold.
     - medium
     - ``read_driver`` buffers ``rd`` in the core.
     - ``access_port_cells``, ``flow_port_cells``.
