# ring: the reference moved n0 by 0.5 to 0.8 ps per ps with the window device on p1

## What failed

With the window device driven by the p1 replica's own output, the reference took over n0 with a share of 0.5 to 0.8 ps of n0 per ps of reference timing near the tie at tt (window bench, run w1; probes m3 and m4), against 0.9 asked for.

## Cause

p1 rises over about 300 ps and peaks near 1.6 V. A reference edge at the tie arrives while p1 is still rising, so the window device, in series with the reference device, limits the branch and n0's fall follows p1 as much as the reference.

## Fix

p1 passes two inverters in the mux (p1s), whose sharp edge drives the window devices and nf's copy of them, and the p1 timing capacitor is removed so that p1s opens W before the natural edge. Near the tie the share is then 0.9 to 1.0 (probe m9b).
