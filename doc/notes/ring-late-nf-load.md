# ring: the high nf sense moved the won tie and held late high

## What failed

The first try of the late mutex put the high-threshold sense (lvt pfet 1.5/0.35 µm, nfet 0.42/0.15 µm) on nf beside the 4 fF trim, and gave nfh a dummy gate as large as the second load on `n0s`. In the race at tt (800 MHz band, scratch run `l1`), `won` stayed high at every skew up to 20 ps after the natural n0 edge, and `late` stayed high at every skew, including those where the reference no longer moved n0. With a 2 µm pfet (`m4`) `late` fell only where the advance reached zero.

## Cause

The sense's gates add about 3 fF to nf, so nf fell 5 ps later than before (4.7 ps ahead of n0 at half supply against 9.8 ps). n0 then won the `won` mutex even with no reference, since `won` ties where nf's lead makes up for the faster n0 sense. The lvt pfet, at 0.35 µm, drove the mutex input and its dummy too slowly to turn its earlier switching point into an earlier edge.

## Fix

Cw16 is cut from 4 fF to 0.8 fF, which puts nf back at 10.4 ps ahead of n0 at tt, and nfh carries only the mutex input and 0.5 fF of wire. The dummy went to nfb instead, as a NAND held in the state that the late mutex's `n0s` input sees while nf leads, so `n0s` and nfb keep equal loads.
