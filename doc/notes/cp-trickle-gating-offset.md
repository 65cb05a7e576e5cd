# cp: gating the switch drivers moved the both-window offset

## What failed

To hold the big switches idle while `trickle` is high, the first inverter of each driver line was first replaced by two inverters and a NAND with `trickle_b`, and then by a NAND of `up` (or `dn`) and `trickle_b` at the port, with series nfets of W 1 and 4. The trickle windows came right, but cp_window with a time step of at most 5 ps at tt gave `offset_g11_ps` 9.3 and 8.1 ps against -0.7 ps before, and `offset_g31_ps` 4.9 and 4.3 ps against 0.5 ps.

## Cause

Both versions changed the edge that starts the window at `u1` and `d1`, the first through two more stages and the second through a weaker pull-down. The up and down lines are the same circuit, but the up side drives pfet switches through one more inverter, so a change of the first edge does not shift the two windows alike. The one-sided windows showed it: the down window at code 11 lost 1.6% and the up window 0.8%.

## Fix

The first inverter is kept. Its input nfet is W 1.25 in series with a W 5 nfet on `trickle_b`, which pulls down like the former W 1, and a W 0.42 pfet on `trickle_b` holds `u1` and `d1` high while `trickle` is high. The trickle lines take `up` and `dn` through a NAND of minimum size, and the gate loads on `upb` and `dnb` grew by the same amount. The fine-step deck on the final schematic then gave -0.7, 0.8 and 0.9 ps for the three offsets at tt, against -0.7, 0.5 and 0.4 ps before.
