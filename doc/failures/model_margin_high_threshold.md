# Margin-high threshold of the model

At tt on the schematic column the model's threshold is 40.17 kOhm in margin high, where the
transistors flip at 45.31 kOhm: 11.3 % under them, against the 10 % of
`model_threshold_margin`. Margin low (10.07 against 10.16 kOhm, 0.9 %) and the normal read
(20.11 against 20.55 kOhm, 2.1 %) hold.

Cause: not established. The model's reference is the branch's resistance from an operating
point at the read state, and with matched halves its threshold is that resistance in every
mode. The transistors' flip point lies above it by a share that grows with the resistance
(0.9 % at 10 kOhm, 2.2 % at 20 kOhm, 12.8 % at 40 kOhm), which points at a settling within
the 25 ns read, such as the bit line's through a large fuse, that an equation model of
settled currents does not hold. This has not been broken down further.

Fix: none yet. The row is open at tt in margin high; the other corners were not run.
