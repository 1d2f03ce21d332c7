# Preamplifier gain lost at the strobe

Offset sensitivities showed that a threshold error in the StrongARM input pair was divided by only 2.3 to 3.6 at the comparator input, while the preamplifier's DC gain is 4 to 6. Larger latch input devices made this ratio worse and the net offset hardly better.

## Cause

When the clock rises, the tail node of the latch input pair falls from about 0.8 V to ground and the channels of the input devices form. Their gate capacitance then appears on the preamplifier outputs, takes its charge from them, and divides the differential voltage by C_node / (C_node + C_latch). The preamplifier outputs also dip by about 300 mV, which pushes the cascodes into triode for the duration of the decision, so cascode mismatch enters the offset too. A threshold error inside the latch is not divided, so its input-referred share grows.

## Fix

For a given preamplifier settling time the latch offset is smallest with about twice the latch input capacitance on each output node. comp_fine has a 10 fF cap_mim_m3_1 on each output and latch inputs of W = 6 um, L = 0.5 um in standard-Vt devices, which match better than lvt. In comp_coarse the load resistance is 27 kohm, so more capacitance would slow the recovery after a full-scale sample; it has 5 fF on each output, a larger input pair and a longer cascode instead.
