# ring: won and the detector read a steep reference edge tens of ps late

## What failed

With the reference branch strong enough for W and alpha, `won` and the detector's balance sat where n0's half-supply point was 35 to 60 ps after nf's in the race at tt (probe m9b), while nf itself fell within 8 ps of the natural edge.

## Cause

The sense inverters on n0 and nf switch later on a slow edge than on a steep one, by about 100 ps on nf's fall and 30 ps on the reference's n0. The ring's first stage answers a steep n0 early in the same way, so the edge after a window tied at n0's half-supply point came 30 to 45 ps early.

## Fix

Not fixed in the circuit. The window bench takes the tie where it matters to the ring, at the next fb edge after the window, and reads every flip and the detector's balance on the reference's timing. The senses and the first stage both answer the steep edge early, so at the won flip the next fb edge lies within a few ps of its natural place. A reference branch whose n0 edge has the natural edge's shape would remove the difference.
