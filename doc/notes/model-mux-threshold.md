# model: mux stage answered its two inputs at different times

## What failed

With a 50 mV input width (`vw`) in every ring stage, the loop at N = 8 balanced with the ring early and rang by ±5 ps about a static error near zero, and `won` was high in only 10 of the last 16 windows. The first cycles decayed towards about -20 ps, although trim code 8 asks for a lag of +8 ps.

## Cause

A stage's target follows a tanh of its input. The ring's own `fb` edge is slow (about 4 V/ns), so the target of the mux stage starts to move about 20 ps before `fb` crosses half supply. The injected edge is fast, so the target moves only at its crossing. An `inj` edge that beat `fb` by 31 ps at half supply therefore advanced `n0` by 7 ps only, and the loop, which balances the crossings at the detector, settled far to the early side.

## Fix

`vw` is 5 mV in the ring and in the detector's replica of the capture stage. The mux then answers both inputs at their half-supply crossings to within about 3 ps. The smaller width lowered the ring's frequency by 10%, so `kshape` and `plead` were fitted again (800.0 MHz and a 3.5% lead). The remaining 3 ps is why the static error settles near 5 ps with trim code 8.
