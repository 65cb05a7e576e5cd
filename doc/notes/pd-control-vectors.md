# pd: bench vectors lost between transients

## What failed

The first gain section of the pd_gain bench created its arrays (`gn`, `gs`, `offs`) after a `tran` had run. At the next `tran` ngspice reported "When creating a new vector, it cannot be indexed" and every gain figure came out empty.

## Cause

`let` creates a new vector in the current plot. Each `tran` makes a new current plot, so a vector made after one transient is not visible after the next. Vectors created before any analysis live in the `const` plot and stay visible.

## Fix

Every vector that a loop keeps across transients is created at the top of the `.control` block, before the first `tran`. A `meas` writes into such a vector when one of its name exists, and a failed `meas` leaves it unchanged, so each measured value is set to -1 just before its transient. A measure that fails is then read as -1 and the bench stops with a message (a small RC deck showed both behaviours).
