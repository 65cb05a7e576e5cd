# ring: the drawn ring's band 0 is too slow for BAND at ss_cold, and its duty cycle misses there

## What failed

At ss devices, 1.71 V and -40 °C with high passives (ss_cold), band 0 of the extracted ring gives 602.8 MHz at `vmid`. BAND's count for N = 8 is then 192.9 against target32 = 256, short by 63.1 where fine_reach allows 48, so BAND raises cal_fail and no clock comes out (layout runs, run xb-band-ss_cold). The ring itself reaches 800 MHz in band 0 with `vctrl` near 1.0 V, and there the duty cycle at out is 53.46% against 53% at most (run xb-duty3-ss_cold). The sign-off corners pass both, with band 0 at 0.907 of target32 at ss_hot and the duty cycle within 47.59% to 51.48%, and the other nine crossings pass both.

## Cause

The drawn wiring puts 55 to 100 fF on the ring nodes where the schematic estimates 10 to 14 fF, so the drawn ring is 25% to 26% slower than the schematic in band 0. ss_cold is the ring's slowest crossing, with band 0 already 13% slower at `vmid` than at ss_hot on the schematic. 800 MHz then lies far up band 0's fine control, where the duty cycle has grown past its limit. The crossings had been run on the schematic ring only, the duty bench had not been run at the crossings, and the drawn ring had been judged alone at the sign-off corners and never under BAND's rule.

## Fix

The band and duty benches of signoff/ring.toml judge BAND's counts and the free-running duty cycle on the extraction, and benches/crossings/ring-crossings.toml runs them at the crossings. Both misses stand on the pending list with the crossings until band 0 of the drawn ring is fast enough at `vmid` there.
