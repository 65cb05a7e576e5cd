# layout: gate contact pads under the metal1 minimum area

## What failed

Magic's DRC of `ring_stage` reported met1.6 (minimum area 0.083 µm²) on the gate contact pads of every device of 0.3 µm length or less, although the script covers each pad with a metal1 bar.

## Cause

A PCell placed as a subcell keeps its 0.29 x 0.23 µm pads in its own cell, where Magic checks them alone. The bar in the parent does not count for the subcell's check.

## Fix

The script flattens each PCell into its cell after placing it (`flatten -doinplace`), so the pads and bars are one shape. LVS and extraction read the devices from the layers, as before.
