# ring: the drawn ring's band 0 is too slow for BAND at ss_cold

## What failed

At ss devices, 1.71 V and -40 °C with high passives (ss_cold), band 0 of the extracted ring gives 602.8 MHz at `vmid`. BAND's count for N = 8 is then 192.9 against target32 = 256, short by 63.1 where fine_reach allows 48, so BAND raises cal_fail and no clock comes out (layout runs, run xb-band-ss_cold). The ring itself reaches 800 MHz in band 0 with `vctrl` near 1.0 V, above what BAND accepts. The sign-off corners pass, with band 0 at 0.907 of target32 at ss_hot.

## Cause

The drawn wiring puts 55 to 100 fF on the ring nodes where the schematic estimates 10 to 14 fF, so the drawn ring is 25% to 26% slower than the schematic in band 0. ss_cold is the ring's slowest crossing, with band 0 already 13% slower at `vmid` than at ss_hot on the schematic. The crossings had been run on the schematic ring only, and the drawn ring had been judged alone at the sign-off corners and never under BAND's rule.

## Fix

The band bench of signoff/ring.toml prints BAND's counts on the extraction, and benches/crossings/ring-crossings.toml runs it at ss_cold. The miss stands on the pending list with the crossings until band 0 of the drawn ring is fast enough at `vmid` there.
