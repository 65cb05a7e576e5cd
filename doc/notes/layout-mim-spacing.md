# layout: MIM units too close to other bits' bottom plates

## What failed

The first `band_bank` put its columns 5.6 µm apart and the top plate bar 0.6 µm above the last row. DRC reported capm.11 (a MIM at least 1.34 µm from metal3 of another net) between the columns of different bits, between bits 1 and 0 in the last column, and between the top row and the metal3 pad of the via3 where a ring node lands on the bar. Two banks abutted back to back also put their bit 3 plates 0.1 µm apart.

## Cause

A MIM unit's bottom plate reaches only 0.14 µm past its capm, so two bits' units need 1.2 µm more than the metal3 spacing between their plates.

## Fix

Columns of different bits are 6.4 µm apart, bit 0 sits one row clear of bit 1, the cell keeps 1.4 µm free on each side, and the bar lies 3.15 µm above the last row's centre. The bank grew from 23.0 to 26.7 µm in width.
