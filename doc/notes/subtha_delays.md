# subTHA local delays too long

## Observation

With 14 um and 7 um of res_high_po_0p35 into 98 fF and 50 fF, the clamp closed 1.52 ns after TRK rose and the hold switch opened 0.74 ns after CKC rose at tt (2.2 ns and 1.05 ns at ss).

## Cause

The driving inverter adds about 1.5 kohm to the resistor, and the receiving inverter switches late on the slow ramp. At ss, -40 C the inverter thresholds rise and the gate stages slow down, which stretches both delays by about 40%.

## Fix

The resistors were cut to 7.2 um and 1 um (18 fF). The clamp delay is now 1.00 ns at tt, 1.46 ns at ss and 0.77 ns at ff. The sample delay is mostly six gate stages and reads 0.40 ns at tt, 0.50 ns at ss and 0.33 ns at ff, so it tracks the coarse latch's speed over the corners. It was not lengthened to 0.5 ns at tt because the shorter acquisition window would lower g at ss below 0.985. The coarse latch must decide within 0.33 ns at ff and 0.50 ns at ss.
