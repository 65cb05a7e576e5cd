# pd: replica output kicked above the supply by the cut devices

## What failed

With full copies of the mux's cut devices (4 and 8 µm lvt PMOS) on `wsel`, the fb replica's output rose from 1.72 V to 2.15 V at tt when the window opened, and the replica answered fb 105 ps later than the mux's fb branch.

## Cause

The cut devices turn off while fb is low, so their channel charge (about 45 fC) goes through the fb PMOS onto the floating replica output. In the mux `cut` comes from the ring's own n1 and turns off slowly and late, about 50 to 90 ps before fb crosses half supply, so n0 is still held by the pull-up and does not rise above the supply.

## Fix

The reference replica keeps its cut devices, at an eighth of the mux's width (0.5 and 1 µm), since its pull-up must be off before the reference pulls down. The fb replica's cut devices are full copies held on, so that its pull-up turns off with fb as the mux's does. The replica now answers fb in 250 ps at tt, against 219 ps for the mux's fb branch. The rest of the offset is centred with 16 fixed units on the reference buffer.
