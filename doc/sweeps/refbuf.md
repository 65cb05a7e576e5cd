# Reference buffer sweeps

## Design

`refbuf` (cells/refbuf.sch) squares `ref_in` in a six-transistor Schmitt stage and drives two outputs through a shared inverter and two separate two-stage drivers. `ref` clocks the ring's capture flop and the detector's replica flop, and `refck` clocks the controller. A change of the refck load reaches `ref` only through the gate-drain overlaps of the two refck stages. Both outputs are in phase with `ref_in`.

The Schmitt devices have 0.3 µm length, which keeps their flicker noise low, and the wide PMOS stack (13 µm against 3 µm NMOS) raises the falling threshold towards mid supply. The feedback devices are at minimum width. The drivers step up by 2 to 2.5 a stage, because the ref edge is set as much by the edges before it as by the last stage (see the note on the inner stages).

| Port | Direction | Load or drive |
|---|---|---|
| `ref_in` | in | Schmitt gates (32 µm at 0.3 µm length) plus 5 fF of wire, about 65 fF in all at tt |
| `ref` | out | last stage 12/30 µm, tested into 25 fF |
| `refck` | out | last stage 4/10 µm, tested into 50 fF |

## Testbench

benches/refbuf/refbuf.sp runs five copies of refbuf from 50 ohm sources with linear edges, given as 10 to 90% times, swinging 0 to vdd at 100 MHz. `ref` carries 25 fF, standing in for the two flops and their route, and `refck` 50 fF for the controller's clock pin and route.

| Case | Input | Purpose |
|---|---|---|
| a | 150 ps edges | delay, edges, duty, current |
| b | 1 ns edges | the same |
| c | as a, refck load 200 fF | isolation of ref from the refck load |
| d | as a, supply 50 mV low | supply sensitivity of the ref edge |
| h | triangle, 18 mV/ns | thresholds and hysteresis |

The figures are taken on the third and fourth periods. The delay on the triangle moves each threshold by under 5 mV.

| Figure | Meaning |
|---|---|
| `delay_fast_ps`, `delay_fall_fast_ps`, `delay_slow_ps`, `delay_fall_slow_ps` | ref_in to ref at vdd/2, rising and falling, 150 ps and 1 ns inputs |
| `refck_delay_fast_ps`, `refck_delay_slow_ps` | ref_in to refck, rising |
| `ref_rise_fast_ps` ... `ref_fall_slow_ps`, `ref_edge_ps` | ref edges, 10 to 90%, and the slowest of the four |
| `refck_rise_ps`, `refck_fall_ps` | refck edges with the 150 ps input |
| `schmitt_rise_fast_ps` ... `schmitt_fall_slow_ps` | edges of the Schmitt node, which set how much of its noise turns into jitter |
| `duty_fast_pct` ... `refck_duty_slow_pct` | duty cycles of ref and refck |
| `isolation_rise_ps`, `isolation_fall_ps` | move of the ref edges when the refck load goes from 50 to 200 fF |
| `supply_ps_per_100mv` | move of the rising ref delay per 100 mV of supply |
| `current_fast_ua`, `current_slow_ua`, `power_fast_mw` | supply current and power |
| `threshold_rise_v`, `threshold_fall_v`, `hysteresis_mv` | Schmitt thresholds at ref_in |

You run it with `signoff sim build/dev/refbuf.toml refbuf --corner CORNER`, where build/dev/refbuf.toml lists `refbuf` in `library.cells` with the schematic netlist and this deck as bench `refbuf`. It takes about 10 s a corner.

## Results

