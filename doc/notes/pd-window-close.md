# pd: the pulses outlasted the window

## What failed

With the replicas removed, the detector's flops took the ring's n0 and nf edges 250 to 300 ps after n0 fell, and its pulses ended 400 to 550 ps after `win` fell, which clears the flops (pd_gain, runs g1 and g2).

## Cause

The edges pass the mux's senses and drivers, the edge-select gates, the trim buffers and the flops before the output gates, about 500 ps in all, and `win` closes about 460 ps after n0 falls.

## Fix

The flops and the arming latch take winx, `win` held high by six 0.5 um inverters (about 650 ps at tt), so the pulses end by the detector's own reset. The forced pulses keep `win`, so GAIN pumps exactly one window.
