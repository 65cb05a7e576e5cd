# selcnt: no model for pfet_01v8_lvt at 0.15 µm

## What failed

With the select gate's pMOS drawn as pfet_01v8_lvt at L = 0.15 µm, ngspice stopped with `could not find a valid modelname` on the first of them.

## Cause

The kit bins pfet_01v8_lvt from L = 0.35 µm. At that length its drive per width is slightly below that of pfet_01v8 at 0.15 µm (132 against 143 µA/µm at |Vgs| = 1.8 V, |Vds| = 0.9 V, tt) with about twice the gate capacitance.

## Fix

Every pMOS is pfet_01v8 at 0.15 µm, and only the nMOS of timed gates are nfet_01v8_lvt.
