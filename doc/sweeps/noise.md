# Noise bench runs

The bench and its budget are described in Jitter and phase noise estimate. Every run below is `signoff sim signoff/ledam.toml noise --corner CORNER -j 1 --out /work/dev/runs/RUN`, with `LEDAM_WORKERS` giving the simulations that run at once, and every figure is an estimate.

## Exploration

These runs used scratch decks under /work/dev/runs/nz-scratch and the kit's tt library, on the ring before the rebuild for speed, band 0, vctrl 0.85 V.

| Run | What it showed |
|---|---|
| isf1/free.py, 30 ns and 150 ns free runs | 1246 ps at 30 ns settling to 1241 ps by 100 ns: the ring speeds up by 0.7% over its first 60 ns, with vpc falling from 1.126 to 1.081 V and vbn, vbp by 3 and 6 mV |
| isf1/free3.py with `.ic` on vpc, vbn and vbp | the ring's start kicks vpc back up within 2 ns, so initial conditions do not shorten the settling |
| isf1/kick.py, 48 kicks of 2 fC three periods apart, and the same deck with zero charge | phase steps of up to 5.8 ps, read against the unkicked run to within 0.01 ps; the swing recovers within a period of a kick, since the step read 0.6 to 1.1, 1.1 to 1.9 and 1.9 to 2.9 periods after it agrees within 0.02 ps |
| isf1/nz.py, `.noise` with the three ring nodes held | 0.2 s a bias point; each device's total and generators come out as densities in the noise1 plot, flicker under `1overf` |

## Runs

| Run | Corner | Ring | Result |
|---|---|---|---|
| nz-noise-dev1 | tt | before the rebuild | stopped by hand after the kicked run: the clock path's kicks moved the ring (see the note on the ck buffer kick) |
| nz-noise-dev2 | tt | before the rebuild | every simulation ran, then the bench stopped writing the spectra (a sum of no curves); the noise outputs took 2.5 min to read by a quadratic name search, now a set. The clock path's bias points ran in 9 s once the held levels were clipped (see the note on held levels) |
| replay of nz-noise-dev2 | tt | before the rebuild | the stored transients with new noise analyses: 2.53 ps, then 2.41 ps once white noise behind vpc acted through the cycle average alone (see the note on it) |
| nz-noiseA | tt | before the rebuild | final bench: see below, 314 s with two workers |
| ny-noise-tt | tt | faster ring | stopped after both kicked transients: a kick on n0's own rising crossing added an edge (see the note on the kick glitch) |
| ny-noise-tt2 | tt | faster ring | 282 s with two workers |
| ny-noise-ss_hot | ss_hot | faster ring | 258 s with two workers |
| ny-noise-ff_cold | ff_cold | faster ring | 387 s with two workers |
| ny-noise-tk-tt | tt | ring with the reference takeover | 567 s with one worker, beside about ten other simulations |

### nz-noiseA, tt, ring before the rebuild for speed

Band 0, vctrl 0.8474 V, 801.9 MHz in the kick run, K_rel 1.887 /V, C_loop 1.042 pF, cp_gain 9 (11.29 µA), g 0.204. The copy with its 18 damping resistors shorted ran in band 1 at vctrl 0.8332 V.

| Figure | Value |
|---|---|
| `jitter_ps` | 2.413 |
| ring, bias, loads | 2.240, 0.084, 0.012 ps (86.2%, 0.1%, 0.0%) |
| reference, reference buffer | 0.155, 0.064 ps (0.4%, 0.1%) |
| pump | 0.869 ps (13.0%) |
| ck buffer, gate and output buffer | 0.122 ps (0.3%) |
| free ring, damped, at 10 kHz, 100 kHz, 1 MHz | -24.3, -52.8, -80.9 dBc/Hz |
| free ring, Rs shorted | -24.5, -52.9, -81.1 dBc/Hz |
| `damping_gain_db` (100 kHz), at 10 kHz and 1 MHz | -0.19, -0.16, -0.19 dB |
| stages and mux alone, at 10 kHz, 100 kHz, 1 MHz | 1.42, 1.02, 0.43 dB |

