# bias: single samples of the supply current misread the power

## What failed

After a change to the start-up pull-up, bench bias at ff_cold read 9.99 µA of `ibias` and 147 µW, where it had read 10.11 µA and 160 µW before. The core's node voltages had not moved.

## Cause

Trap integration rings on the current of an ideal source that drives a capacitance, here the bias supply with the MIM cap on `vbp`. The supply current zig-zagged by 5 µA from one 2 ns time step to the next, and `ibias` by a little, and a `find ... at=` sample caught one phase or the other.

## Fix

Every current and settled voltage is averaged over 100 ns with `meas tran ... avg`. The averaged figures agree with the operating points of bias_temp.
