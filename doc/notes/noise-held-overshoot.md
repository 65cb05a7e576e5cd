# noise: held levels beyond a rail slow the operating points

## What failed

The noise analyses of the clock path took about 5 s a bias point, against 0.3 s for the ring nodes alone, and ngspice reported dynamic gmin stepping at most of them (scratch replay of run nz-noise-dev1).

## Cause

The bias points hold every node at its level in the unkicked transient. The output buffer's nodes overshoot the rails by up to 80 mV in that transient (b1 at 1.877 V at tt), and a held node beyond a rail forward-biases the junctions on it, which the operating point only finds by gmin stepping.

## Fix

Held levels are clipped to the rails. The twelve test points then took 3.5 s together.
