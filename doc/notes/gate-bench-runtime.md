# gate: pulse walk took longer than the simulation

## What failed

The first gate testbench ran for 8.7 minutes at tt. The transient took 4.7 minutes and the loop in the `.control` block that walks every sample for crossings took the other 4.

## Cause

ngspice saved every node of four outgate copies, several hundred vectors, and each `let` inside the loop looks its vectors up among all of them. A loop of 42,000 samples then costs about 1 ms a sample. The 2 GHz cold start also ran for the whole transient and held the time step small.

## Fix

The deck saves only the 18 vectors it reads (`.save`), the 2 GHz clock stops after 100 periods (PULSE with a count), the windows are 4 periods long instead of 8, and the 800 MHz cold start runs on the same clock phase as the 800 MHz sweep. The deck now takes 65 to 76 s a corner.
