# model: one node name both digital and analog

## What failed

The first aligned run at N = 8 never injected and never pumped. Its static error stayed at the preset 40 ps for all 40 cycles and `won` was never high. `win` and `sel` rose only to 0.9 V, half the supply.

## Cause

In `selcnt` the next-state table for `win` drove a digital node named `nwin`, and the bridge that makes the analog `win` drove an analog node of the same name. XSPICE joined the two, resolved the node as unknown, and the bridge put out its `out_undef` level of 0.5.

## Fix

The next-state nodes are named `next0`, `nextwin` and so on, and no bridge output shares a name with a digital node. A run of `selcnt` alone then showed `win` high from the seventh to the eighth `ck` edge at N = 8.
