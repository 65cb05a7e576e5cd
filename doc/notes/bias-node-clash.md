# bias: the CTAT branch shared a net name with the divider

## What failed

After the CTAT branch was added, cp_window at tt preset `vctrl` to 0.69 V, and `vmid` itself read 0.69 V instead of 0.845 V. bias_temp had reported a flat `ibias` from the same schematic.

## Cause

The new branch used the net name `d1`, which is also the first tap of the `vmid` divider. The two nets were joined, so the divider fed the branch and the branch loaded the divider.

## Fix

Every net of the new branch starts with `ct` (`ctd`, `ctr1` to `ctr3`). Every result taken before the rename was discarded.
