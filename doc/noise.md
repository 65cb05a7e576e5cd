# Jitter and phase noise estimate

ngspice devices are silent in a transient, so Ledam's random jitter is an estimate built from two kinds of simulation. Small charge kicks into the free-running ring give the impulse sensitivity of each node, and `.noise` at the cycle's bias points gives the noise current that every device pushes into that node. A short budget then turns the ring's noise into phase noise, passes it through the loop with the reference's, the pump's and the buffers' noise, and integrates the output's jitter from 10 kHz to 50 MHz. Every figure in this document is such an estimate.

## Bench

The noise bench (`signoff sim signoff/ledam.toml noise --corner CORNER`, ledam/noisebench.py) runs at 800 MHz, N = 8, on the ring with its bias, its ck buffer and the output gate and buffer into 200 fF, with stand-ins for the counter, the detector's input buffer and the controller flops as in the ring bench. Controls and `vctrl` are ideal sources, so that no bench resistor adds noise.

1. The band and `vctrl` that hold 800 MHz are searched as the loop bench does: bands 0 and 15 at `vmid`, the nearest band with its neighbours, then secant steps on `vctrl` to within 0.3%.
2. An unkicked transient (trap, 200 steps a cycle) is run, and a second one with 48 kicks of ±2 fC, 16 on each of n0, n1 and fb at phases spread over the cycle, two periods apart. Each kick's sensitivity is the change of the kicked run's edges against the unkicked ones, from the edges before it to those from 1.1 to 2 periods after it, when the swing has recovered. The signs alternate, so the ring's phase stays near the unkicked one. A kick that lands on a node's own crossing can pull it back across mid-supply for a few ps, so edges are paired only after every pair of opposite crossings less than 25 ps apart is taken out. The same runs carry 48 more kicks, 8 on each node from ckb to out around the edge that makes out's rising edge, whose sensitivity is the move of that one out edge.
3. At the time of every kick, every kicked node is held at its unkicked level by a source whose current a controlled source reads, and `.noise` (default solver, not KLU) gives each device's contribution to that node from 10 kHz to 1 GHz. Flicker is read from 10 kHz to 1 MHz, white noise at 1 MHz and again at 1 GHz, about the ring's first harmonic.
4. The reference buffer gets the same treatment, 32 kicks on its rising ref edge, driven from 50 ohm with 150 ps edges. The pump's noise current into `vctrl` is read with both switches on and with both off, at the code that GAIN would set for g = 0.20.
5. The same steps run on a copy of the ring whose 18 source damping resistors are shorted, retuned to 800 MHz, for the damping gain.

## Budget

The free ring's edges walk with a diffusion c from white noise and drift with a fractional frequency noise from flicker (ledam/jitter.py). For each device, the sensitivity times the square root of its noise is summed over the nodes it feeds and resampled around the cycle. The cycle average of that product, taken with the low-frequency noise, sets the frequency noise, and the rest of its variation over the cycle, taken with the noise at 1 GHz, sets the part of c that comes from noise near the harmonics. A device behind a slow node, such as the vpc generator, therefore acts through the average alone (see the note on the white noise behind vpc). A device that feeds several nodes is taken to push current into each with the same sign, as a device does from its drain or through its stage.

The loop is a discrete model at the reference rate. At each Nth edge the reference takes over with the share alpha, and the pump moves the ring's drift per reference cycle by g times the natural edge's error. The transfer of each source to the interleaved output edges is computed in closed form, and it matches an edge-by-edge simulation of the same recursion within 1.5% from 1 to 50 MHz (tests/test_jitter.py).

