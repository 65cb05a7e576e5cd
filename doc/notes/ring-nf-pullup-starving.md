# ring: nf rose faster than n0 and fell 37 to 47 ps after it

## What failed

With nf's pull-up built as the mux's stacks but fed from vdd without the stop header and the vpc starving, nf fell 37 to 47 ps after n0 in every cycle at tt (scratch probes p1 and p2).

## Cause

n0's starved pull-up is still rising when the cut stops it, so n0 starts its fall from about 1.78 V. nf rose faster, overshot to 1.97 V on the cut's edge, and had further to fall.

## Fix

nf has copies of the stop header and of the vpc and vbp starving devices. nf then falls within 3 ps of n0 away from the windows at tt, band 0 (probe p3).
