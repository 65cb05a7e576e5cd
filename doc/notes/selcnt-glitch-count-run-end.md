# selcnt: glitch count assumed that the run ends before en falls

## What failed

With `en` from its own flop, every case reported glitch_errors of 2 at tt although `en` and `sel` switched once each way in each window (run sc-s1-tt).

## Cause

Each case ran exactly 3N periods, and the testbench expected only two falls of `en`, because the third fall used to come after the end of the run. The new `en` falls about 110 ps after the `ck` edge that ends the third window, which now lies inside the run at 800 MHz.

## Fix

Each case runs half a period past its last count, which holds the third fall of `en` but no further `ck` edge, and the testbench expects three falls of both `en` and `sel` (run sc-s2-tt: glitch_errors 0).
