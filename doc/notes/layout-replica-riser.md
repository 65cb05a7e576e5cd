# layout: replica bank unit over the p1 riser

## What failed

In the first whole ring, a unit of the replica bank's bit 3 lay over the `p1` riser, which rises past the bank to the top-plate bar. DRC reported capm.11 (a MIM within 1.34 µm of metal3 of another net), and the bit's merged bottom plate shorted `p1` to `pb3`.

## Cause

The placement moved a bit's units clear of the `p1` riser and then of the `vss` riser, but did not check `p1` again after the second move.

## Fix

The placement repeats both checks until neither moves the bit, so every unit keeps 1.9 µm from both risers.
