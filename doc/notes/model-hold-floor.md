# model: a hold-off of a fraction of a ps stalled the time step

## What failed

The first model bench at tt measured a hold-off of 0.07 ps on the mux in main, whose `fb` branch is never held off. The model run at N = 6 stopped with "Timestep too small" at 35.97 µs, in TRIM after a ratio write. The same run with the hold-off set to zero ran through.

## Cause

The hold zone is the overlap of two ramps of the window's width placed the hold-off apart, so a hold-off far below the ramps' width gives a narrow triangle of slope about 12 a radian that the solver could not step across at that point.

## Fix

A window cycle without a reference stretched by less than 1 ps is taken as having no hold-off, which is below the window bench's natural_shift limit of 1 ps.
