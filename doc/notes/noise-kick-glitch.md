# noise: a kick on a crossing adds an edge

## What failed

The first noise run on the faster ring at tt (run ny-noise-tt) stopped after both kicked transients, because n0 had 168 rising and falling edges in the kicked run against 167 in the unkicked one, in the damped ring and in the copy with its resistors shorted alike.

## Cause

The kick schedule placed a negative kick on n0 at 99.877 ns, 1 ps after n0 crossed mid-supply on its way up. n0 rises slowly on the faster ring (it swings 0.13 to 1.36 V in band 4 at tt), so the 2 fC pulled it back under 0.9 V for 6 ps, and the edge finder read a rise, a fall and a rise.

## Fix

The kicked and unkicked edges are now found with every pair of opposite crossings less than 25 ps apart taken out, so such an edge keeps its last crossing. The kicks stay where they are, because the crossing is where the ring is most sensitive. With that change the stored transients of ny-noise-tt give all 48 phase steps in both copies.
