# Ring source damping sweep

Every delay stage of the ring, the mux stage included, has a poly resistor (res_generic_po, 1 µm wide) in series with each source of its main and tuning halves. Each side's transconductance becomes 1/(1/gm + Rs), which lowers the flicker current that the input devices put into the node and evens the pull-up and pull-down current swings, while too much Rs slows the stage and shrinks its swing (RF CMOS Differential Oscillator with Source Damping Resistors, sections II to IV). This sweep sets Rs.

## Method

The sweep runs the whole ring (spice/ring.spice with its cells, stand-in loads and bias stand-in as in the ring bench) at tt, band 8 and vctrl 0.85 V, for Rs of 0 (a short), 50, 100, 200, 400, 800 and 1600 Ω. Every damping resistor in ring_stage, ring_mux and the p1 replica is set to that value (the replica's wider resistor stays 1.4 times lower), and the first ring stage is copied with 0 V sources in its drains, so that its pull-up and pull-down currents can be read. Each run is 50 ns at a 5 ps step, and the figures are taken over the periods after the eighth rising edge of fb.

| Column | Meaning |
|---|---|
| f | ring frequency |
| n1 swing | lowest and highest level of n1 |
| fb duty, ck duty | high time over the period at half supply |
| power | mean supply power, stand-in loads included |
| peak up, peak down | peak pull-up and pull-down current of the first ring stage |
| asymmetry | (peak up - peak down) / (peak up + peak down) |
| gm Rs | peak gm of the main half's input nfet times Rs |
| flicker | 20 log10(1 + gm Rs) averaged over the four input devices, negated: the first estimate of how much the input devices' flicker current falls. It leaves out the starving devices and the resistors' own noise, and is no phase-noise figure |

To repeat the sweep, run

    make damping-sweep

which builds the three netlists and runs `.venv/bin/python benches/ring/damping_sweep.py --plot doc/damping-sweep.png`. It prints the table below and saves doc/damping-sweep.png. It takes about 3 minutes.

## Results

The table below is the sweep of the rebuilt ring, whose mux has no capture flip-flop and whose `ck` follows `n1` (`make damping-sweep`, 3 min 41 s).

| Rs (Ω) | f (MHz) | n1 swing (V) | fb duty (%) | ck duty (%) | power (mW) | peak up (mA) | peak down (mA) | asymmetry (%) | gm Rs | flicker (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 567 | 0.05 to 1.75 | 47.9 | 50.0 | 2.20 | 0.58 | 0.61 | -2.1 | 0.00 | 0.0 |
| 50 | 553 | 0.05 to 1.75 | 48.1 | 49.9 | 2.16 | 0.57 | 0.59 | -2.3 | 0.04 | -0.3 |
| 100 | 540 | 0.05 to 1.75 | 48.3 | 49.7 | 2.11 | 0.55 | 0.58 | -2.5 | 0.07 | -0.6 |
| 200 | 517 | 0.05 to 1.75 | 48.6 | 49.5 | 2.04 | 0.52 | 0.55 | -2.9 | 0.14 | -1.2 |
| 400 | 478 | 0.06 to 1.75 | 49.1 | 49.2 | 1.90 | 0.48 | 0.51 | -3.5 | 0.27 | -2.3 |
| 800 | 419 | 0.06 to 1.75 | 49.8 | 48.8 | 1.70 | 0.41 | 0.45 | -4.5 | 0.53 | -3.9 |
| 1600 | 343 | 0.07 to 1.75 | 50.5 | 48.7 | 1.44 | 0.33 | 0.37 | -5.6 | 0.98 | -6.3 |

The first ring, with the capture flip-flop in its mux, gave 593, 540 and 357 MHz at 0, 200 and 1600 Ω, 1.69 mW at 200 Ω and an asymmetry of -0.8% to -4.6%.

![Frequency, power, peak currents, swing and flicker estimate against Rs](damping-sweep.png)

The input devices of this ring carry a few hundred µA at their peak, so 1/gm is 1 to 1.4 kΩ, and Rs must be several hundred ohms before it damps much. The frequency falls by 4% for each 100 Ω up to 200 Ω and faster beyond, the swing hardly moves up to 800 Ω, and at 1600 Ω the stage is 40% slower and the low level of n1 rises to 0.12 V. The pull-up and pull-down peaks are within 1% to 2% of each other without damping, since the pfets are sized for it, and damping moves them apart slightly, to 2.9% at 200 Ω and 5.6% at 1600 Ω in the rebuilt ring, so here the damping buys flicker and not symmetry.

## Choice

Rs is 200 Ω (L 3.9 µm at W 1 µm, 199 Ω at tt). It was chosen as the largest value that kept the fastest band at ss_hot at least 10% above 800 MHz (880 MHz in the first ring bench), to leave room for the wiring of a drawn ring. The rebuilt ring reaches only 814 MHz there, so that margin is gone and must be regained before layout. It costs 9% of frequency against a short and gives the first estimate of 1.2 dB less input-device flicker. 400 Ω would have given about 2.3 dB and the best duty of fb and ck, but would have left the fastest band at ss_hot near 810 MHz. The noise bench gives the phase-noise figure with and without damping.

The ring stages, the mux stage and the p1 replica all use this value.
