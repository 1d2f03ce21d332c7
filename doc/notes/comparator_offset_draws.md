# Offset sigma at ff depends on the draw

The fast-mode offset rows at ff were taken to have margin from the figures of run S1 (2.32 mV fine, 2.25 mV coarse). After the tap-follower stand-ins of the offset benches went from 10 to 12 fingers (60 source units instead of 50), the same 40 seeds gave different mismatch draws to every device of the comparator, and the unchanged cells gave much larger figures at ff.

| Cells | Benches | fine_offset at ff | coarse_offset at ff |
|---|---|---|---|
| before the switched loads | before the stand-in change | | 2.30 mV |
| before the switched loads | 12-finger stand-ins | 2.70 mV | 2.78 mV |
| switched loads | 12-finger stand-ins | 2.68 mV | 2.69 mV |

The stand-ins add no offset of their own, because the benches take VIP and VIN from the stand-in outputs. The per-sample offsets of the first two rows do not match at all, so the ngspice draws were reshuffled, and the spread between 2.30 mV and 2.78 mV is the scatter of a 40-sample sigma (about 11% for one standard deviation). Any change to a netlist that adds or reorders instances reshuffles the draws in the same way.

The coarse comparator at ff has a sigma of about 2.5 to 2.6 mV against its limit of 2.7 mV, and the fine comparator about 2.7 mV against 3.0 mV, above its design target of 2.3 mV. Both come from the latch offset, which the preamplifier gain at ff divides least (see the notes on the strobe charge and the coarse fast corner). This is open. The cells were not changed for it, and a 40-sample figure at ff can pass or fail the coarse row by the draw alone.
