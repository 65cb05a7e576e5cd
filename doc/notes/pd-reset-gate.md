# pd: reset held by a slow enable gate

## What failed

In one draft the window and the two force inputs were first combined in a three-input NOR of 0.3 µm devices, and its output (`armed`) went into a two-input reset NAND with the delayed AND of the flops. The NOR's three series PMOS took about 400 ps to raise `armed` after `win` rose. With the reference edge about 450 ps into the window at 800 MHz, the reset was still asserted when the replica edge reached the up flop, so UP never fired and the net pulse read as a large negative error.

## Cause

The enable path was treated as static, but `win` opens only about half a ring period before the raced edge, so the reset release is on a timing path.

## Fix

`win` goes straight into a three-input reset NAND, beside the delayed AND of the flops and the static NOR of `pump_up` and `pump_dn`. The reset now releases about 60 ps after `win` crosses half supply at tt.
