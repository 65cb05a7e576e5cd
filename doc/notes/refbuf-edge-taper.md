# refbuf: ref edges limited by the inner stages

## What failed

The first refbuf (Schmitt stack of 1/2.5 µm at 0.3 µm length, then inverters of 0.84/2 µm and a 2/5 µm ref driver) gave ref edges of 84 ps at tt and 102 ps at ss_hot into 25 fF, against 50 ps. Widening the ref driver to 5/12 µm and then 8/20 µm, together with the stage before it, only brought ss_hot to 59 ps and then 51 ps.

## Cause

At ss_hot the Schmitt node rose in 205 ps, the shared inverter output in 119 ps and the node before the driver in 100 ps (10 to 90%). The driver's output edge follows its input edge, so a larger driver mostly loaded the stage before it.

## Fix

The chain now steps up by 2 to 2.5 a stage from a wider Schmitt stack (3 µm NMOS, 13 µm PMOS): shared inverter 3.5/8.5 µm, ref stages 6/15 and 12/30 µm, refck stages 2/5 and 4/10 µm. The ref edges are at most 44 ps at every corner with either input edge rate, and the supply power is 0.1 mW at tt.
