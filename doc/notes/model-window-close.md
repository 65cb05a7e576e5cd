# model: a soft window close sat on the tie

## What failed

With the hold-off at zero, single reference edges in a scratch model deck gave n0 advances 1.4 to 7 ps below alpha times the ring's lateness, and a reference 10 ps after the tie still pulled the ring back by 7 ps.

## Cause

The window closes for a reference whose n0 edge would come after the hold-off's end, which is the tie itself when there is no hold-off. The close had the reference edge's width, so the gated reference was the product of two ramps right where the loop settles, and the pull's target no longer matched the gate's crossing.

## Fix

The close is a model's edge, not a measured timing, so it is 1 ps wide, and the reference's own edge stays whole up to the hold-off's end.
