# noise: a kick on the ck buffer moves the ring

## What failed

The first noise run at tt (run nz-noise-dev1) stopped in the clock path's kicks. The bench took each out edge's shift against the ring's mean shift over the whole segment and refused a segment in which fb moved by more than 0.05 ps. fb moved by 0.26 ps.

## Cause

A charge kick on ckb reaches n1 through the gate-drain capacitance of the ck buffer's first inverter, so the ring keeps a small phase step after each such kick. The ring's shift over the segment is then a staircase, not a constant.

## Fix

Each out edge is now taken against the shift of the last fb edge before its kick, so the steps of the earlier kicks cancel. The step that a kick leaves in the ring is at most 0.26 ps against the 11 ps it moves out, and it is left out of the ring's own noise.
