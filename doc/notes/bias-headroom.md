# bias: pfet_01v8 core started late

## What failed

With pfet_01v8 in the core mirror and the output mirrors, a supply ramp of 2 µs brought `ibias` to 90% of its value only at 1.69 V at tt, and at ff_cold only after the ramp had reached 1.89 V. A supply that stopped at 1.71 V at low temperature would have left the bias short of its current.

## Cause

pfet_01v8 at L 1 needs about 1.0 V of Vsg for 1 µA and 1.3 V for 10 µA, and more when cold. The core branch with the pfet diode needs that Vsg plus room for the nfet below it, so the core only reached its current near the full supply.

## Fix

The core pfets and the two mirrors on `vpg` (to `ibias` and to the `vbn` branch) are pfet_01v8_lvt, which need about 0.76 V at 10 µA. The `vbp` diode stays pfet_01v8, since the ring mirrors from it. 90% of the current now comes at 1.37 to 1.56 V over the three corners, and R1 was shortened to L 8.9 µm to bring the current back to 10 µA.
