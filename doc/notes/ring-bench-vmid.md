# ring: the ring bench read the speed at 0.85 V, above vmid at ss_hot

## What failed

The ring bench took every band's frequency at a fixed 0.85 V and called it the frequency at vmid. The pump presets vctrl to the bias block's `vmid`, which is 9/19 of the supply: 0.803 V at ss_hot, 0.845 V at tt and 0.887 V at ff_cold. At ss_hot the fastest band runs about 5% slower at 0.803 V than at 0.85 V, so the bench overstated the speed that the band search sees.

## Cause

The bench fed the ring from stand-ins for the bias block (two diodes fed 10 uA) and from a fixed vctrl grid, while the loop bench measures vmid from the real bias.

## Fix

The ring bench instantiates the real `bias` block on its own supply, so its `vbn`, `vbp` and `vmid` reach the ring and its current stays out of the ring's power. The deck reads `vmid` from an operating point, writes it into the run index, and runs every band at 0.45 V, vmid - 0.1 V, vmid, vmid + 0.1 V and 1.25 V. ring_post takes the fine range, K_rel and the two vmid figures about that vmid.
