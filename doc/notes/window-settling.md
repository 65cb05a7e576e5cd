# window: the start-up drift hid the natural shift

## What failed

The first natural-shift figure fitted a straight line to three cycles before each window and read the edges of the next three against it. It gave -4.9 to -9.3 ps at tt, while the cycle-by-cycle delays at the windows moved by less than 1 ps.

## Cause

The ring's period settles for about 20 cycles after it starts, from 8 ps long to 3 ps short of its final value, as the bias and starving nodes take up their running levels. A line through three cycles extrapolated three cycles ahead misses that curve by several ps.

## Fix

Each run settles for 2N - 1 cycles before the first window it measures, and the natural shift compares the periods of the cycles before, of and after a window with a parabola fitted to three cycles on each side. The move of each edge is the sum of the excess periods before it, so the phase step that a window leaves is still counted.