Final schematic, command `signoff sim build/dev/refbuf.toml refbuf --corner tt` (and ss_hot, ff_cold):

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| delay, 150 ps input, rise / fall (ps) | 267 / 292 | 342 / 340 | 212 / 249 |
| delay, 1 ns input, rise / fall (ps) | 481 / 600 | 575 / 615 | 396 / 560 |
| refck delay, 150 ps / 1 ns input (ps) | 298 / 512 | 381 / 613 | 239 / 421 |
| ref rise / fall, 150 ps input (ps) | 37.5 / 29.8 | 40.0 / 34.0 | 28.9 / 28.2 |
| ref rise / fall, 1 ns input (ps) | 34.7 / 31.1 | 43.9 / 34.3 | 34.0 / 28.7 |
| `ref_edge_ps` | 37.5 | 43.9 | 34.0 |
| refck rise / fall (ps) | 79.3 / 64.9 | 92.6 / 85.1 | 67.6 / 50.8 |
| Schmitt node rise / fall, 150 ps input (ps) | 140 / 94 | 165 / 146 | 115 / 68 |
| Schmitt node rise / fall, 1 ns input (ps) | 233 / 180 | 278 / 242 | 201 / 142 |
| ref duty, 150 ps / 1 ns input (%) | 50.24 / 51.18 | 49.98 / 50.40 | 50.36 / 51.63 |
| refck duty, 150 ps / 1 ns input (%) | 50.25 / 51.18 | 50.00 / 50.43 | 50.33 / 51.62 |
| isolation, rise / fall (ps) | -0.001 / -0.002 | -0.002 / -0.005 | -0.001 / -0.001 |
| `supply_ps_per_100mv` | 5.8 | 10.1 | 6.9 |
| current, 150 ps / 1 ns input (µA) | 54.2 / 54.6 | 53.0 / 52.7 | 55.9 / 56.9 |
| `power_fast_mw` | 0.098 | 0.091 | 0.106 |
| thresholds, rise / fall (V) | 0.977 / 0.695 | 0.941 / 0.731 | 1.015 / 0.693 |
| `hysteresis_mv` | 282 | 210 | 322 |

The ref edges are at most 44 ps, against 50 ps, at every corner and with both input edge rates. The isolation figure is under 0.01 ps. Note that the bench supplies are ideal, so the coupling of the two drivers through a shared supply resistance is not covered. The power is half of the 0.2 mW allowed.

## Sweep record

### First sizing

`signoff sim build/dev/refbuf.toml refbuf --corner tt`, with the Schmitt stack at 1/2.5 µm, feedback 0.5/1 µm, every inverter 0.84/2 µm and both drivers 2/5 µm, and the triangle at 45 mV/ns. The delay was 338 ps, the ref edges 83 and 71 ps, the refck edges 143 and 115 ps, and the thresholds 1.20 and 0.47 V (727 mV of hysteresis). The isolation was under 0.001 ps and the power 0.047 mW. Both the edges and the hysteresis miss (see the two notes on refbuf).

### Sizing

`build/dev/try_refbuf.sh KEY=VALUE ...`, a scratch script (not in the repository) that writes cells/refbuf.sch with the given sizes, netlists it and runs `signoff sim build/dev/refbuf.toml refbuf` at each corner (`CORNERS=tt` for tt alone). Sizes are W in µm, n/p, with the Schmitt length L. Rows down to the thirteenth measured the thresholds on the 45 mV/ns triangle, which reads the hysteresis about 20 mV wide.

