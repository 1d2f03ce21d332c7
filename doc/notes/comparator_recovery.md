# Slow recovery after a full-scale sample

With 20 fF on each preamplifier output, or with a 45 um2 coarse input pair under a 0.5 V load drop, comp_decide failed at ss: a 1 mV decision that followed a 250 mV sample of the opposite sign came out wrong, even with 3 mV of overdrive for the coarse comparator.

## Cause

A saturated preamplifier sends one and a half tail currents through one load, so that output falls by 1.5 times the nominal drop (about 0.8 V at ss). The cascode then enters triode and its source, which carries both input drains, follows the output down. When the input returns, the load must recharge the output and the cascode source together from a current of only a few microamps, so the recovery is slew limited rather than set by the small-signal time constant.

## Fix

The fine comparator keeps 10 fF of added output capacitance and the coarse comparator 5 fF. The coarse comparator's load drop is 0.4 V instead of 0.5 V, so its saturated output stays close enough to the cascode source for the cascode to stay near saturation. Both now decide the 1 mV input after a 250 mV sample of the other sign at every corner and in both modes. At ss the margin is small: with 0.5 mV of overdrive some decisions after such a sample still fail, so the residual of the recovery there lies between 0.5 mV and 1 mV at the input.

## Low-power mode

Since the loads follow SPEED, the preamplifier saturates in low-power mode as it does in fast mode, and recovery sets a limit there too. A load four times larger in low-power mode failed comp_decide_lp at ss, and the low-power load is 3.5 times the fast-mode load (doc/notes/comparator_low_power_gain.md). With it, the output difference at the strobe for 1 mV after a 250 mV sample of the other sign is -3.5 mV at ss in low-power mode and -1.2 mV in fast mode (comp_coarse, from the decks of comp_decide_lp and comp_decide).

## Hot corners

At ss, 85 C and at ff, 85 C with high resistors the residual grew to 5 to
25 mV at the preamplifier outputs and the decisions after such a sample came
out wrong. comp_fine now equalizes its outputs for the quarter period after
its latch resets; comp_coarse does not (doc/notes/comparator-equalizer.md).
