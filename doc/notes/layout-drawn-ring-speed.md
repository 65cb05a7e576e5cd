# layout: drawn ring too slow in band 0 at ss_cold

## What failed

At ss devices, 1.71 V and -40 °C with high passives (ss_cold), band 0 of the extracted ring gave 604.2 MHz at `vmid`, so BAND counted 193.3 against the 208 it needs for N = 8 and raised cal_fail. The duty cycle at 800 MHz in band 0 read 54.15% on a free-ring deck of the ring, output gate and 200 fF (layout runs, run sp-base).

## Cause

The drawn wiring loads the ring nodes far beyond the schematic's estimates, and the mux, which drives `n0`, is the slowest stage. Adding 20 fF slows band 0 by 6.3% on `n0` and by 2.9% on `n1` or `fb`. In band 0 the bank's switches are off, so the node's coupling to the bottom plates follows the node and costs almost nothing. The plates' capacitance to ground and to the band lines and the switches' drain junctions on the plates act in full. Without the plates' ground capacitance band 0 would give 659.9 MHz, and without the junctions it would run about 2% faster.

## Fix

The devices of the taps that `n1` drives sit next to an `n1` riser, which rises on metal3 between the mux and the fb bank, and the track beside each fast net's track in the mux and the taps is kept free. In the bank, bit 0 sits over its switch, which shortens the longest plate riser, and the switches of bits 2 and 1 are two fingers round one drain. That takes a bank's plates from 10.2 to 9.5 fF to ground and its plate-side drains from 2.3 to 1.8 µm² (layout runs, Bank plates, stage scaling and the ck threshold).

The band bench now reads 609.9 MHz at `vmid` at ss_cold, a count of 195.2 against 208 (band_fast_reach 0.762, run bk-band3-ss_cold). The bank change alone gave 612.2 MHz (run bk-band-ss_cold), and the lvt pull-up that the ck buffer took to fix the duty cycle costs 0.4% on `n1`. The duty bench gives 52.00% at 800 MHz there (run bk-duty3-ss_cold).

Band 0 is still short for BAND at ss_cold. Most of what remains on `n0` is inside the mux (29.1 fF) and at the stage's input (9.7 fF), and the ring's own wiring outside the mux and the bank adds 5.0 fF. Scaling the stages and the bank units together by 1.25 would give 3.2% to 5.0% more in band 0, still short of 650 MHz, and raises the duty cycle at 800 MHz by about 1 point, so it was not taken. A stronger p-side fine control (XMG2 narrowed from 0.84 to 0.6 µm) added 3% in band 0 but brings the slowest band at ff_cold on the schematic to within 1% of ring_vmid_slow, and it changes the vpc generator that sets most of the ring's flicker noise, so it was not taken either. band_fast_reach at ss_cold stays on the pending list.
