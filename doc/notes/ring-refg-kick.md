# ring: a late reference edge kicked the ring through the window node

## What failed

Once `en` gated the reference (`refg` = `ref` and `en`), a reference edge 0.45 T after the raced edge moved every later fb edge by 2.5 to 8 ps (reference kick row, limit 1 ps).

## Cause

`en` stays high until shortly before the next cycle's window, so such an edge still passed to `refg`. Its falling edge then coupled through the reference device into the floating node between the window and reference devices, about 50 mV below its usual level, just as the reset on that node let go. When `p1` next opened the window, n0 lost more charge and fell 7 to 11 mV lower, so its edge came early. A first guess, charge kicked into `vctrl` through the starved source of the reference branch, was removed as well (both halves now return to the rail through their resistors), but it was not the main path.

## Fix

`refg` is also gated by `ce`, an early copy of n1 inverted, so it can only move while n1 is low, after the resets have let go and inside the cycle whose window it serves. The kick fell to 0.05 to 0.2 ps. Gating with `cut` instead worked as well (0.2 to 0.9 ps) but `cut` rises late on n1's fall, and the gate delay behind it cut W to 2.0% at ss_hot.
