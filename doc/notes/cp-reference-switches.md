# cp: pfet switches on the vbp diode did not conduct

## What failed

The first segmented reference switched the extra copies of `ibias` into the `vbp` diode through pfet switches, and cut diode devices out with pfet switches as well. cp_current at tt showed no change at all from `cp_gain4` (code 16 gave the current of code 0), and `cp_gain3` raised the unit by 46.1% against 47.6%.

## Cause

Each pfet switch had its source near `vbp`, about 0.8 to 1.0 V, and its body at `vdd`. With the gate at 0 V its Vsg was below the threshold raised by the body effect, and the source could not rise, because the diode pins it. The switch in the cut diode devices conducted only once their drains had risen far enough to leave them short of saturation.

## Fix

All code switches of the reference are nfets in series with the drains of the `ibias` copies. The copy below holds its current in saturation, so the switch source falls until the switch conducts it. The `vbp` diode is fixed at 24 devices, and `cp_gain3` adds copies as well. The product of the two scalings needs a third copy switched by both bits in series.
