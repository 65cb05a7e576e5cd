# pd: reference acting on the tail of n0

## What was seen

With both branches live in the reference replica, the first skew sweep at tt (code 7, 17 units on the reference bank) moved the net pump pulse by 24 ps while the half-supply fall of the replica output (`n0r`) moved by less than 0.1 ps. The reference edge came through the refg copy after `n0r` had already crossed half supply, and it only pulled the rest of the falling edge down faster.

## Cause

The first inverter after `n0r` (the n1 copy, `rn`) still switches while `n0r` falls from half supply to ground, so a steeper tail moves its output edge, and the buffers after it, by up to about 20 ps before the half-supply point of `n0r` moves at all. The ring stage after n0 in the mux sees the same tail. The half-supply advance of n0 therefore understates the shift that the ring carries on, and a balance set at 5 ps of half-supply advance would sit at about 25 ps of shift at the next stage.

## What was done

The advance is taken at the n1 copy, against its edge with the reference held low. The net pulse then follows that advance with a gain of about 1.04 from 2 ps upwards, and only its first 1 to 2 ps are soft. The fixed bank was cut from 17 to 11 units (the code-7 copy and 3 more), which puts the balance at 5.7 ps of advance at code 7 at tt, where the half-supply advance of `n0r` is still zero. pd_gain prints both.
