# selcnt: netlisting stopped on an undriven label

## What failed

`make build/xschem/selcnt.spice` stopped with error 10, although xschem had written a netlist.

## Cause

The window decode read a net labelled `qb2`, while the flop's complement output is `f2qb`. Run with `-l LOGFILE`, xschem logs `Error: undriven node: qb2` and exits with a non-zero status.

## Fix

The label was renamed to `f2qb`. After each netlist, the drain, gate, source, bulk, model and width of every device were compared with the intended device list before any simulation.
