# First DRC run of the subTHA layout

## Observation

The first complete drawing failed 14 rule groups in `signoff run signoff/subtha.toml --only drc,lvs`. Most were Magic's (6440 of diff/tap.11, 800 of poly.5, with nwell.2a, nwell.4 and hvi.5), and a few came from both decks (via.4a, via.5a, m2.4, m2.5, met2.5 and nsdm.1).

## Cause

The current-source rows had no n-well drawn. Magic grows a well 0.18 um around every pfet that lacks one, so each source row got wells of its own around its gates, the rows' taps fell outside every well and the p diffusion outside those wells read as substrate tap.

Every via1 had 0.055 um of m1 and m2 beyond the cut on all four sides, where the rules want 0.085 um in one direction. The VCM clamp's m1 also stopped short of its via to the VCM track.

The nsdm of the hold switch and of the VCM clamp were 0.195 um apart, against 0.38 um in nsdm.1.

## Fix

One n-well covers the five source rows and their three tap rows. Every via1 is drawn with m1 and m2 reaching 0.085 um past the cuts along y, and the clamp's m1 runs 0.2 um past the VCM track. The gap between the two nsdm areas is filled. The next run had no DRC error in either deck. The VCM clamp has since moved beside the gate clamp, and the fill went with it.
