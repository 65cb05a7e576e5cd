# ring: opening the window moved the natural edge of the window cycle

## What failed

With the cut in every cycle and the reference held low, the natural n0 fall of the window cycle still came 9 ps earlier than in the other cycles (177 against 186 ps after fb, band 0, tt).

## Cause

When p1 rises, the window device connects the node between it and the reference device to n0, which is floating high because the pull-up is cut. That node was left near ground by the previous window, so it takes charge from n0, and the window device's channel takes more. n0 starts its fall from a lower level and the fall is early. Only the window cycle sees this.

## Fix

A dummy window device with its own dummy reference device and resistor, of the same sizes, hangs on n0 in every cycle but the window cycle, driven by p1n. n0 then sees the same devices switch on in every cycle. p1 and p1n come from one replica through equal pass gates into equal loads, so that their edges match (see the note on the replica enable).
