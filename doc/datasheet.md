# Ledam datasheet

Ledam is a multiplying delay-locked loop on SKY130 that clocks a stacked-memory PHY. It multiplies a 100 MHz reference by 6, 7 or 8 and drives 600, 700 or 800 MHz into 200 fF. A three-stage ring with a 4-bit band bank runs at N times the reference, and in every reference period the reference edge takes over the ring's edge at its first stage, so ring noise cannot build up for more than N cycles. A charge pump trims the ring so that its own edge would have come at the reference edge. Each delay stage has a kit poly resistor in series with each source (source damping). An on-chip controller calibrates the band, frequency, pump gain and detector trim by itself, watches lock and the reference, and opens a glitch-free output gate only while the loop is locked, so `out` never carries a pulse shorter than 40% of the period at start-up, at a ratio change or on reference loss.

The IP is delivered as the analog macro `ledam` (spice/ledam.spice and the leaf cells) and the controller `ledam_ctrl` (rtl/), wired together by the analog controls listed in Ledam blocks and their timing. The ring with its mux and bank is drawn (Ring layout) and passes its own sign-off's drc, lvs and pex, but the loop's figures below are still taken on its schematic with estimated wire loads, as are every other block's.

## Pins

| Pin | Direction | Description |
|---|---|---|
| `ref_in` | in | 100 MHz reference, CMOS levels; squared by `refbuf` with hysteresis |
| `out` | out | 600, 700 or 800 MHz clock into up to 200 fF; held low while the gate is parked |
| `rst_n` | in | asynchronous reset, low active; parks `out` at once |
| `bus_clk` | in | 50 MHz register bus clock; the bus works without the reference |
| `bus_sel`, `bus_we`, `bus_addr[2:0]`, `bus_wdata[15:0]` | in | register access, one register a `bus_clk` cycle |
| `bus_rdata[15:0]`, `bus_err` | out | read data and refusal flag, valid the cycle after the access |
| `vdd`, `vss` | supply | 1.8 V ± 5% |

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.71 to 1.89 V |
| Temperature | -40 to 125 °C |
| Reference | 100 MHz |
| Ratio N | 6, 7 or 8 (CTRL.ratio 0, 1, 2) |
| Output frequency | 600, 700 or 800 MHz |
| Output load | 200 fF |
| Corners simulated | tt (1.8 V, 27 °C), ss_hot (ss, 1.71 V, 125 °C, high R and C), ff_cold (ff, 1.89 V, -40 °C, low R and C) |

## Registers

| Address | Register | Bits | Access |
|---|---|---|---|
| 0 | CTRL | 0 enable, 1 oe, 3:2 ratio (0, 1, 2 give N = 6, 7, 8), 4 manual, 5 restart (reads 0) | read, write |
| 1 | STATUS | 0 locked, 1 ref_lost, 2 cal_fail, 3 trim_fail, 4 busy, 5 bad_write (cleared by the read) | read |
| 2 | BAND | 3:0 band in use; a write sets the band that manual forces | read, write |
| 3 | TRIM | 3:0 the preset before start, the trim result after | read, write |
| 4 | GAIN | 4:0 cp_gain in use | read |
| 5 | COUNT | 11:0 last 128-cycle count while locked, 128 N in lock | read |

Refused writes, reset values and the calibration sequence are described in Ledam controller. The register writes that start the loop and what to do about each status bit are in Bringing up Ledam.

## Results

Each row of the specification and each of the project's own rows is listed with its limit and its figure at each corner. The source says where a figure comes from: transistors (schematic simulation of the transistor blocks with estimated wire loads, or the extracted layout once drawn), the loop model fitted to those blocks at the corner, or an estimate from simulated sensitivities and device noise. Rows not met are printed as such, and each stands in signoff/pending with its reason.

