# layout: abutted guard rings break the contact rules

## What failed

With the pfets of a pair placed so that their guard rings overlapped, DRC reported mcon.2 (mcon spacing 0.19 µm) on the shared ring. Placed 0.8 µm apart instead, the pair's nwells were closer than 1.27 µm (nwell.2a). An nwell drawn in the parent over the gap then failed nwell.4, since the taps were in the subcells.

## Cause

Each PCell puts its own row of contacts on its ring, and two rows on one ring fall off the 0.19 µm pitch. The nwell bridge in the parent did not see the subcells' taps.

## Fix

The devices of a pair stay 0.8 µm apart, and once they are flattened into the stage an nwell rectangle in the same cell bridges their wells. In the ring, stage 2's vdd rail sits on stage 1's rail (they touch at y = 16.8 µm, so the tap vias of the two stages cannot overlap) and one nwell strip joins the wells of both stages along it.