XMG1 and XMG2, the vpc generator, set 90.7% of the free ring's white diffusion and 98.1% of its flicker at 100 kHz in both copies. The next devices are the mux's xm16 and xm4 and the first stage's xm7 and xm2, each under 1.5%.

### Faster ring, three corners

Runs ny-noise-tt2, ny-noise-ss_hot and ny-noise-ff_cold, on the ring rebuilt for speed with the counter's early `en`, `LEDAM_WORKERS=2`, one after the other. The copy with its 18 damping resistors shorted is retuned to 800 MHz on its own.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| `jitter_ps` | 2.002 | 2.415 | 1.678 |
| ring | 1.847 ps, 85.2% | 2.296 ps, 90.4% | 1.499 ps, 79.7% |
| pump | 0.745 ps, 13.9% | 0.709 ps, 8.6% | 0.733 ps, 19.1% |
| reference | 0.155 ps, 0.6% | 0.155 ps, 0.4% | 0.155 ps, 0.9% |
| ck buffer, gate and output buffer | 0.083 ps, 0.2% | 0.107 ps, 0.2% | 0.068 ps, 0.2% |
| bias | 0.066 ps, 0.1% | 0.099 ps, 0.2% | 0.043 ps, 0.1% |
| reference buffer | 0.064 ps, 0.1% | 0.108 ps, 0.2% | 0.059 ps, 0.1% |
| ring loads | 0.005 ps | 0.008 ps | 0.002 ps |
| band, `vctrl` (damped) | 4, 0.8708 V | 2, 0.8468 V | 8, 0.9083 V |
| band, `vctrl` (Rs shorted) | 5, 0.8643 V | 2, 0.7679 V | 9, 0.8890 V |
| K_rel, C_loop | 1.565 /V, 1.168 pF | 1.338 /V, 1.267 pF | 1.633 /V, 1.076 pF |
| cp_gain, I_cp, g | 15, 15.05 µA, 0.202 | 22, 18.82 µA, 0.199 | 9, 12.95 µA, 0.197 |
| free ring at 10 kHz, 100 kHz, 1 MHz (dBc/Hz) | -25.8, -54.2, -82.4 | -25.6, -54.0, -82.0 | -26.7, -55.1, -83.4 |
| free ring, Rs shorted (dBc/Hz) | -25.6, -54.0, -82.2 | -26.2, -54.7, -82.5 | -25.8, -54.2, -82.5 |
| `damping_gain_db` (100 kHz), at 10 kHz and 1 MHz | 0.19, 0.21, 0.19 dB | -0.66, -0.64, -0.47 dB | 0.89, 0.90, 0.89 dB |
| stages and mux alone, at 10 kHz, 100 kHz, 1 MHz | 1.17, 0.90, 0.47 dB | 1.61, 1.28, 0.96 dB | 1.12, 0.85, 0.53 dB |
| wall time | 282 s | 258 s | 387 s |

XMG1 and XMG2, the vpc generator, set 94% to 99% of the free ring's flicker at 100 kHz and 87% to 90% of its white diffusion at every corner, in both copies. The mux's xm4 and xm16 and the first stage's xm2 come next, each under 2.1%.

### Ring with the reference takeover, tt

Run ny-noise-tk-tt, with `LEDAM_WORKERS=1`. ss_hot and ff_cold have not been run on this ring.

| Figure | tt |
|---|---|
| `jitter_ps` | 2.064 |
| ring, pump, reference | 1.939 ps (88.3%), 0.678 ps (10.8%), 0.155 ps (0.6%) |
| ck buffer, gate and output buffer, bias, reference buffer | 0.088 ps (0.2%), 0.072 ps (0.1%), 0.064 ps (0.1%) |
| band, `vctrl`, K_rel, C_loop, cp_gain, g | 4, 0.8705 V, 1.478 /V, 1.274 pF, 18, 0.205 |
| free ring at 100 kHz | -53.7 dBc/Hz |
| `damping_gain_db`, stages and mux alone | 0.24 dB, 0.69 dB (Rs shorted: band 5, 0.8653 V) |

XMG1 and XMG2 still set 98.6% of the flicker at 100 kHz.
