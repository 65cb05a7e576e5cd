# cp: presetting the replica held vctrl away from vmid

## What failed

To shorten the time that `vrep` needs to follow a preset, a second small transmission gate tied `vrep` to `vmid` while `preset` was high. With that gate in place `vctrl` reached only 0.71 V after 200 ns of preset from 0.45 V, instead of 0.85 V, and the preset time could not be measured.

## Cause

With `vrep` tied to `vmid`, the matching amplifier still tried to bring `vrep` to `vctrl`. It raised `vng` until the replica's down current flowed out of `vmid` through the gate. The 20 kohm source of `vmid` then sagged, and `vctrl`, tied to the same node, sagged with it.

## Fix

The gate on `vrep` was removed. The replica now follows on its own at about 1 mV/ns (see the note on the replica's slew), so `preset` should be held for at least 0.5 µs before pumping.
