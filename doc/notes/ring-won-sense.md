# ring: won read the reference branch alone, far from where the reference moves n0

## What failed

With `won` comparing the reference-only copy nr against the fb-only copy nf, `won` never rose in any race at any corner whose W lay within 2% to 6%: nr could not fall before nf while the window was open. When it could (W of 11%), the reference already moved n0 by 70 ps at the flip.

## Cause

The two branches add their currents into n0, whose natural edge follows fb's slow ramp (about 400 ps from 20% to 80%). A reference edge that the branch alone would bring to n0 at the natural time therefore advances the real n0 by 20 to 70 ps, because fb's branch has already removed part of the charge. A tie of the branches taken alone is not where the reference starts to move n0, and a loop trimmed to it would hold a static error of tens of ps.

## Fix

`won` now compares n0 itself with nf: the latch is set by n0's own sense inverter (0.6/1.5 µm, tripping near half supply, with a dummy load equal to that of nf's sense) against nf's. It flips where the reference starts to advance n0, which is the tie at n0 that the spur budget needs. The first n0 sense (1/0.6 µm) tripped low on the slow edge and read 37 ps away from nf's; the matched pair fixed that. nf is trimmed against n0 with 6 fF, because n0 also carries the node of its pull-up stack until fb turns the stack off; mirroring that stack on nf with `fbd` made nf 58 to 100 ps late.
