# ring: capture flip-flop needs more than the select lead

## What failed

In the flip-flop sweep of the mux check, the capture flip-flop needs `sel` 110 to 140 ps before `ref` (10% push-out of its clock-to-Q) and then takes 113 to 174 ps from `ref` to `inj` (ff_cold to ss_hot). For `inj` to reach the mux together with fb, `ref` must arrive that clock-to-Q before fb's natural edge, and `sel` 223 ps (ff_cold), 261 ps (tt) or 314 ps (ss_hot) before it: 18% to 25% of T at 800 MHz and 13% to 19% at 600 MHz.

## Cause

The architecture opens `sel` 2% to 5% of T before the natural edge (25 to 62 ps at 800 MHz), so that an injected edge can shorten a pulse by 5% of T at most. A flip-flop with `sel` as data sees `sel` low when the reference edge that would tie with fb arrives, so it captures nothing, and the natural edge always wins. To meet the narrow window, a flip-flop would need its setup and clock-to-Q together below 25 ps at 800 MHz. With `acq` high the window opens about a sixth of the period early (208 ps at 800 MHz, 278 ps at 600 MHz), which covers the flip-flop at 600 MHz at tt and ff_cold only.

## Fix

Not fixed in this block. `p1` leads fb by 2.75% to 4.45% of T over the corners, as the timing contract asks. The injected edge can only come a clock-to-Q after `sel` plus setup, so the bound on the shortened pulse still holds if `sel` opens earlier by the flip-flop's setup plus clock-to-Q: the window would have to lead fb by that time plus 2% to 5% of T. That change belongs to the architecture, the select counter and the replica's lead, and is reported with the ring's results.
