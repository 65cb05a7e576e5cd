# model: an early start was captured after one swing

## What failed

The case started 3% of T early at N = 8, with `acq` high for the first 15 cycles as in the late starts, was expected to ring without settling. It settled instead, with a lock error of 5.9 ps and `won` high in all of the last 16 windows.

## Cause

Nothing is injected while the ring is early, so the loop is a charge-pump loop with a pure capacitor. Its phase swings through zero to the late side. There the wide window of `acq` (about 12% of T at N = 8) holds the reference edge, the ring is injected from the seventh window on, and the injected loop damps as from a late start. With `acq` low the window opens only 2.8% of T ahead of the natural edge. The swing steps across it on the way to the late side, a single injection on the way back leaves a fast ring early again, and the loop rings for the whole run.

## Fix

None in the model, which behaves as its blocks are specified. The early start is run both ways: with `acq` low it rings as expected, and with `acq` high it stays in the run as a listed miss of the expectation that an early ring is never captured.
