# ring: won missed the race in band 0 at 1.3 GHz

## What failed

With the ring's taps cut, band 0 runs at 1.3 GHz at tt, and `won` stayed low in the race with the reference injecting 30 ps ahead of the natural edge (scratch run b2, coarse race).

## Cause

The sampling clock `ckw`, NAND(p1, en) of 0.42 µm devices, reached only 0.64 V in band 0 before p1 fell again, so the master latch never closed on the mutex's verdict. n0 and nf also stop short of the rails there (1.44 V and 0.46 V).

## Fix

The clock NAND is 1.5 µm and its inverter 0.84/1.68 µm. `won` then follows the race in band 0 (scratch runs d1 and d3).
