# Flip point depended on the time step

With a transient step limit of 0.5 ns the threshold bench put the flip point at 14.5 kOhm
after a blown read and 26.1 kOhm after an intact one. With 0.1 ns and 0.2 ns both orders
gave 18.8 to 19.0 kOhm.

Cause: the latch resolves a difference of a few uA integrated over 4 ns, and a 0.5 ns step
is too coarse for the edges of `eq` and `sae` around it.

Fix: the one-column benches step at most 0.2 ns. The 0.1 ns and 0.2 ns runs agree on the
flip point to within the bisection step. The access bench had kept the 0.5 ns step, which
gave read access about 0.4 ns short at tt (9.6 ns against 10.0 ns at 0.2 ns); it now steps
at 0.2 ns too.
