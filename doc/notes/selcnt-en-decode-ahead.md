# selcnt: en settled after n1 fell at 1 GHz

## What failed

On the faster ring the window bench gave W with acq of 1.8% to 3.0% of T in band 0 (window runs rs-c6-win-*). In band 0 at ss_hot, `en` crossed half supply 327 ps after `ck` rose and 542 ps after n1 rose, while n1 fell 470 ps after its rise, so the acq NOR could only open once enab fell, 170 ps after n1 (scratch window run sc-p0-ss).

## Cause

`en` was decoded from the counter's state: the clock buffer inside the block (about 86 ps at ss_hot), the flop to f2qb, a NAND3 with inj_en and q3w, and an inverter into the ring's load. The ring's `ck` itself follows n1 by about 215 ps at ss_hot in band 0, which leaves the counter less than 260 ps before n1 falls.

## Fix

`en` comes from a fifth TSPC flop clocked by `ck` itself rather than by the block's buffered clock. It samples q2 and not q1 and inj_en, which is true exactly in the state before the last (the next state of flop 3 and flop 2 gives win = S2 and not S1 in every mode, the unused states included), so its output is win and inj_en one `ck` edge later. The opening edge is one nMOS stack from the `ck` edge and an inverter: `en` now follows `ck` by 73 ps at tt and 92 ps at ss_hot (selcnt runs sc-c2-selcnt-*), and settles about 100 ps before n1 falls in band 0 at every corner. inj_en is now sampled at a `ck` edge, so a change of inj_en can only reach `en` while n1 is high. The flop adds about 13 fF to the `ck` pin (22 fF in all).
