# duty: reference matched before the ring had settled after a vctrl step

## What failed

The first run of the one-session bench (dm-dev1, tt) read out's duty at N = 8 as 49.950% against 49.695% in the old bench, and fb settled only 101 ps ahead of the reference against 233 ps.

## Cause

The search stepped `vctrl` from 0.8291 V to 0.7983 V and fitted the period 20 ns later. vpc follows a `vctrl` step with the same slow settling as after the ring starts, and in dm-dev2 the settled ring ran at 796.85 MHz against the 801.93 MHz read 20 ns after the same step. A reference 0.6% fast keeps injecting hard, which widens the pulse after each window.

## Fix

After the search, the ring runs on one reference cycle at a time until the fitted period moves by less than 0.01% between cycles, for at most eight cycles, and the reference is matched to the last fit.
