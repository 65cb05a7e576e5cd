# refbuf: hysteresis too wide and off centre

## What failed

The first Schmitt input switched at 1.20 V rising and 0.47 V falling at tt, a hysteresis of 730 mV (630 to 780 mV over the corners). The falling threshold sat far below half supply, so with 1 ns input edges the falling edge of ref came about 140 ps later than the rising edge relative to ref_in.

## Cause

The feedback devices (0.5 µm NMOS and 1 µm PMOS at 0.3 µm length) were strong against an input stack of only 1 µm NMOS and 2.5 µm PMOS.

## Fix

The feedback devices are at minimum width (0.42 µm) and the input stack is 3 µm NMOS and 13 µm PMOS, the wide PMOS raising the falling threshold. The thresholds are now 0.98 V and 0.70 V at tt, and the hysteresis is 210 to 320 mV over the corners.