| Source | How it enters |
|---|---|
| ring, bias | free ring's diffusion and flicker, with the loop's per-cycle reset |
| reference | -150 dBc/Hz at 100 kHz, 10 dB a decade down onto a -160 dBc/Hz floor, as stated in the datasheet, at the reference edges |
| reference buffer | its kicks and noise, added to the reference edges |
| pump | charge noise with both switches on for 400 ps a cycle (the detector's pulses at its balance, pd sweeps) and both off for the rest, into the drift per cycle through g / I_cp |
| ck buffer, gate and output buffer | their kicks and noise, added to each out edge after the loop |

Three figures are taken, not measured: alpha = 0.9, the least that the window bench's injection_share row allows, the pump's on time, and the reference's phase noise. g is measured: K_rel from the tuning runs, the pump current at the code chosen, and the small-signal capacitance of `loopcap` with the stopped ring's `vctrl` load.

## Results

The figures below come from runs ny-noise-tt2, ny-noise-ss_hot and ny-noise-ff_cold on the ring rebuilt for speed (noise sweeps).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| `jitter_ps` (limit 8) | 2.00 | 2.42 | 1.68 |
| ring | 1.85 ps, 85.2% | 2.30 ps, 90.4% | 1.50 ps, 79.7% |
| pump | 0.75 ps, 13.9% | 0.71 ps, 8.6% | 0.73 ps, 19.1% |
| reference | 0.16 ps, 0.6% | 0.16 ps, 0.4% | 0.15 ps, 0.9% |
| ck buffer, gate and output buffer | 0.08 ps, 0.2% | 0.11 ps, 0.2% | 0.07 ps, 0.2% |
| bias | 0.07 ps, 0.1% | 0.10 ps, 0.2% | 0.04 ps, 0.1% |
| reference buffer | 0.06 ps, 0.1% | 0.11 ps, 0.2% | 0.06 ps, 0.1% |
| free ring at 10 kHz, 100 kHz, 1 MHz (dBc/Hz) | -25.8, -54.2, -82.4 | -25.6, -54.0, -82.0 | -26.7, -55.1, -83.4 |
| band, g, K_rel, C_loop | 4, 0.202, 1.57 /V, 1.17 pF | 2, 0.199, 1.34 /V, 1.27 pF | 8, 0.197, 1.63 /V, 1.08 pF |
| `damping_gain_db` (stretch, at least 3) | 0.19 | -0.66 | 0.89 |
| wall time, two workers | 282 s | 258 s | 387 s |

The shares are parts of the variance. The ring's free phase noise falls about 28 dB a decade from 10 kHz to 1 MHz, so flicker sets it, and 94% to 99% of that flicker comes from the two devices that make vpc, XMG1 (nfet_01v8, W 0.42, L 0.5) and its diode XMG2. vpc biases the p-side tuning device of every stage at once, so their flicker moves the frequency of the whole ring coherently. The loop's reset every eighth cycle and its bandwidth take most of that out, which leaves 1.7 to 2.4 ps against the 8 ps limit. The pump comes next, through the flicker of its unit arrays while both switches are on. On the ring before the rebuild for speed the same bench gave 2.41 ps at tt (run nz-noiseA).

![Phase noise at out by source, tt](noise-tt.png)

The plot shows run ny-noise-tt2 and was made with

    .venv/bin/python -m ledam.plots noise RUNDIR/spec/noise/tt --out doc/noise-tt.png

where RUNDIR is the `--out` folder of that run.

The dashed lines are the free ring with and without damping. The pump sets the output's noise up to about 1.8 MHz, and the ring with its per-cycle reset sets it from there to 50 MHz, although the ring carries most of the integrated jitter, since its noise spreads over the wider band.

## Damping gain

`damping_gain_db` is the free ring's phase noise at 100 kHz with the damping resistors shorted less that with them in place. It is 0.19 dB at tt, -0.66 dB at ss_hot and 0.89 dB at ff_cold, against the 3 dB of the stretch row, so the row stays open with these figures. It is a stretch row and gates nothing.

The source-damping reference (RF CMOS Differential Oscillator with Source Damping Resistors, section IV and Table I) measured 6, 4 and 1 dB less phase noise at 10 kHz, 100 kHz and 1 MHz for its LC oscillator. The ring's figure differs for three reasons.

1. Damping acts on the flicker of the devices in series with the resistors, and in this ring the vpc generator, which carries no damping, sets 94% to 99% of the flicker. Taken over the stages and the mux alone, the damping gain is 1.17, 0.90 and 0.47 dB at 10 kHz, 100 kHz and 1 MHz at tt, 1.61, 1.28 and 0.96 dB at ss_hot and 1.12, 0.85 and 0.53 dB at ff_cold (`damping_gain_stages_*_db`). That is the reference's falling shape, at about a quarter of its size.
2. The reference's 40 ohm sat in an LC core running several milliamps, where it halved the instant current swing (section III), so it damped hard. The ring's resistors keep gm Rs at about 0.13 in the stage's main half, which the damping sweep estimated at 1.2 dB less input-device flicker (Ring source damping sweep). Damping for the reference's 4 dB would cost more speed than the fastest band at ss_hot has to spare.
3. The copy without damping is retuned to 800 MHz, so it runs in another band or at another `vctrl` (band 2 at 0.768 V against 0.847 V at ss_hot, bands 5 and 9 against 4 and 8 at tt and ff_cold). XMG1's current follows `vctrl`, so its flicker, which dominates both copies, changes with the operating point by as much as the damping does. This sets the sign of the whole ring's figure at each corner.
