# ring: an enabled replica changed n1 in the window cycle

## What failed

The p1 replica was first enabled by a header pfet on en_b, then by a pfet on en_b next to its output, beside a smaller dummy replica that ran in the other cycles. In both, n1 fell 6 to 12 ps later in the window cycle and in the cycle after it than in the other cycles, and fb followed. With the header, en arriving as n1 fell also delayed p1 by about 4% of T, which took W below zero.

## Cause

A switching stage loads its input with its gate-drain capacitance twice over (Miller), a stage whose output is held does not. The replica on n1 is 1.2 times a ring stage, so n1's load changed by the difference between the replica and the dummy in every window cycle. The header also left its drain node floating between windows, and the replica's first edge after enabling recharged it.

## Fix

The replica switches in every cycle, with its own bank, and reaches p1 through a pass gate in the window cycle and p1n (the dummy window) through an equal pass gate in the other cycles. n1 sees the same load in every cycle. en only has to settle while p1i is low, before the replica's rising edge, rather than before n1 falls.
