# flow: a met3 short at an output pin beside the supply

## What failed

Flow run ru-D (commit 3c63244, each div counter one count ahead of its Gray output) met setup with 0.355 ns and hold with 0.103 ns, but ended with one routing violation, so route_clean was missed. The detailed router brought the violations from 2630 to 16 in five passes (15 met3 spacing errors and one short), stayed at 16 or 17 for about 18 of the passes that reported a count, and ended after 61 passes in all with the short alone. The run took 1934 s on two cores against 484 to 752 s for the runs before it.

## Cause

The short joins the output `trickle` and VDD on met3, at x = 381.9 µm and y = 146.7 to 147.0 µm. The pin placer put `trickle` on met3 at the right edge of the die (y = 147.07 to 147.37 µm), next to a supply shape on the same layer, and the router found no way out of the pin that kept clear of it. Only the placement of the pins and cells differs from run ru-B, whose RTL differs in `ledam_divcount` alone, so the short depends on where the pin happens to land.

## Fix

None was tried, because the flow runs for this work were used up. The counter change was reverted, so the tree is that of run ru-B, which routed with no violation. Keeping the pins off the supply shapes at the die edge, or placing them on met2 only, should be tried before the next change that moves the pins.
