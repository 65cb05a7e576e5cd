# ring: inj cleared too slowly after sel fell

## What failed

The first capture flip-flop took 280 ps at tt to drop `inj` after `sel` fell. `sel` closes when n1 rises, a sixth of the period before fb falls (208 ps at 800 MHz), so `inj` would still have held n0 low when fb fell, and n0 would have risen late.

## Cause

While `ref` is high the slave is open, so the clear ran through the master NAND's 0.84 µm pfet, the slave transmission gate and the output inverter, all sized for the rising edge.

## Fix

A 2 µm pfet on the slave node `s`, gated by `sel`, pulls `s` high as soon as `sel` falls, and the NAND pfet on `sel` is 3 µm. The slave gate and the output inverter are larger too (2/2 and 3/6 µm). The clear now takes 109 ps and the clock-to-Q 141 ps at tt.
