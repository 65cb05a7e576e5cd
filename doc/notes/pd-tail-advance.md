# pd: reference acting on the tail of n0

## What was seen

With both branches live in the reference replica, the first skew sweep at tt (code 7, 17 units on the reference bank) moved the net pump pulse by 24 ps while the half-supply fall of the replica output (`n0r`) moved by less than 0.1 ps. The reference edge came through the refg copy after `n0r` had already crossed half supply, and it only pulled the rest of the falling edge down faster.

## Cause

The stage after n0 still switches while n0 falls from half supply to ground, so a steeper tail moves its output edge before the half-supply point of n0 moves at all. The half-supply advance of n0 therefore understates the shift that the ring carries on. In the lag bench, at a balance where the replica's n0 had not moved, the mux's n0 had moved by 4.4 ps at half supply and its n1 by 26 ps.

## What was done

The advance is taken at n1, the output of the stage after n0, against its edge with the reference held low, and pd_gain and the lag bench print the half-supply advance of n0 beside it. The detector's own first stage became a copy of that ring stage (see the note on the n1 copy).
