# selcnt: the en flop's output dipped at every ck rise

## What failed

In the first cut of the en flop, with 4 um nMOS in the output stack and 2 um in the y stage, en_b dipped from 1.71 V to 0.98 V at every `ck` rise at ss_hot in the periods where `en` stays low, and `en` rose by 33 mV (scratch window run sc-mv2-ss).

## Cause

This is the usual race of a TSPC output stage. When the flop holds a 0, y is still precharged high as `ck` rises, so the output stack conducts until the y stage discharges y. A strong output stack against a weak y stage gives a deep dip.

## Fix

The y stage is 4/4 um and the output stack 3/3 um. The dip is 0.49 to 0.51 V and the bump on `en` 10 to 11 mV at tt and ss_hot (figures enb_dip_mv and en_bump_mv, which the testbench now prints), and `en` still follows `ck` by 73 to 92 ps.
