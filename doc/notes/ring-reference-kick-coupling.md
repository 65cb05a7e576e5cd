# ring: a reference edge after the window moved the ring by 3 to 43 ps

## What failed

With `refg` taken as ref AND en alone, a reference rising 0.45 T after the window's fb edge moved the following fb edges by 42.9 ps at tt (scratch run b2), and by 2.9 ps once the sampler clock was widened (run d1). Gated by `cut` in a NAND3 it gave 9.6 ps (run c1), and NOR(NAND(ref, en), n1) with n1's pfet next to `refg` gave 7.9 ps (run d3).

## Cause

The kick run's reference arrives while n1 rises and p1 is falling. An ungated `refg` rose with the window device still on and coupled into n0, which sits weakly driven near 0.2 V at that point, so n0 rose 2 ps early. Gating by `cut` raced the reference against `cut`'s slow fall. In the first NOR the node between the two pfets swung with every `erb` edge while n1 was high and coupled into n1 through the n1 pfet's overlap, shifting the ring's phase and, through the bias nodes, its frequency.

## Fix

`refg` is NOR(erb, n1) with n1's pfet at the rail and a 1 µm nfet on n1 that holds the node between the pfets low while n1 is high, so `erb` edges move no node next to n1's gates. The kick is 0.47 ps at tt (scratch run d4).
