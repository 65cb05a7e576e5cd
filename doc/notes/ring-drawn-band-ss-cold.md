# ring: the drawn ring's band 0 is too slow for BAND at ss_cold, and its duty cycle misses there

## What failed

At ss devices, 1.71 V and -40 °C with high passives (ss_cold), band 0 of the extracted ring gives 602.8 MHz at `vmid`. BAND's count for N = 8 is then 192.9 against target32 = 256, short by 63.1 where fine_reach allows 48, so BAND raises cal_fail and no clock comes out (layout runs, run xb-band-ss_cold). The ring itself reaches 800 MHz in band 0 with `vctrl` near 1.0 V, and there the duty cycle at out is 53.46% against 53% at most (run xb-duty3-ss_cold). The sign-off corners pass both, with band 0 at 0.907 of target32 at ss_hot and the duty cycle within 47.59% to 51.48%, and the other nine crossings pass both.

## Cause

The drawn wiring puts 55 to 100 fF on the ring nodes where the schematic estimates 10 to 14 fF, so the drawn ring is 25% to 26% slower than the schematic in band 0. ss_cold is the ring's slowest crossing, with band 0 already 13% slower at `vmid` than at ss_hot on the schematic. 800 MHz then lies far up band 0's fine control, where the duty cycle has grown past its limit. The crossings had been run on the schematic ring only, the duty bench had not been run at the crossings, and the drawn ring had been judged alone at the sign-off corners and never under BAND's rule.

## Fix

The band and duty benches of signoff/ring.toml judge BAND's counts and the free-running duty cycle on the extraction, and benches/crossings/ring-crossings.toml runs them at the crossings.

The first pull-up of the ck buffer (XMK2) became an lvt pfet of 2.2/0.35 µm in place of a standard one of 2.4/0.15 µm (now 2.0/0.35 µm, below). Its threshold on n1 lies higher in the cold than in the heat, which narrows the spread of the out duty cycle between ss_cold at 800 MHz and ss_hot at 600 MHz from 6.8 to 4.7 points on a free-ring deck, and its width centres the spread. On that draw the duty bench of the drawn ring gave 49.24% to 52.00% at ss_cold, 48.25% to 50.71% at ss_hot, 48.62% to 49.54% at tt and 49.56% to 49.64% at ff_cold (runs bk-duty3-ss_cold, bk-duty3-ss_hot, bk-duty3-tt and bk-duty3-ff_cold), and 48.58% to 51.34% at the other nine crossings (Corner crossings). On the schematic ring the duty row read 49.45%, 48.90% and 50.20% at tt, ss_hot and ff_cold (runs bk-sch-duty-tt, bk-sch-duty-ss_hot and bk-sch-duty-ff_cold), and duty_mismatch was not run again.

The first attempts (the taps and n1's route redrawn, the bank's plates and switch drains cut, the stages scaled with the bank) left band 0 at 609.9 MHz at ss_cold (band_fast_reach 0.762, run bk-band3-ss_cold), because each speeds or slows every band alike and band 15 at ff_cold bounds them all (layout sweeps, Speed of band 0 at ss_cold; Bank plates, stage scaling and the ck threshold).

The mux's drive stacks, from n0 and nf to the rails, are now 1.5 times as wide, and so are the `refg` driver and the hold-off gates but for their inputs on nf and n0. The detector's first buffer on n0s is 4% wider than its copy on nfb. The bank's MIM unit is 3.4 µm (25 fF) with switches of 0.76, 1.52, 3.04 and 6.06 µm. The stacks lift band 0 against n0's drawn load, and the larger unit keeps band 15 at ff_cold under 540 MHz. Band 0 then gives 654.7 MHz at ss_cold (band_fast_reach 0.818, run lk2-band-ss_cold), every other crossing meets both band rows, and the duty cycle lies within 47.72% to 50.88% at all ten crossings (runs wk-band-* and wk-duty-*, Corner crossings). A first draw with the stacks alone cut injection_share by more than a tenth and was not kept; the wider `refg` driver and hold-off gates keep it within a tenth, and the n0s buffer keeps detector_offset met at tt (layout sweeps, Mux drive, hold-off gate and bank unit).

The wider mux lowered the schematic ring's out duty cycle by 0.8 to 2.3 points (47.77%, 48.11% and 47.90% at tt, ss_hot and ff_cold), so duty_mismatch missed by 0.02 points in one sample of 30 at tt (46.98%, whole run co-ci-final2). The first pull-up of the ck buffer (XMK2) is now 2.0/0.35 µm: a narrower pull-up raises the out duty cycle, by 0.6 to 1.1 points on the schematic and 0.6 to 1.4 points on the drawn ring at the crossings at 2.0 µm. duty_mismatch then gives 47.76% to 50.42% over the 30 samples (run xn-duty-mc-tt), the duty row 48.58%, 49.22% and 48.51% at tt, ss_hot and ff_cold (runs xn-duty-mc-tt, xn-sduty-ss_hot, xn-sduty-ff_cold), and the drawn ring 48.59% to 52.02% at the ten crossings and 48.98% to 51.78% at the sign-off corners (runs xn-duty-*, xn-rduty-*), with band_fast_reach 0.819 at ss_cold (run xn-band-ss_cold). At 1.9 µm every row was met too, but the drawn ring reached 52.62% at ss_hot and 52.55% at ff, 1.89 V, 125 °C against 48.23% at the lowest under mismatch (runs xm-*), so 2.0 µm, with about a point of margin at each end, was kept (layout sweeps, Width of the ck buffer's first pull-up).
