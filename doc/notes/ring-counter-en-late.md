# ring: the counter's en came after n1 fell at 1 GHz at ss_hot

## What failed

On the first cut of the faster ring, the window bench gave W of 0.45% and 0.03% with acq in band 0 at ss_hot (1017 MHz). In the window cycle `en` rose 31 ps before fb, about 100 ps after n1 had fallen, so `refg` rose only 141 ps after fb, 28 ps before the natural n0 edge.

## Cause

`en` must settle while n1 is high, that is within half a period of n1's rise. It follows ck's rise by about 320 ps at ss_hot (the counter's delay), and ck followed n1 by 285 ps through a 0.5/1.2 um first inverter. Together they took 610 ps against a half period of 490 ps.

## Fix

The ck buffer is 1/2.4 um then 4/10 um, which brings ck to about 210 ps behind n1 at ss_hot in band 0; n1's own slow edge keeps it from coming closer without loading n1 further. `en` now rises about 80 ps before fb in band 0, and the narrow window meets its row. The acq window still opens only after en lets enab fall, so W with acq stays at 2% to 3% of T in band 0 at every corner (window runs rs-c3-win-*); closing that needs an earlier `en` from the counter.