<!-- results: written by ledam.datasheet, do not edit by hand -->
| Row | Limit | Unit | tt | ss_hot | ff_cold | Source | Status |
|---|---|---|---|---|---|---|---|
| range_low | ≤ 600 | MHz | 258.5 | 185.6 | 369.5 | transistors | met on the schematic |
| range_high | ≥ 800 | MHz | 1567 | 1218 | 2033 | transistors | met on the schematic |
| band_overlap | ≥ 10 | % | 83.06 | 75.09 | 88.46 | transistors | met on the schematic |
| bandwidth | ≥ 3 and ≤ 5 | MHz |  |  |  | model | not measured |
| lock_time | ≤ 20 | us |  |  |  | model | not measured |
| lock_typical | ≤ 20 | ps | 57.7 |  |  | transistors | missed on the schematic |
| lock_corners | ≤ 20 | ps |  |  |  | transistors | missed on the schematic |
| model_agreement | ≤ 20 | % |  |  |  | model against transistors | not measured |
| jitter | ≤ 8 | ps | 2.001 | 2.344 | 1.636 | model estimate from ISF and .noise | met on the schematic |
| spur | ≤ -35 | dBc |  |  |  | transistor loop | not measured |
| duty | ≥ 47 and ≤ 53 | % | 48.58 | 49.22 | 48.51 | ring and buffer, transistors | met on the schematic |
| duty_mismatch | ≥ 47 and ≤ 53 | % | 47.76 to 50.42 (30 runs) |  |  | ring and buffer, transistors | met on the schematic |
| gate_pulse | ≥ 40 | % | 47.93 | 47.74 | 48.17 | transistors | met on the schematic |
| sequence_pulse | ≥ 40 | % |  |  |  | model with the controller | not measured |
| power | ≤ 12 | mW | 6.104 |  |  | transistors | met on the schematic |
| damping_gain | ≥ 3 | dB | -0.03585 | -0.7753 | 0.5786 | estimate | missed on the schematic (stretch) |
| logic_bench | ≤ 0 |  | 0 |  |  |  | met |
| reset_known | ≤ 0 |  | 0 |  |  | Icarus | met |
| setup_slack | ≥ 0 | ns | 0.3734 |  |  |  | met |
| hold_slack | ≥ 0 | ns | 0.0865 |  |  |  | met |
| route_clean | ≤ 0 |  | 0 |  |  |  | met |
| ring_vmid_fast | ≥ 920 | MHz | 1251 | 982.4 | 1654 | transistors | met on the schematic |
| ring_vmid_slow | ≤ 540 | MHz | 353.4 | 247 | 530.4 | transistors | met on the schematic |
| window_narrow_min | ≥ 2 | % | 4.115 | 3.858 | 4.481 | transistors | met on the schematic |
| window_narrow_max | ≤ 6 | % | 5.035 | 4.486 | 5.717 | transistors | met on the schematic |
| window_acq | ≥ 8 | % | 9.812 | 10.32 | 9.907 | transistors | met on the schematic |
| won_tie | ≥ -3 and ≤ 3 | ps | 46.8 | 76.29 | -29.13 | transistors | missed on the schematic |
| ref_kick | ≤ 1 | ps | 0.797 | 0.28 | 0.215 | transistors | met on the schematic |
| natural_shift | ≤ 1 | ps | 46.8 | 76.29 | 29.12 | transistors | missed on the schematic |
| late_threshold | ≥ 18 | ps |  |  |  | transistors | not measured |
| late_inside | ≥ 0 | % |  |  |  | transistors | not measured |
| early_threshold | ≥ 18 | ps |  |  |  | transistors | not measured |
| early_inside | ≥ 0 | % |  |  |  | transistors | not measured |
| injection_share | ≥ 0.9 |  | 0.801 | 0.742 | 0.821 | transistors | missed on the schematic |
| hold_stretch | ≤ 25 | % | 22.96 | 22.75 | 20.25 | transistors | met on the schematic |
| detector_offset | ≥ -18 and ≤ 18 | ps | 11.14 | 26.15 | 12.09 | transistors | missed on the schematic |
| detector_gain | ≥ 0.96 and ≤ 1.04 |  |  |  |  | transistors | not measured |

Every figure in this table comes from the run co-ci-final3, a whole signoff run in a clean clone of commit 15bb115 through .ci/run with an empty HOME.
<!-- end of results -->

## Plots

The ring's tuning curves at tt, 16 bands against `vctrl` (ring bench of the run co-ci-final3, plotted with `SIGNOFF_CORNER=tt .venv/bin/python -m ledam.ring_post --dir RUNDIR/spec/ring/tt --vdd 1.8 --plot doc/tuning-tt.png`, where RUNDIR is the run's folder, build/signoff/ledam by default). The dashed line marks `vmid`:

![Tuning curves at tt](tuning-tt.png)

The transistor loop's lock transient at tt, from a phase error of about 125 ps (run co-ci-final3, plotted with `.venv/bin/python benches/loop/lock_plot.py RUNDIR/spec/loop/tt/lock/loop.txt`). The loop captures without a slip and comes within a few ps of its final error in about 20 reference cycles, 56.6 ps from the tie, because the trim is preset at the `won` flip, which the wide senses move (lock_typical is missed):

![Lock transient at tt](lock-transistor.png)

Phase noise by source at tt, an estimate from the noise bench (doc/noise.md):

![Phase noise by source at tt](noise-tt.png)

The drawn ring, 181.7 x 176.8 µm, with the takeover mux, stages, band banks, replica and buffers (Ring layout):

![Ring layout](ring-layout.png)
