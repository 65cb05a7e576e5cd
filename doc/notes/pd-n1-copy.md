# pd: fast first buffer blind to the tail of n0

## What failed

With a 2/4 µm inverter after each replica, the lag bench at tt put the detector's balance at code 5 where the mux's n1 was already 26 ps early (the n0 advance was 4.4 ps at half supply), while the inverter after the reference replica had moved by only 1.5 ps.

## Cause

The inverter switched about 75 ps after `n0r` crossed half supply, so a reference that pulled on the tail of n0 later than that moved the detector very little. The ring stage after n0 drives about 150 fF (the next stage, the p1 replica, the cut inverter, the acq gate, the clock buffer and the band bank) and switches about 180 ps after n0, and it keeps answering the tail for that long.

## Fix

The first stage after each replica is a copy of ring_stage, its n-side tails at `vmr` and its p-side tails at `vpr`, a copy of the ring's `vpc` mirror driven by `vmr`, and its output carries gate loads and 12 fF standing for n1's load. The 3/3 µm inverter that drives the bank follows it. The detector then sees the tail as the ring does. The first lag run with it (three fixed units) put the balance at code 5 where the mux's n1 had not moved (-1.1 ps) and at code 7 where it had moved by 1.8 ps, so the fixed bank went to five units.

The refg copy still has its ce input tied high, where the mux's refg is cut when n1 rises, so the reference replica answers a late reference more than the mux does. What remains is centred with the fixed bank and measured by the lag bench.
