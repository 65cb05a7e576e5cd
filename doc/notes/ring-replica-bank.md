# ring: a small window replica with a full bank lost its lead in the slow bands

## What failed

With the p1 replica cut to 0.3 of the new stage but still carrying a whole `band_bank`, the lead of p1 (at 0.6 V) over fb fell from +1.0% of T in band 0 to -4.2% in band 15 at ss_hot (scratch runs on the first cut of the faster ring). The old replica, at 0.55 of a stage half as wide, moved by 0.9% over the same bands.

## Cause

In the slow bands the bank sets both delays. fb's bank is driven by a whole stage, p1's by 0.3 of one, so p1 slowed three times as much as fb when the bank switched in.

## Fix

p1 carries its own copy of the bank in spice/ring.spice, with capacitors and switches scaled to 0.43 of the bank cell. The share was chosen from scratch runs at 0.33, 0.40 and 0.47: 0.47 held the lead within 0.1% of T over bands 0, 8 and 15 at ss_hot but let it fall by 0.7% at ff_cold, and 0.40 did the opposite. Small capacitors carry relatively more fringe, so the share sits above the replica's 0.3.
