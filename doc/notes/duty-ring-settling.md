# duty: the ring runs away from the reference before it settles

## What failed

In the first duty runs at tt (nz-duty-dev1, nz-dutyA, nz-dutyB) fb came 70 to 107 ps earlier against the reference at the second window than at the first, and 28 to 71 ps earlier again at each of the next, although the reference period was N times the ring's measured period.

## Cause

Two things move the ring against the reference. The ring speeds up by about 0.7% over its first 60 ns after ring_en rises, as vpc settles from its stopped level to its running level (1.126 V to 1.08 V at tt, band 0, vctrl 0.85 V), and nz-duty-dev1 and nz-dutyA measured the period in that time. The larger part is the injection itself: the same deck with injection enabled and the reference held low ran at a steady 1249 ps, while with the reference the eight periods after the first window averaged 1236.7 ps. A reference that ties with fb at the pins still advances n0 through the first ring's mux, by about 100 ps at the first window, and with no loop to slow the ring again each advance stays, until the reference falls late enough to act no more.

## Fix

The bench measures the ring's period after 60 ns at the injected run's own step, starts the reference after the same 60 ns, and waits six reference cycles, in which the advance shrinks to a few picoseconds, before it measures the duty cycle. The ring then sits where the reference just ties with its own edge, as the loop holds it.
