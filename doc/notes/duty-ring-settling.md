# duty: the reference drifts off the ring while vpc settles

## What failed

In the duty runs at tt (nz-duty-dev1, nz-dutyA) the fb edge of each window came 74 to 94 ps earlier against the reference than in the window before, so the reference left the injection window after one cycle, although the reference period was N times the ring's measured period.

## Cause

The ring speeds up by about 0.7% over its first 60 ns after ring_en rises, as vpc settles from its stopped level to its running level (1.126 V to 1.08 V at tt, band 0, vctrl 0.85 V). The periods were measured from 15 ns (dutyA) or from a coarser time step at 30 ns (dev1), while the ring was still speeding up.

## Fix

The bench measures the ring's period after 60 ns at the injected run's own step, and the reference starts after the same 60 ns.
