# selcnt: counter judged failing from 1.2 GHz

## What failed

The first schematic counted correctly at 800 and 1000 MHz at tt, but the testbench reported state errors from 1200 MHz.

## Cause

The flops counted correctly, but the state was sampled half a period after the ck rise, and ck to `state` took about 350 ps. The clock buffer (0.6/1.2 µm and 2/4 µm), the 0.6 µm y precharge and the 0.42 µm stage-3 nMOS were slow, and each state output drove 22 fF from a 0.6/1.2 µm inverter.

## Fix

The clock buffer is 2/4 and 4/8 µm, the flop devices are larger (precharge 1 µm, y pull-down 1.5 µm, qb pull-up 2 µm, stage-3 nMOS 0.84 µm), and the state outputs end in 2/1 µm inverters. The state is now sampled 0.5d before the next ck rise, which is where a count must be settled, and win, which must be valid within the period, is still sampled at the fb rise.
