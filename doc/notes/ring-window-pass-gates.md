# ring: the enabled window cycle moved the natural edges

## What failed

With the reference held low, the window cycle of the mux with the pass-gate enable was 1.3 to 1.5 ps short of the other cycles at tt (band 0, vmid), and the natural shift row missed at tt and ff_cold. Stronger window devices made it worse (1.5 to 2.2 ps).

## Cause

Three effects added up, each measured by a quiet run of the ring with selcnt against a run with `inj_en` low. The replica output rose 9 ps earlier whenever `en` was high, whichever of `p1` or `p1n` it drove, so the two pass-gate paths were not equal in practice. The select counter's NOR on `p2` loaded `p2` differently in the window cycle, so the resets of the window nodes let go 5 ps later there, and while both a reset and a window device were on, n0 discharged through them. Disconnecting the counter's `p2` took the shift to 0.89 ps, and swapping the two pass-gate enables reversed its sign.

## Fix

The replica drives the window devices directly in every cycle, with no pass gates and no dummy window branch, and `en` gates the reference instead (`refg`, below). Every cycle then looks the same to n0, and the natural shift fell to 0.05 to 0.15 ps at the three corners. The resets of the window nodes take `n1` itself, not the counter's `p2`.