| Schmitt L, stack, feedback | Shared | ref stages | refck stages | ref edge, ss_hot (ps) | Hysteresis, tt (mV) | Delay, tt (ps) | Power, tt (mW) |
|---|---|---|---|---|---|---|---|
| 0.3, 1/2.5, 0.5/1 | 0.84/2 | 0.84/2, 2/5 | 0.84/2, 2/5 | 101.8 | 727 | 338 | 0.047 |
| 0.3, 2/5, 0.42/0.84 | 1.2/3 | 1.5/3.6, 4/10 | 1.2/3, 3/7.5 | 65.6 | 506 | 277 | 0.058 |
| 0.3, 2/5, 0.42/0.84 | 1.5/3.6 | 2/5, 5/12 | 1.2/3, 3/7.5 | 59.5 | 511 | 273 | 0.062 |
| 0.3, 2/5, 0.42/0.84 | 1.5/3.6 | 3/7.5, 8/20 | 1.2/3, 3/7.5 | 50.9 | 512 | 279 | 0.070 |
| 0.15, 2/5, 0.42/0.84 | 2/5 | 3/7.5, 8/20 | 1.5/3.6, 3/7.5 | 50.9 | 320 | 216 | 0.071 |
| 0.15, 3/7.5, 0.6/1.2 | 3/7.5 | 5/12, 10/25 | 1.5/3.6, 3/7.5 | 44.2 | 299 | 198 | 0.085 |
| 0.15, 3/7.5, 0.6/1.2 | 3/7.5 | 5/12, 10/25 | 2/5, 4/10 | 45.4 | 299 | 201 | 0.088 |
| 0.15, 3/7.5, 0.6/1.2 | 3.5/8.5 | 5/12, 12/30 | 2/5, 4/10 | 44.6 | 303 | 205 | 0.093 |
| 0.15, 3/7.5, 0.6/1.2 | 3.5/8.5 | 6/15, 12/30 | 2/5, 4/10 | 42.9 | 303 | 205 | 0.096 |
| 0.3, 3/7.5, 0.6/1.2 | 3.5/8.5 | 6/15, 12/30 | 2/5, 4/10 | 43.0 | 423 at ss_hot | 332 at ss_hot | 0.091 at ss_hot |
| 0.3, 3/7.5, 0.42/0.84 | 3.5/8.5 | 6/15, 12/30 | 2/5, 4/10 | 43.0 | 447 | 256 | 0.096 |
| 0.3, 3/7.5, 0.42/0.42 | 3.5/8.5 | 6/15, 12/30 | 2/5, 4/10 | not run | 415 | 254 | 0.096 |
| 0.3, 4/10, 0.42/0.42 | 3.5/8.5 | 6/15, 12/30 | 2/5, 4/10 | not run | 354 | 240 | 0.099 |
| 0.3, 3/10, 0.42/0.42 | 3.5/8.5 | 6/15, 12/30 | 2/5, 4/10 | not run | 314 | 265 | 0.099 |
| 0.3, 3/13, 0.42/0.42 | 3.5/8.5 | 6/15, 12/30 | 2/5, 4/10 | not run | 298 | 272 | 0.100 |
| 0.3, 2/13, 0.42/0.42 | 3.5/8.5 | 6/15, 12/30 | 2/5, 4/10 | not run | 354 | 326 | 0.100 |
| 0.3, 3/13, 0.42/0.42 | 3.5/8.5 | 6/15, 12/30 | 2/5, 4/10 | 43.5 | 298 | 272 | 0.099 |

The last row, run at every corner, gave 221 and 342 mV of hysteresis at ss_hot and ff_cold. The design is that row with the 13 µm Schmitt PMOS split into four fingers, which lightens the Schmitt node and gives the results table.

### Schmitt length

With the sizes of the last sizing row and the Schmitt at 0.15 µm length (`CORNERS=tt build/dev/try_refbuf.sh ls=0.15`), the Schmitt node edges at tt were 72 and 64 ps with the 150 ps input and 182 and 154 ps with the 1 ns input, against 146, 100, 232 and 188 ps at 0.3 µm. The delay fell to 208 ps, the ref edges stayed at 35 ps, and the hysteresis shrank to 130 mV. The 0.3 µm length was kept, for lower flicker noise and a wider hysteresis, since the ref edge does not depend on it. Which length gives less jitter was not simulated.

### ref_in input capacitance

A scratch deck (build/run/refbuf/cin.sp, `SPICE_USERINIT_DIR=../gate ngspice -b cin.sp`) drove ref_in from an ideal source with 150 ps ramps, with the bench loads on both outputs, and integrated the source current over one rising edge at tt. The charge gives 65 fF, so the 50 ohm source adds about 3 ps of RC.
