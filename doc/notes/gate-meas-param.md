# gate: param measures failed and power read low

## What failed

`.meas tran rise_800_ps param='rise_800*1e12'` and the other unit conversions failed at every corner with "insertnumber: fails", so the bench printed no edge times in picoseconds and no power. Once the arithmetic was moved, the first power figure read 0.55 mW where a single gate held open read 1.0 mW.

## Cause

ngspice could not write the long number that it substituted for `rise_800` back into the measure line. The power was averaged over four periods that began four periods after gate_en rose, so the gate closed during the average, because the windows are four periods long.

## Fix

All arithmetic on measured values is done with `let` in the `.control` block, and every measure there takes its times from crossings found in the same run. Power is averaged over eight periods of the cold-start case, whose window is sixteen periods long, and the deck gives that case its own supply.
