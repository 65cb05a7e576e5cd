# pd: reset delay far too long

## What failed

The first reset path was a NOR of the two flop outputs followed by three inverters of 0.5 µm length and a NAND3. Both UP and DN stayed high for about 670 ps at tt on every window, even at balance. That much overlap turns any mismatch between the pump's up and down currents into a large static offset, and it adds pump noise.

## Cause

Long-channel inverters with 0.42 µm NMOS, driven through a NOR with series PMOS of 0.84 µm, gave about 110 ps a stage.

## Fix

One minimum-length inverter remains as the reset delay, and the NOR PMOS is 1.68 µm. The loop from a flop setting to both flops clearing is NOR (64 ps), inverter (50 ps), NAND3 (57 ps) and the flop's own clear (about 100 ps) at tt. The UP and DN pulses at balance are now about 305 ps wide at tt and 243 ps at ff_cold, which is long enough for every output to reach the supply (no dead zone) and short enough to keep the overlap current small. At ss_hot and 800 MHz the end of the window cuts them to 290 ps.
