# subTHA returns to track after the coarse decision

## Design

The clamp used to close 1 ns after TRK rose (q1 + 1 ns). The held outputs then swung back to the reset level while the coarse bank was about to strobe, the fine preamplifiers kicked their reference lines, and the coarse taps were still 25 mV off at q2. The reset now starts with the acquisition, a local delay after CKC rises, and nothing happens at TRK's rise.

The delay is a chain of inverters with no RC, so that it follows the coarse latches over the corners. The clamp and the input switch close together at the end of it, and the hold switch opens one stage later. C_H goes straight from the previous sample to the new one, since there is no time for a separate reset. The clamp is a switch between the two gates with a 2 um clamp from each gate to VCM for the common mode. The charging loop runs through both hold capacitors and sees half of the gate-to-gate switch, so the acquisition time constant is about 20% shorter than with one clamp a side for the same junction on the gates.

At the hold edge the clamp opens two stages after TRK falls. The hold switch closes one stage later, before the input switch opens. This overlap pulls INP toward VCM for one stage while the gates already float and the coarse bank has decided, and the lower plate is never left floating for the input switch's charge. The equalizer is a pmos only and is on while the clamp is closed.

## Timing

Delays from subtha_step_ideal, measured between half-supply crossings:

| Corner | CKC to clamp | CKC to input switch | Landed delay | TRK to clamp open | TRK to hold switch | Window |
|---|---|---|---|---|---|---|
| tt | 0.41 ns | 0.42 ns | 0.40 ns | 0.13 ns | 0.18 ns | 2.75 ns |
| ss | 0.58 ns | 0.59 ns | 0.50 ns | 0.18 ns | 0.24 ns | 2.56 ns |
| ff | 0.33 ns | 0.35 ns | 0.33 ns | 0.10 ns | 0.14 ns | 2.82 ns |

The window runs from the input switch closing to the clamp opening. The gate chain spreads 1.75 to 1 from ss to ff against 1.52 for the landed delays, so ss keeps about 80 ps more than it needs. The outputs are equal within 0.34, 0.26 and 0.62 mV at the sampling instant (tt, ss, ff).

## Effect on the coarse taps

coarse_kick (unchanged) gives 0.72 mV at tt and 0.57 mV at ff against 1 mV. At ss the bench's last strobe falls after the end of its transient, so only strobe 4 was read (0.92 mV in a run with a cell that differed only by an unused inverter).

coarse_disturb still fails (2 wrong decisions at tt and ss, 1 at ff). The cause is in the coarse path and is described in cfollow-coarse-disturb.md.
