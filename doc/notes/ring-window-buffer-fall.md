# ring: a skewed p1 buffer slowed the ring

## What failed

A p1 buffer whose first inverter had a strong nfet and a 0.42 um pfet, to open the window earlier, slowed the ring from 1296 ps to 1421 ps at band 0 and moved the edges after a window by 55 to 160 ps (probes m6a, m7a and m7b).

## Cause

The weak pfet raised p1b slowly, so p1s fell 150 to 200 ps after p1, while the first stage had already risen and n0 was rising. The window devices then held n0 to the reference branch's inner nodes, which the resets on n1 pulled to ground, through n0's rise.

## Fix

The buffer's inverters are balanced (1/1 um, then 3/8 um), so p1s falls within about 50 ps of p1.
