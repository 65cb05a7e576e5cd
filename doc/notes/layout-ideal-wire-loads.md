# layout: LVS against schematics with estimated wire loads

## What failed

Netgen reported the `ring_stage` netlists as different, with two capacitors (Cw1 and Cw2) only in the schematic and the pins shuffled to match. `signoff run signoff/ring.toml --only drc,lvs` stopped its LVS on the same kind of element: "the schematic holds ideal elements, which can't be drawn", 39 of them (run ly-p1-drc-lvs), and 49 on the takeover mux (run ly-p2-drc-lvs).

## Cause

The schematics carry the estimated wire loads as ideal capacitors (`Cw*` in spice/ring.spice and in the `ring_mux`, `ring_stage` and `band_bank` schematics). The drawn wiring replaces them, so the layout has none.

## Fix

For the cell checks, layout/lvs_setup.tcl loads the kit's Netgen setup and ignores the schematic's ideal capacitors, and both cells match. The sign-off's LVS needs schematics without the estimates, which spice/ring.spice and the three leaf schematics must lose before the drawn ring can pass. That change is outside the layout and stays open in signoff/pending.
