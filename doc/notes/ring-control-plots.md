# ring: loop vectors vanished after each transient

## What failed

The first ring bench looped over band codes and vctrl points with `let` vectors and `while`. After the first `tran`, ngspice reported "&code: no such variable" and the file names came out as `tune__.txt`.

## Cause

A `let` vector belongs to the current plot, and each `tran` makes a new plot current, so the loop's vectors were no longer visible. `$&vdd` of a `.param` is not a vector either.

## Fix

The loop vectors are made in the `const` plot (`setplot const` before the first `let`), each run's plot is destroyed after `wrdata`, and the supply comes from `v(vdd)` of an `op`, passed through a string variable into the `const` plot.
