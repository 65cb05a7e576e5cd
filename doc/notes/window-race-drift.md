# window: each win moved the ring under the next race pulse

## What failed

The race runs first placed one reference pulse in each window of a single run, at skews stepped from late to early. The measured skews crept from +29 ps to +308 ps across twelve windows, so `won` never changed and the flip could not be found.

## Cause

The ring runs free. Whenever the reference helps pull n0 down, which it does well after the tie too, the ring's later edges move earlier by that much, and the next pulse, placed against the undisturbed ring, arrives later against the ring than planned.

## Fix

Each skew is a fresh start of the ring with a single reference edge at the first window, so the ring under every pulse is the same as in the run with the reference low.
