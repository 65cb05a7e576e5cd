# model: two B-source traps in ngspice-45

## What failed

The first behavioural pump did not reach an operating point ("singular matrix: check node xcp.x", then gmin and source stepping failed). After that was fixed, a one-nanosecond up pulse moved `vctrl` by 1 V, which is a pump current of 504 µA where 26 µA was meant.

## Cause

The pump read its logic inputs through `.func l(x) {... v(x,vss) ...}`. ngspice does not substitute a function argument inside `v()`, so every call read a node literally named `x`, which had nothing connected to it.

The bias sense divided by a braced product, `v(ibias,vss)/{iref*rsense}`. The brace is pasted into the expression as text without parentheses, so it read `v/10u*60k` and the scale came out at 3.6e9 in place of 1.

## Fix

Each logic input of the pump has its own B-source node holding its level from 0 to 1, and a braced expression that divides is always written as `/({a*b})`. After the fix the same pulse gave 26.3 µA up and 26.1 µA down with `cp_gain` = 10.
