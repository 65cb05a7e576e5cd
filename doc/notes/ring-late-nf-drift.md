# ring: nf drifts against n0 with the band

## What failed

The late mutex measures n0's advance against nf, so its threshold is a share of T only while nf keeps its place against n0. In scratch races at tt, nf falls about 10 ps ahead of n0 in band 0 (800 MHz), 1.6 ps after it in band 5 (600 MHz) and 29.5 ps after it in band 15 (389 MHz). At ff_cold nf falls 2.9 ps ahead in band 4 (800 MHz) and 10.6 ps after in band 12 (600 MHz). `late` therefore falls at 1.8% of T at 800 MHz but 1.4% at 600 MHz at tt, and at about 17 ps (0.66% of T) in band 15. `won`, which races the same nf, stays high at every skew at 600 MHz at ff_cold and in band 15 at tt.

## Cause

The nf trim is a fixed capacitor set for the 800 MHz band, and nf's loads differ from n0's in ways whose delay grows with the slower band. The races with the old cells give the same drift (within 0.2 ps), so it does not come from the late mutex. Which of nf's loads differs most from n0's was not isolated.

## Fix

Not fixed. Over 600 to 800 MHz the `late` threshold still lies between 22 and 31 ps and inside W at every corner. A trim of nf that follows the band is needed for `won` at 600 MHz at ff_cold, and would let `late` follow T across the bands as well.
