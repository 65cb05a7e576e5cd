# ring: stop test aborted at its last time point

## What failed

The stop and start run of the mux check (ring_en low for 5 ns, then high, 12 ns in all at a 4 ps step) stopped with "Timestep too small" at exactly the final time, trouble with node `xring.xmux.enb`, and ngspice then reported an incomplete netlist and exited with status 1. The same deck with ring_en rising at 2 ns ran clean.

## Cause

The abort came at the last point of the run, after every measure had its value. With a 2 ps or 3 ps step the same run ends cleanly with the same rest levels and start delay, so the step control at the end of the run, rather than the circuit, appears to be at fault. The free-ring run of the same check hit the same abort at ss_hot, at its last point of 40 ns with a 4 ps step.

## Fix

The stop run and the free-ring run use a 2 ps step. Altering the PWL of ring_en from the control block was dropped as well; the run has its own ring_en source.

## The window bench

The window bench hit the same abort at ss_hot with the mux's drive stacks 1.5 times as wide: one run of its windows deck stopped with "Timestep too small" at 19.787 ns, trouble with node `vpf#branch`, and the bench exited with status 1 (layout sweeps, mux drive, first run of vA-window-ss_hot). Each run of the window bench now stops on a whole number of its time steps, and the same deck then ran to its figures (second run of vA-window-ss_hot).
