# window: a falling reference left the window node low

## What failed

In the kick run every window cycle that followed a reference pulse came 1.4 ps early, although the reference was low during that window and the window was closed at every reference edge.

## Cause

The node between the window device and the reference device floats while both are off. A high reference held it at ground, and the reference's falling edge coupled it to -0.16 V, where it stayed. With the reference held low it sat at -0.05 V. When the window opened, n0, floating high, charged that node from a different level, and its natural fall moved.

## Fix

A 0.42 µm nfet on `p2` grounds the node (and the dummy and replica nodes) while n1 is high, in every cycle. The node starts each window from ground whatever the reference did, and the kick fell to 0.2 to 0.5 ps.
