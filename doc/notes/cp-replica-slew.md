# cp: slow replica loop after large steps of vctrl

## What failed

With the replica following `trickle`, the matching loop had to stay stable with one unit in the replica, which allowed only a 0.25 µA tail with 1 pF of Miller cap. `vrep` then moved at under 0.5 mV/ns and was still about 40 mV from `vctrl` 1 µs after a preset from 0.45 V at ss_hot. A window with both `up` and `dn` open read anywhere from -0.66 to +1.05 mV, depending on the corner, the speed of the loop and how soon after the preset it came.

## Cause

Moving `vrep` means charging the Miller cap, and that charge comes from a mismatch between the replica's up and down currents, which the main branch shares. The slew rate is the tail current over the Miller cap, and the tail was bound by the gm of a single unit at trickle.

## Fix

The replica ignores `trickle` and has no trickle legs, so it carries at least 16 units. The tail is 0.5 µA and the Miller cap 0.5 pF, and `vrep` slews at about 1 mV/ns and follows a 0.4 V preset in about 500 ns. The both window then reads -0.33 to -0.48 mV at every corner once the replica has settled.

The cost is the match at trickle. The main branch then runs one unit while the replica runs 16 + `cp_gain`, so the steering switches drop less in the main branch, and up and down differ by up to 1.8% at 1.05 to 1.25 V. nfet units of L 1 only brought this to 1.5%, and wider steering nfets to 1.2% at the price of twice the both-window error, so neither was kept. With `trickle` the windows are one-sided, and the mismatch only scales the forced steps.
