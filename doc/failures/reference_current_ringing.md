# Reference current read through a 0 V source rang

With the reference current read through a 0 V source at the column pin `ref_source`, the
threshold bench gave an offset of +17.6 % at ff_hot where the resistor body had given
+6.1 % a run earlier.

Cause: the current into the replica access device's source carries the charge terms of the
device model, which ring under trapezoidal integration. Sampled at the strobe it was 8.9 uA
against 9.8 uA in the resistor body, and it swung by 0.7 uA from one nanosecond to the next.

Fix: the offset is the mean of the cell and reference currents over the integration window,
from the release of `eq` to the strobe, which is also what the latch responds to. Over that
window the source current and the resistor body current agree within 0.02 %.
