# pd: trim step above 3 ps at ss_hot

## What failed

With 0.42/0.3 µm trim units the whole-ring probe gave a net pulse step of 3.2 to 3.5 ps a code at ss_hot with the reference absent (5.9 at code 0 to -44.0 ps at code 15).

## Cause

The bank node is driven through the 1.9 µm resistor by the 3/3 µm inverter, whose drive falls at ss, 1.71 V and 125 °C. The resistor sets most of the step but not all of it.

## Fix

The units, trim and fixed alike, are now 0.42/0.25 µm. The step is 2.6 to 2.8 ps a code at ss_hot, 2.3 to 2.5 ps at tt and 2.0 to 2.1 ps at ff_cold.
