# ring: the cut rose after fb at 1 GHz, so the pull-ups fought the edge

## What failed

With a 2/4 um cut inverter on n1, the cut rose 64 ps after fb in band 0 at ss_hot, and the feedback replica nf fell 92 ps after n0 (window run rs-c1-win-ss_hot), so `won` read a reference win at every skew.

## Cause

The cut node carries about 110 fF: the mux's two cut pfets and the 12 um lvt cut pfets of nr and nf. At 1 GHz the time from n1's fall to fb's rise is about 160 ps at ss_hot, less than the small inverter needed. While the cut was still low, fb's pull-down fought the pull-up in n0 and, through the delayed fb pfet, in nf, which suffers longer.

## Fix

The cut inverter is 3/14 um, standard Vt at minimum length, and the cut now rises about 30 ps before fb at ss_hot. That still leaves nf's delayed pull-up on as fb rises: nf's fall against n0 moves by tens of picoseconds with the cut's timing and with nf's load (scratch window runs B, D, E, F and G at ss_hot), so `won` and `late` no longer flip inside the race at any corner. nf's trim belongs to the samplers in ring_mux and was not changed.
