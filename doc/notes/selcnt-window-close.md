# selcnt: en_b rose after p2 fell at ss_hot

## What failed

With en_b = not(f2qb and inj_en and q3w) built of 3 µm devices and the 1.5 µm q3w pull-down, en_b reached 90% of vdd 10 ps after p2 fell in the period after a window at ss_hot and 800 MHz. The sel pull-up would have been partly on as p2 fell, and sel would have opened a second time.

## Cause

The window ends through f3qb, q3w and the en_b pMOS. At ss_hot f3qb rose 170 ps after ck and q3w fell 40 ps later, but the 3 µm pMOS then took 216 ps to bring en_b to 90%, because en_b carries the 12 µm sel pMOS, the en inverter and its own drains, about 25 fF.

## Fix

The en_b pMOS on q3w is 8 µm, the q3w pull-down 3 µm and the NAND3 stack 5 µm. en_b now settles 95 ps before p2 falls after a window and 110 ps before it falls to open one at ss_hot. The heavier f2qb and q3w cost 9 to 17 ps of ck-to-win delay.
