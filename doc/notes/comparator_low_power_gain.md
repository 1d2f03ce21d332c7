# Preamplifier gain in low-power mode

Each preamplifier load of comp_fine and comp_coarse is a resistor in two segments. The lower segment, with a pfet_01v8 switch (w=8, l=0.15, about 400 ohm on at tt) from its top to VDDA, is the fast-mode load. In low-power mode SPEED is low, the switch is off and the upper segment adds to the load. Each switch has its own inverter on SPEED.

| Cell | Lower segment | Upper segment | Load, fast | Load, low power | Drop, fast | Drop, low power |
|---|---|---|---|---|---|---|
| comp_fine | res_high_po_1p41, l=69.3 | res_high_po_0p69, l=88.4 | 16.7 kohm | 58.4 kohm | 0.50 V | 0.44 V |
| comp_coarse | res_high_po_0p69, l=55.2 | res_high_po_0p69, l=142 | 26.7 kohm | 93.9 kohm | 0.40 V | 0.35 V |

The low-power load is 3.5 times the fast-mode load, not 4. At a quarter of the current the input pairs run at a gm/ID of about 24 against 21, so 3.5 times the load gives the fast-mode gain (5.3 for comp_fine and 4.2 for comp_coarse from fletsub/sizing/comparator.py). The output common mode is then 50 to 60 mV higher in low-power mode.

## Failure in low-power mode

Before this change the loads stayed at their fast-mode value while biasgen divided the tails by four, so the preamplifier gain fell to about 1.6 (fine) and 1.3 (coarse) and the latch offset reached the input almost undivided. The low-power offset had not been simulated. The new low-power benches with the old cells gave, at tt over 40 samples:

| Bench | Sigma | Range |
|---|---|---|
| fine_offset_lp | 4.29 mV | -11.9 to 6.1 mV |
| coarse_offset_lp | 4.54 mV | -11.9 to 7.3 mV |

In each set one sample lay at the end of the +-12 mV ramp, so the true sigma is somewhat larger.

## First fix: four times the load

With the load four times larger in low-power mode (same drop in both modes) the offsets at tt were 2.00 mV (fine) and 1.96 mV (coarse), but comp_decide_lp at ss failed: every 1 mV decision of comp_coarse after a 250 mV sample of the other sign came out one period late.

When the latch resets after a decision, the preamplifier output on the winning side is kicked up, to about 2.2 V at ss. With the larger load this kick and the saturated output recover with a longer time constant, and at the strobe the remaining difference of the outputs was +1.8 mV of the old sign against the -4 mV that 1 mV of input should give. The decay is steep, so a load 3.5 times larger was enough: the difference at the strobe became -3.5 mV, against -1.2 mV for the same decision in fast mode at ss.

## Results

Offset sigma over 40 fixed-seed samples (`signoff sim --samples 40`), and comp_decide and comp_decide_lp without mismatch. The offsets at ff are close to their limits in fast mode for a reason that is older than this change (see the note on offset draws).

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| fine_offset (fast) | 3.0 mV | 2.11 | 1.86 | 2.68 |
| fine_offset_lp | 3.0 mV | 2.09 | 1.80 | |
| coarse_offset (fast) | 2.7 mV | 2.14 | 1.78 | 2.69 |
| coarse_offset_lp | 2.7 mV | 2.03 | 1.73 | |
| fine decision, fast | 3.125 ns | 0.58 | 0.80 | 0.47 |
| coarse decision, fast | 3.125 ns | 0.67 | 0.95 | 0.55 |
| fine decision, low power | 12.5 ns | 0.57 | 0.75 | 0.46 |
| coarse decision, low power | 12.5 ns | 0.67 | 0.90 | 0.56 |

## Input load and reference kick

The switches and segments sit above the cascodes, so the inputs see the same devices as before. comp_kick gives the small-signal input capacitance at balance (VIP, VIN, VRP and VRN at tap 64 through the stand-ins, latch in reset), the charge drawn by VIP for a 250 mV step, and the charge that comp_fine sends into VRP for that step (negative out of the pin).

| Input capacitance, fine / coarse | tt | ss | ff |
|---|---|---|---|
| fast, before | 115.85 / 137.03 fF | 118.62 / 140.82 fF | 115.25 / 136.14 fF |
| fast, after | 115.85 / 137.03 fF | 118.62 / 140.82 fF | 115.25 / 136.14 fF |
| low power, before | 107.17 / 126.51 fF | 109.89 / 130.27 fF | 106.66 / 125.66 fF |
| low power, after | 107.57 / 126.67 fF | 110.35 / 130.45 fF | 107.00 / 125.78 fF |

| comp_fine at tt | Fast, before | Fast, after | Low power, before | Low power, after |
|---|---|---|---|---|
| charge into VIP for +250 mV | 17.23 fC | 17.24 fC | 15.76 fC | 16.12 fC |
| kick into VRP, +250 mV on VIP, first 1 ns | -20.32 fC | -20.32 fC | -15.56 fC | -15.56 fC |
| kick into VRP, -250 mV on VIP, first 1 ns | +5.05 fC | +5.06 fC | +5.54 fC | +5.55 fC |

In low-power mode the input capacitance grew by up to 0.5 fF and the large-signal charge by 2%, because the restored gain moves the cascode sources more. Both stay below their fast-mode values, which set the load on the subTHA and the coarse follower. The kick comes from the gate charge of the reference device as the tail node follows VIP, and the change leaves it as it was.
