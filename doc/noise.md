# Jitter and phase noise estimate

ngspice devices are silent in a transient, so Ledam's random jitter is an estimate built from two kinds of simulation. Small charge kicks into the free-running ring give the impulse sensitivity of each node, and `.noise` at the cycle's bias points gives the noise current that every device pushes into that node. A short budget then turns the ring's noise into phase noise, passes it through the loop with the reference's, the pump's and the buffers' noise, and integrates the output's jitter from 10 kHz to 50 MHz. Every figure in this document is such an estimate.

## Bench

The noise bench (`signoff sim signoff/ledam.toml noise --corner CORNER`, ledam/noisebench.py) runs at 800 MHz, N = 8, on the ring with its bias, its ck buffer and the output gate and buffer into 200 fF, with stand-ins for the counter, the detector's input buffer and the controller flops as in the ring bench. Controls and `vctrl` are ideal sources, so that no bench resistor adds noise.

1. The band and `vctrl` that hold 800 MHz are searched as the loop bench does: bands 0 and 15 at `vmid`, the nearest band with its neighbours, then secant steps on `vctrl` to within 0.3%.
2. An unkicked transient (trap, 200 steps a cycle) is run, and a second one with 48 kicks of ±2 fC, 16 on each of n0, n1 and fb at phases spread over the cycle, two periods apart. Each kick's sensitivity is the change of the kicked run's edges against the unkicked ones, from the edges before it to those from 1.1 to 2 periods after it, when the swing has recovered. The signs alternate, so the ring's phase stays near the unkicked one. The same runs carry 48 more kicks, 8 on each node from ckb to out around the edge that makes out's rising edge, whose sensitivity is the move of that one out edge.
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

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| `jitter_ps` (limit 8) | 2.41 | | |
| ring | 2.24 ps, 86.2% | | |
| pump | 0.87 ps, 13.0% | | |
| reference | 0.16 ps, 0.4% | | |
| ck buffer, gate and output buffer | 0.12 ps, 0.3% | | |
| bias | 0.08 ps, 0.1% | | |
| reference buffer | 0.06 ps, 0.1% | | |
| free ring at 10 kHz, 100 kHz, 1 MHz (dBc/Hz) | -24.3, -52.8, -80.9 | | |
| g, K_rel, C_loop | 0.204, 1.887 /V, 1.042 pF | | |
| `damping_gain_db` (stretch, at least 3) | -0.19 | | |
| run | nz-noiseA, ring before the rebuild for speed | | |

The shares are parts of the variance. The ring's free phase noise falls 28 dB a decade from 10 kHz to 1 MHz, so flicker sets it, and 98% of that flicker comes from the two devices that make vpc, XMG1 (nfet_01v8, W 0.42, L 0.5) and its diode XMG2. vpc biases the p-side tuning device of every stage at once, so their flicker moves the frequency of the whole ring coherently, and the stages mirror it at 28.6 times its current. The loop's reset every eighth cycle and its bandwidth of about 4 MHz take most of that out, which leaves 2.4 ps against the 8 ps limit. The pump is next, through the flicker of its unit arrays while both switches are on.

![Phase noise at out by source, tt](noise-tt.png)

The plot is made from a run's spectra with `.venv/bin/python -m ledam.plots noise RUNDIR/spec/noise/tt --out doc/noise-tt.png` (RUNDIR is the run's `--out` folder). The dashed lines are the free ring with and without damping.

## Damping gain

Shorting the damping resistors changes the ring's phase noise at 100 kHz by -0.19 dB, so the damped ring is no quieter, against the 4 dB that the source-damping reference measured for its LC oscillator (RF CMOS Differential Oscillator with Source Damping Resistors, section IV and Table I: 6, 4 and 1 dB at 10 kHz, 100 kHz and 1 MHz). Two things set the difference. First, the damping acts on the flicker of the devices in series with the resistors, and in this ring the vpc generator, which has no damping, sets 98% of the flicker. Taken over the stages and the mux alone, the damping gain is 1.4, 1.0 and 0.4 dB at 10 kHz, 100 kHz and 1 MHz (`damping_gain_stages_*_db`), the same falling shape as the reference's. Second, the reference's 40 ohm sat in an LC core running several milliamps, where it halved the instant current swing (section III), so it damped hard. The ring's input devices peak at a few hundred µA, so 199 ohm gives gm Rs of about 0.14, which the damping sweep already estimated at 1.2 dB less input-device flicker (Ring source damping sweep). Damping the ring for the reference's 4 dB would need several kohm, which the sweep shows costs 40% of the speed.
