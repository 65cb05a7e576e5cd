# flow: the gain search's second multiply fails at random placements

## What failed

Flow run rt-C (commit 3871df5) missed setup at the slow corner by 0.006 ns. The failing endpoint was bit 23 of `gain_product`, the product of the scaled span (19 bits) and the code's factor 17 + code[2:0] (5 bits), and four more of its bits lay within 0.5 ns. The same logic met in run rt-B (commit e7d84df), where none of its bits were among the ten worst refck endpoints, and the worst was 0.233 ns in the learned step's divider.

## Cause

The multiply maps into a chain of about 16 gates, many of them wide (xnor3, or4, a311o, o2111ai), and takes 9.6 ns from the clock pin at ss, 1.60 V and 100 °C. Each factor bit fans out to every partial product. Upsizing shortens such a path very little, so the repair after global routing leaves it close to where placement put it, and that moves by several tenths of a ns between runs. The other refck paths of rt-C ended at 0.48 ns or more, close to the repair margin of 0.5 ns, and so did most div paths.

Because ABC maps every cone for the delay of the longest one and then recovers area, every refck path of the controller lies close to the longest after synthesis, 0.53 to 0.56 ns after floorplan in run rt-synG, on a working state of rt-C's RTL. A margin therefore needs every long cone shortened, not only the one that failed.

## Fix

The multiplies of the gain search and of FREQ are now spread over several cycles, and the other long cones are shortened:

- The gain search multiplies the span by the code's pump current, a 12-bit constant of the code that takes a register of its own. Its twelve partial products are reduced by carry-save adders to four rows in one cycle and to two in the next, and the two rows are added in 12-bit halves over two more cycles. The search pipeline grows from 7 to 9 stages, so the search takes two cycles more.
- The compares of a code's miss with the last one and with goal / 16 are made in 6-bit chunks and joined in the next cycle.
- The trickle count and the learned step's dividend are each kept as two carry-save rows for a cycle before they are added, and the 6-bit error of the trickle count takes its own register. FREQ still reads both at the same cycle.
- The short-span test of GAIN reads the registered span and its borrow.
- `ledam_count` joins the state and the div count as count x N + position, with the count taken one lower for a state past the chosen edge. The ratio's shifts replace a general multiply, and the 8-bit wrap of the lowered count replaces a subtraction and a wrap by 256 N.
- The count since the mark forms its high nibble for both borrows of the low byte, already wrapped by N, so that the borrow only selects.
- In the div domain `ledam_pumper` registers whether a request asks for no window, and counts the windows in a 5-bit LFSR, since run ru-A left its binary count's decrement with 0.289 ns.

Run ru-A, with all but the LFSR, met setup with 0.289 ns at the slow corner, and the worst refck path had 0.87 ns. Run ru-B, with all of them, met it with 0.373 ns, the least in the div domain's falling-edge Gray count, and 0.68 ns on the worst refck path. A setup margin of 0.8 ns in place of 0.5 ns gave 0.200 ns in the same counter (run ru-C) and was dropped.
