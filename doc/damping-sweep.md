# Ring source damping sweep

Every delay stage of the ring, the mux stage included, has a poly resistor (res_generic_po, L 3.9 µm, as wide as its share of the device needs) in series with each source of its main and tuning halves. Each side's transconductance becomes 1/(1/gm + Rs), which lowers the flicker current that the input devices put into the node and evens the pull-up and pull-down current swings, while too much Rs slows the stage and shrinks its swing (RF CMOS Differential Oscillator with Source Damping Resistors, sections II to IV). This sweep sets Rs.

## Method

The sweep runs the whole ring (spice/ring.spice with its cells, stand-in loads and the bias block, as in the ring bench) at tt, band 8 and vctrl at the bias's vmid (0.845 V), for Rs of 0 (a short), 50, 100, 200, 400, 800 and 1600 Ω. Rs is the value of a 1 µm wide resistor. Every damping resistor in ring_stage, ring_mux and the p1 replica keeps its width and takes the length of that value, so a wider resistor keeps its lower share: the 3 µm resistors of the stage's main half carry 0.32 of Rs, the 2.25 µm ones of its tuning half 0.43 of it. The first ring stage is copied with 0 V sources in its drains, so that its pull-up and pull-down currents can be read. Each run is 50 ns at a 5 ps step, and the figures are taken over the periods after the eighth rising edge of fb.

| Column | Meaning |
|---|---|
| f | ring frequency |
| n1 swing | lowest and highest level of n1 |
| fb duty, ck duty | high time over the period at half supply |
| power | mean supply power, stand-in loads included, bias block excluded |
| peak up, peak down | peak pull-up and pull-down current of the first ring stage |
| asymmetry | (peak up - peak down) / (peak up + peak down) |
| gm Rs | peak gm of the main half's input nfet times its own damping resistance |
| flicker | 20 log10(1 + gm Rs) averaged over the four input devices, each with its own resistance, negated: the first estimate of how much the input devices' flicker current falls. It leaves out the starving devices and the resistors' own noise, and is no phase-noise figure |

To repeat the sweep, run

    make damping-sweep

which builds the netlists and runs `.venv/bin/python benches/ring/damping_sweep.py --plot doc/damping-sweep.png`. It prints the table below and saves doc/damping-sweep.png. It takes about 2.5 minutes.

## Results

The table below is the sweep of the ring rebuilt for speed at ss_hot, with stages of 6/9.6 µm (main) and 9/14.4 µm (tuning) and standard-Vt pfets at minimum length (`make damping-sweep` on the final cells, run rs-damp2, 2 min 28 s).

| Rs at 1 µm (Ω) | f (MHz) | n1 swing (V) | fb duty (%) | ck duty (%) | power (mW) | peak up (mA) | peak down (mA) | asymmetry (%) | gm Rs | flicker (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 598 | 0.05 to 1.71 | 45.0 | 50.6 | 3.14 | 1.13 | 1.34 | -8.7 | 0.00 | 0.0 |
| 50 | 581 | 0.05 to 1.71 | 45.0 | 50.6 | 3.06 | 1.10 | 1.31 | -8.9 | 0.03 | -0.3 |
| 100 | 565 | 0.05 to 1.71 | 45.1 | 50.5 | 2.99 | 1.07 | 1.28 | -9.1 | 0.07 | -0.6 |
| 200 | 537 | 0.05 to 1.71 | 45.2 | 50.4 | 2.87 | 1.02 | 1.23 | -9.5 | 0.13 | -1.2 |
| 400 | 491 | 0.05 to 1.72 | 45.4 | 50.2 | 2.65 | 0.93 | 1.14 | -10.2 | 0.25 | -2.1 |
| 800 | 423 | 0.04 to 1.72 | 45.8 | 49.9 | 2.33 | 0.81 | 1.01 | -11.3 | 0.48 | -3.7 |
| 1600 | 337 | 0.05 to 1.73 | 46.0 | 49.8 | 1.91 | 0.65 | 0.83 | -12.0 | 0.90 | -6.0 |

A first run with pfets 1.25 times wider and a bank 7% larger (run rs-damp1, `.venv/bin/python benches/ring/damping_sweep.py --work /work/dev/runs/rs-damp1 --plot /work/dev/runs/rs-damp1.png`) gave 591, 528 and 325 MHz at 0, 200 and 1600 Ω, 2.97 mW at 200 Ω and an asymmetry of -3.8% to -9.9%; the pfets were then narrowed to centre ck's duty over the corners. The ring before the speed rework, with stages of 2/4 µm and 4/8 µm and lvt pfets, gave 567, 517 and 343 MHz at 0, 200 and 1600 Ω, 2.04 mW at 200 Ω and an asymmetry of -2.1% to -5.6%.

![Frequency, power, peak currents, swing and flicker estimate against Rs](damping-sweep.png)

The input devices carry about 1 mA at their peak, and their damping resistors are scaled with their width, so gm Rs at a given Rs is what it was in the narrower stages. The frequency falls by about 3% for each 100 Ω up to 200 Ω and faster beyond, and the swing hardly moves. The pull-down peak is 19% to 28% above the pull-up peak, since the pfets are sized for ck's duty rather than for equal peaks, and damping widens the gap slightly, to -9.5% at 200 Ω and -12% at 1600 Ω, so here too the damping buys flicker and not symmetry.

## Choice

Rs is 199 Ω at 1 µm (L 3.9 µm), that is 64 Ω in the stage's main half and 86 Ω in its tuning half, the value chosen for the first ring. It keeps the main half's gm Rs at 0.13 and the first estimate of 1.2 dB less input-device flicker, and costs 10% of frequency against a short. With it the fastest band reaches 999 MHz at vmid at ss_hot (ring run rs-c6-ring-ss_hot), 8.5% above the 920 MHz row. 400 Ω would give about 2.1 dB but cost another 9%, which would take the fastest band at ss_hot to about 910 MHz, below the row; a short would add about 11% of speed and give up the damping. The noise bench gives the phase-noise figure with and without damping.

The ring stages, the mux stage and the p1 replica all use this value, each resistor at its own width.
