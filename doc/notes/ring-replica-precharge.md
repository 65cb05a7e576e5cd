# ring: the replicas for won did not follow n0

## What failed

`won` read a feedback win at every skew, and the replicas' edges were far from n0's. The reference replica nr fell only to 0.85 V while n0 fell to ground, and the feedback replica nf fell 94 ps after n0's natural edge.

## Cause

nr's precharge was released by the cut signal delayed through two small inverters, which came after the reference had started to pull, so the precharge fought the pull-down. nf's pull-up had its fb-delayed pfet next to nf, so the node between the two pull-up pfets stayed on nf through the fall, and nf's window device was held on in every cycle while n0's window (or dummy window) opens only as p1 (or p1n) rises.

## Fix

nr's precharge is the cut pfet next to nr with the delayed cut above it, so it lets go with the mux pull-up and is restored only after the `won` sample. nf's cut pfet sits next to nf, and its window device takes the replica output p1i, which opens it in every cycle at the time p1 or p1n opens n0's. nf then falls within 1 to 2 ps of n0.
