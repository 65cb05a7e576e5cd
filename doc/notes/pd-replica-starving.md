# pd: replicas faster than the mux with their tails on the rails

## What failed

The first lag bench against the committed mux put the balance 62 to 96 ps early (fb ahead of the n0 tie) over the codes at tt. The reference replica answered `ref` in 190 ps, the mux's reference branch in 264 ps.

## Cause

The mux's tuning half is starved by `vctrl` and `vbn`, and its reference branch, driven by the sharp edge from refbuf, is limited by that tail. The replicas had their tail gates on the rails (or on `wind`), since `pd` has no bias pins, so their reference branch ran at full strength.

## Fix

`pd` makes its own `vmr`, 9/19 of `vdd` like `vmid` (0.855 V at tt), from two res_xhigh_po_0p35 resistors of 45 and 40.5 µm (about 3 µA), held by a 10 by 10 µm NMOS gate of 0.85 pF. The copies of M16, M17, M104 and M105 take `vmr`. In lock `vctrl` stays within about 0.1 V of `vmid`, so the replicas are starved about as the mux is. The fb replica's tuning tail is now switched by a second 10 µm NMOS on `wind` instead of through the starving gates.
