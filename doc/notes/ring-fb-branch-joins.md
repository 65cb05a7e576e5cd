# ring: the fb branch joining a reference edge moved the next edges by 15 ps

## What failed

With the hold-off ended by nf's fall alone, a reference tied with the natural edge still left the next fb edge 12 to 16 ps early (probe m4c).

## Cause

The hold-off ends about 100 ps after nf falls. By then the reference has brought n0 to half supply, and the fb branch joins it on n0's tail, which the natural edge never has.

## Fix

The hold-off gate is the inverse of en and (nf or refg): once the reference gate rises in the window cycle, the fb branch stays held off until the window cycle ends, and the reference alone completes n0's fall. Without a reference edge the hold-off still ends after nf falls.
