# ring: fb duty fell in the slow bands

## What failed

With the mux stage's header at 16 µm and its vpc starving device as wide as in ring_stage, fb was high for only 45.8% of the period in band 15 at tt (48.3% in band 0), and ck, its inverse, for 52% to 54.5% over the corners.

## Cause

With both ring stages alike, fb's duty is set by the mux alone: fb stays high for the mux's fall plus a stage's rise and fall, and low for the mux's rise plus the same. The mux pulls n0 up through two stacked pfets at the stage's width, about half a stage's strength, and in the slow bands the bank makes n0's load large enough that the weak rise dominates.

## Fix

The header is 28 µm and the mux's vpc starving device 1.75 times the stage's, which brings fb to 49.3% to 51.2% at tt; the ck buffer's pfet went from 4 to 6 µm to set its threshold. ck's duty still spans about 49% to 54% over the corners, bands and vctrl (see the sweeps of the ring), more than the ring's share of the duty budget.
