# ring: refg rose after the narrow window had opened

## What failed

With `en` early enough, the narrow window in band 0 at ss_hot was still 1.6% of T, below the 2% row (window run rs-w2-ss). `rgb` fell about 80 ps after both ce and en were high, and `refg` followed 50 ps later.

## Cause

`ce` came from a 2/0.35 um lvt pfet on n1's slow fall, and rgb was pulled down through three stacked 3 um nfets into a 3/6 um refg inverter. The gate was sized for a ring of 630 MHz at ss_hot.

## Fix

In ring_mux, ce's inverter is 1/4 um at minimum length, the rgb stack is 6 um throughout, and the refg inverter is 1.5/10 um, since only refg's rise is critical. W in band 0 is now 2.4% at ss_hot and 2.5% at tt (window runs rs-c3-win-ss_hot and rs-c3-win-tt).
