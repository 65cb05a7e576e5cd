# selcnt: en and en_b too slow with an inverter after the en NOR

## What failed

With en taken from the NOR of q2w and f3qb (4 µm pMOS) and en_b from an inverter of en, the testbench at tt gave en 90% of vdd only 67 ps before p2 fell, and en_b 75 ps before it. The en edge took 99 ps from 20% to 80%. This version was not run at ss_hot, where the path from ck to en runs about 65 ps slower than at tt in the final design, so sel would have opened on en_b instead of p2 there.

## Cause

en now drives 10 fF of enables in the ring plus the en_b inverter, about three times the load of the old select gate, through a stack of two pMOS. en_b then followed one stage later and had to drive the 12 µm pMOS of the sel gate.

## Fix

en_b is the NAND3 of f2qb, inj_en and q3w, one nMOS stack after f2qb rises, and en is an inverter of en_b. The window now opens on en_b one stage earlier than before, and en rises through a single pMOS. The end of the window gains a stage (q3w), which the note on the window close deals with.
