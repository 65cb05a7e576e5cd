# ring: the acq window swallowed an fb edge in band 15

## What failed

With `refg` no longer waiting for n1, the `acq` window in band 15 at tt pulled n0 down 200 ps after n1 fell, before fb had risen. n1 turned round before fb crossed half supply, so fb lost an edge and the window bench found no window where the counter should have opened one (scratch probe a5).

## Cause

`pa` was NOR(n1, NAND(en, acq)), a fixed delay after n1 falls. In band 0 it gave the 8% that the row asks for, but in band 15, whose stages take 400 ps, it opened the window about three quarters of a stage delay after n1 fell.

## Fix

`pa`, its window devices and nf's copies of them are removed. In the window cycle with `acq` high, NAND(en, acq) enables a third pull-up leg on the p1 replica, so p1 rises a fixed share of a stage delay earlier in every band. W with `acq` is then 9.1% to 13.7% of T at tt and 10.1% to 14.8% at ss_hot (scratch probe d5). The NOR's 16 µm pfet also left n1, which raised band 0 at vmid by about 4%.
