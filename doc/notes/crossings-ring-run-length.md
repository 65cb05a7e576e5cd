# crossings: the ring bench's runs are too short at ss_cold

## What failed

The ring bench at the ss_cold crossing (run ny-x-ring-ss_cold) stopped in ring_post, which found 12 rising edges of fb in band 14 at `vmid` where it needs 13.

## Cause

The bench sizes each run so that every band holds at least 14 periods at ss_hot, taken as the slowest corner. At ss_cold the thresholds are higher and the stages starve harder at `vmid` (0.803 V), so bands 13 to 15 run slower than at ss_hot (band 14 at 199 MHz at `vmid`). The ring itself oscillates rail to rail in every band.

## Fix

The crossing was run again on a copy of the deck, outside the project, with every run a third longer (`tbase` 26 ns), which gave all the figures (run ny-x-ringlong-ss_cold). The bench in the project keeps its run lengths, which serve the sign-off corners, and the short runs at ss_cold stand on the pending list with the crossings.
