# loop: the phase walk counted an injected period as a step

## What failed

Loop run K at tt, on the cells with the late mutex, printed lock_error_ps 23.81 while its static error sat at +13.9 to +14.0 ps over the last 10 cycles and its output phase moved by 12.5 ps over them.

## Cause

The walk took, after each reference edge, the first output edge that followed it. In lock that edge sits within a few ps of the reference edge. When it moved from just before the reference edge to just after it, the walk took the edge one period later in the first cycle and the edge itself in the next, and the unwrap removed the median output period (1251.6 ps) from a gap that injection had shortened to 1240 ps, so it counted 11.6 ps that the output never moved. Run I at tt kept the edge on one side over its last 10 cycles and read right.

## Fix

The walk now takes the output edge nearest each reference edge. Run K reads 14.05 ps, run I 14.17 ps and run J 24.59 ps, as before. A test builds this case, a phase from -9 ps moving 1.3 ps a cycle with the first period after the reference 1240 ps, which the old walk read as 24.4 ps.
