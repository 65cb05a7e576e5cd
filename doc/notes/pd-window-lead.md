# pd: reference edge ahead of the window

## What failed

With the window opening 300 ps after the fb fall before the raced edge (ck plus the counter's 223 to 283 ps from ck to `win`), the detector found no balance at ss_hot for any trim code, nor at tt for code 15. The balanced reference edge leads the raced fb edge by the capture flop's clock-to-Q plus the difference of the two mux inputs, 250 to 340 ps at ss_hot, while `win` opens only about 325 ps ahead at 800 MHz. The flop copy needs its data about 80 to 110 ps before its clock, so it missed the reference edge, UP never fired and the net pulse read as a late reference.

## Fix

The flop copy is clocked through a delay line of six inverters at 0.15 µm length (3/3, three of 0.42/0.84, 1.5/3 and 4/8 µm), and an identical line follows the fb copy, so the balance point does not move. The reference line delays the edge by about 0.2 ns at tt. What the two lines do not cancel is part of the replica offset that the lag bench measures.

## First line tried

Four inverters of 0.42/0.84 µm at 0.3 µm length gave 267 ps at tt and 348 ps at ss_hot. The raced edge then reached the flops about 770 ps after fb at ss_hot, so the window closed (925 ps after the raced edge) before the reset could end the pulses, and at the late side both pulses were lost, which is a dead zone.

## What the other blocks must know

The same constraint applies to the capture flop in `ring_mux`, whose data is `sel`. With `sel` opening 2% to 5% of T before the natural edge, a reference edge that leads the natural edge by more than that lead minus the flop's setup is not captured, and an injected edge can only arrive a clock-to-Q after the reference edge.

## Later

The revised detector has no flop copy and no delay lines. Its reference replica is armed by a latch that `ref` sets while low and a pulse after the window clears, so a reference edge that comes before `win` opens fires the replica as soon as its window devices turn on, and the ring late by more than the lead of `win` gets UP.
