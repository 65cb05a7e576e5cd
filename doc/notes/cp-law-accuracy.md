# cp: upper gain segments fell 3% short of the law

## What failed

With the copies of `ibias` at L 1, codes 24 to 31 carried 2.9% less than I_unit 95/29 (17 + `cp_gain[2:0]`) at tt. P units of W 2 L 2 instead of W 1 L 1 only brought this to 2.6%.

## Cause

The switched copies sat at a lower drain voltage than the copy that is always on, which fed the `vbp` diode directly, so channel-length modulation gave them less current. The more copies a code switches on, the larger the error.

## Fix

The copies and the `ibias` diode are L 4, and the copy that is always on passes two switches that are always on, so every copy sees the same drain level. The largest error against the law is now 0.9% to 1.1% at the three corners, most of it the trickle unit (the reference of the law) running 0.3% below the units of the arrays.
