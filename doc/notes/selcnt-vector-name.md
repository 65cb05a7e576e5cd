# selcnt: control vector read as a node voltage

## What failed

The ratio 11 case of the testbench printed its figures as a second N = 8 case, and `count_n8_r11` was missing.

## Cause

The control loop kept the case's ratio bits in vectors named `ratio1` and `ratio0`. After `tran`, the current plot holds the node voltages of the same names, so the test for ratio 11 compared 1.8 V with 1 and failed.

## Fix

The vectors are `setr1` and `setr0`, and no control vector shares a name with a node of the testbench.
