# Margin-high threshold of the model

At tt on the schematic column the model's threshold is 40.17 kOhm in margin high, where the
transistors flip at 45.31 kOhm: 11.3 % under them, against the 10 % of
`model_threshold_margin`. Margin low (10.07 against 10.16 kOhm, 0.9 %) and the normal read
(20.11 against 20.55 kOhm, 2.1 %) hold.

Cause: the transistors' margin-high threshold carries the charge of the branch's inner nodes,
which drains through the branch as each read starts (`margin_high_node_charge.md`). The
model's reference is the branch's settled resistance from an operating point at the read
state, as it must be for the comparison to mean anything, so it holds none of that. In the
CI run of 8d0a349 on the extracted column the model lies 10.37 % (tt), 11.33 % (ff_hot) and
12.34 % (sf_hot) under the transistors at margin high, 0.55 % (ss_cold) and 8.74 % (fs_cold)
elsewhere, and within 1.5 % at margin low.

Fix: none in the model. The row stays open with the attempts on the branch in
`drawn_reference_branch.md`.
