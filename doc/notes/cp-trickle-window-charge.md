# cp: trickle down window moved too much charge

## What failed

A 1.25 ns `trickle` window had to move the ring frequency by 0.2% at most. cp_window gave `trickle_df_pct` 0.221 at ff_cold, with the down window moving `vctrl` by 1.162 mV against 0.791 mV for the up window, and the 0.625 ns down window almost twice the up window at every corner.

## Cause

With `trickle` high the unit was steered by the big switches, MSU and MSUI (pfet W 4) and MSD and MSDI (nfet W 2). A copy of the pump netlist with the trickle current cut on both sides showed that the down switches alone took 0.31 fC from `vctrl` in every down window, whatever its width, against 0.61 fC for the unit in a 1.25 ns window at ff_cold. The nfet switches are fully on, so their channels hold well over 1 fC, and the turn-on and turn-off edges do not return the same share of it to `vctrl`. The pfet switches moved only 0.016 fC, because `pm` settles near their threshold at one unit and their channels hold little charge.

## Fix

The trickle unit has its own source nodes (`pmt`, `nmt`) and its own switches of minimum size, MSUT, MSUTI, MSDT and MSDTI, with their own driver lines, and the big lines rest while `trickle` is high. With all four small switches at W 0.42 the cut-current copy still showed 0.074 fC on the down side. A wider idle switch raised it and a wider output switch lowered it, so the two edges move charge of opposite sign, and MSDT at W 0.55 against 0.42 for MSDTI cancels them. `trickle_df_pct` is now 0.119, 0.093 and 0.153 at tt, ss_hot and ff_cold, and up and down windows agree within 5%.
