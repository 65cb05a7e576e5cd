# pd: gain below 1 at ss_hot from a slow replica enable

## What failed

At ss_hot the gain fell from 0.95 at code 0 to 0.82 at code 12, and the balance moved by up to 3.3 ps a code, past the 3 ps step.

## Cause

The reference replica's window devices took `en_r` about 150 ps after `win` at ss_hot. At the balance of the high codes the reference edge came only about 50 ps later, while the window devices were still turning on. The replica then answered the reference more slowly the earlier it came (303 ps from `ref` at 309 ps after `win`, 313 ps at 199 ps and 337 ps at 149 ps), so the net pulse grew more slowly than the skew. The balance step per code is the delay step divided by the gain, which raised it to 3.3 ps.

## Fix

The `win` inverter became 4/8 µm and the `en_r` NOR has 4 µm PMOS. `en_r` now rises 88 to 123 ps after `win` over the corners, the replica delay stays within 1 ps for reference edges from 196 ps after `win` at ss_hot, and the gain at code 12 came back to 1.02.
