# model: the share fit read the takeover as the old mux

## What failed

The first model run on the takeover ring at tt (mt-tt1) fitted alpha 0.448 and a reference delay of 119.0 ps, put the trim preset at code 15, the end of the span, and every ratio ended in `trim_fail`. The window bench gives alpha 0.83 to 0.84 on the same ring.

## Cause

The fit took alpha from the skews whose advance lay between 0.5 ps and 80% of W, which on the old mux was the whole advancing side. On the takeover the hold-off holds the ring's own edge back by 277 ps at tt, so the reference keeps setting n0 well past the natural edge (skews from -122 to +38 ps moved n0 with a slope of 0.86 to 0.92), and the band that the fit used was the rounded corner at the window's opening. The ring module had the same old picture. A reference inside the hold-off moved n0 with a slope of 1 and one before it with alpha, with no share left to the held edge. The trim preset aimed at the tie, where the reference's edge meets the natural one, while the loop settles at the `won` flip.

## Fix

The fit now takes n0 = alpha (s + d) + (1 - alpha) H from the four skews nearest the `won` flip whose n0 lies inside the window, and the module pulls toward the angle that leaves 1 - alpha of the hold-off still to come, with a window that opens where that line gives W. The trim preset is the code whose balance lies nearest the `won` flip. The rerun (mt-tt2) fitted alpha 0.865 and d 77.6 ps and preset code 8, and TRIM settled on code 9 at every ratio.
