# layout: drawn ring too slow in band 0 at ss_cold

## What failed

At ss devices, 1.71 V and -40 °C with high passives (ss_cold), band 0 of the extracted ring gave 604.2 MHz at `vmid`, so BAND counted 193.3 against the 208 it needs for N = 8 and raised cal_fail. The duty cycle at 800 MHz in band 0 read 54.15% on a free-ring deck of the ring, output gate and 200 fF (layout runs, run sp-base).

## Cause

The drawn wiring loads the ring nodes far beyond the schematic's estimates, and the mux, which drives `n0`, is the slowest stage. Adding 20 fF slows band 0 by 6.3% on `n0` and by 2.9% on `n1` or `fb`. In band 0 the bank's switches are off, so the node's coupling to the bottom plates follows the node and costs almost nothing, while the bottom plates' capacitance to ground (10.2 fF a bank) acts in full. Without the bottom plates' ground capacitance band 0 would give 659.9 MHz.

## Fix

The devices of the taps that `n1` drives sit next to an `n1` riser, which now rises on metal3 between the mux and the fb bank, and the track beside each fast net's track in the mux and the taps is kept free. `n1` fell from 99.9 to 88.1 fF and `n0` from 66.8 to 65.8 fF. Band 0 at `vmid` rose to 618.5 MHz at ss_cold and the duty cycle at 800 MHz fell to 53.68% on the same deck (run sp-l3). The band bench reads 617.2 MHz there (run sp-band-ss_cold), and the duty bench 53.001% at 800 MHz against 53.46% before (runs sp-duty-ss_cold, xb-duty3-ss_cold).

This is not enough for BAND at ss_cold. Most of what remains on `n0` is inside the mux (28.6 fF) and at the stage's input (9.7 fF). A stronger p-side fine control (XMG2 narrowed from 0.84 to 0.6 µm) added 3% in band 0 but also 3.4% to the slowest band at ff_cold on the schematic (535.7 MHz against the 540 MHz of ring_vmid_slow), and it changes the vpc generator that sets most of the ring's flicker noise, so it was not taken. Both misses stay on the pending list.
