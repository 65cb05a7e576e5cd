# noise: white noise behind vpc taken as flat to the harmonics

## What failed

The first budget at tt (replayed from run nz-noise-dev2) put 91% of the ring's white timing diffusion in the two devices that make vpc, XMG1 and XMG2, and summed it over every harmonic of the impulse sensitivity, as if their noise reached the ring nodes unfiltered.

## Cause

The noise of XMG1 and XMG2 reaches the ring only through vpc, which carries the gates of every p-side tuning device. That node has a pole near 100 MHz, and at 1 GHz the vpc generator's white noise into n1 is 4000 times lower than at 1 MHz. Only noise near each harmonic of the ring turns into phase noise through that harmonic of the sensitivity, so a source filtered below the ring's frequency acts through the sensitivity's cycle average alone.

## Fix

The .noise runs now sweep from 10 kHz to 1 GHz. The cycle average of sensitivity times noise takes the white noise at 1 MHz, and the rest of the cycle's variation the noise at 1 GHz. The total jitter at tt fell from 2.53 to 2.41 ps. The vpc generator still sets 90% of the white diffusion, through the average, and 98% of the flicker.
