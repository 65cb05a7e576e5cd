# selcnt: en fell just before p2 at ss_hot

## What failed

At ss_hot and 800 MHz, en fell at the end of a window only 9.8 ps before p2 fell again. Any later and sel would have opened a second time in the period after the window.

## Cause

en came from the inverter outputs through a NAND3 and an inverter. The end of the window ran from f3qb through the heavily loaded q3 inverter (81 ps), the NAND3 pull-up (101 ps) and the inverter, 400 ps after ck against 2d = 417 ps.

## Fix

en = not(q2w or f3qb) with q2w = not(f2qb and inj_en), so the window ends one nMOS after f3qb rises, and the light NAND q2w starts it. The win output keeps its own decode through a light copy of q3. The margins are now 126 to 230 ps for the rise and 157 to 257 ps for the fall.
