# window: a race of many windows in one run drifted out of the takeover again

## What failed

A race that placed each reference edge one window after the last, assuming the ring restarts from the reference's n0 edge, saw every window after the first land past the hold-off's end (runs w1 and w2).

## Cause

A window tied at n0's half-supply point moves the ring's later edges by tens of ps, and a first edge clamped at the window's opening does not restart the ring from the reference at all, so the next natural edge was not where the plan put it.

## Fix

Every race point is a fresh run with one reference edge in the first raced window: a coarse pass of four leads, then ten points about the won flip.
