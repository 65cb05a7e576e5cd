# ring: the window opened after the natural edge on the faster ring

## What failed

On the ring rebuilt for speed, W was -13.0% to -1.4% of T at tt (window run tb-w1), so no reference edge could advance n0 and no race, share or loop figure could be measured.

## Cause

Two fixed delays stood between n1's fall and the reference branch. The p1s buffer added 130 ps (band 0) to 200 ps (band 15) behind the p1 replica, and `refg` waited for `ce`, an inverter of n1 driving 12 µm of gates, and then a NAND3 and an inverter, so `refg` rose 157 ps after n1 fell in band 0 (scratch probes a1 and a4). The natural edge comes about two stage delays after n1 falls, which is 190 ps in band 0 at tt, so the fixed delays used up the lead.

## Fix

The window devices take p1 straight from the replica, whose own bank makes its delay follow the band, and a 1.7 µm MIM on p1 sets W to 3.3% to 3.9% of T at tt and 3.5% to 3.9% at ss_hot (scratch probe d5). `refg` is NOR(NAND(ref, en), n1), one gate after n1 (see the note on the reference kick).
