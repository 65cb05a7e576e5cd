# Ring layout

The ring is drawn by one Magic Tcl script, layout/ring.tcl, for this block alone. The script places the kit's devices from the PCells of the kit's Magic device generator, flattens each into its cell, and routes with coordinates that the script writes or computes. It draws three leaf cells, `ring_stage`, `band_bank` and `ring_mux`, a cell of the ring's own small devices, `ring_taps`, and the top cell `ring`, which places them.

![Drawn ring](ring-layout.png)

The picture was made with

    $PYTHON_EXE layout/plot.py build/layout/ring.gds doc/ring-layout.png

## Floorplan

The takeover mux sits on the axis of the ring, with nf's half left of the axis and n0's half right of it. Stage 1 sits right of the mux with its input towards it, and nf's stage copy is its mirror image on the left, so n0 and nf see the same wiring. Stage 2 sits upside down on top of stage 1, sharing its vdd rail, and is moved right so that its input line runs over stage 1's output.

The banks of n0 and nf lie under the mux, mirrored about the axis, and the banks of n1 and nf1 lie under the stages. The bank of fb sits upside down above stage 2, so that n1 and fb reach their banks alike. The n0 and nf risers of the mux drop straight onto their bank bars, and a metal4 line at the bars' height takes each on to its stage's input riser. fb runs back from stage 2 on metal4 at y = 12 µm to the mux's fb riser on the axis.

`ring_taps` sits above the fb bank and holds the `p1` replica with its acq leg, the cut inverter, the acq NAND, the `ck` and `p2` buffers and the switches of the replica bank. n1 leaves stage 1's output on a metal4 line at y = 23 µm, which takes the mux's `rst` riser, and rises on metal3 between the mux and the fb bank into the taps' n1 riser. The devices that n1 drives in the taps (the cut inverter, the replica's input devices and the first inverters of the `ck` and `p2` buffers) are placed next to that riser at the left end of the taps, which also keeps cut short on its way to the mux. The nets that the mux and the taps share cross on metal4 lines just above the taps' lower edge. The replica bank's MIM units lie in one row above the taps, with their top plates on a metal4 bar that takes the `p1` riser. XCp1 (1.7 µm) is below the kit PCell's 2 µm minimum, so the script draws it from its layers and Netgen reads it as the same device. XCnf1, the 5.4 µm MIM on nf1, sits left of the nf1 bank.

The bias lines of the stages jog on metal3 in the gaps beside the mux and cross it on metal4, where each takes the mux's riser of its net. The supply rails cross the same way at the rail heights, and stage 2's vss rail, which the fb bank's rail joins, has its own metal4 line to the mux's vss riser. The band lines run through the bank row, up the right side to the fb bank, and on to the replica bank's switches in the taps. The fine-control pair XMG1 and XMG2 sits right of stage 1 on the vpc and vctrl lines.

## Cells

`ring_stage` is 41.0 x 17.2 µm. The pfets are in the top row under the vdd rail, the nfets in the bottom row over the vss rail, each row in the order main-half resistor, main-half device, tuning-half device, tuning-half resistor and the two starving devices. The gate lines run in a channel between the rows, and the output joins the two rows on metal3 just right of the last drain. Every device has its own guard ring, and the nwells of each pfet pair are bridged.

`band_bank` is 21.6 x 27.21 µm, with MIM units of 3.4 µm. The MIM units are in four columns (bit 3 in two, bit 2 in one, bits 0 and 1 in the last), the top plates are joined on metal4 into a bar along the top edge, and each bit's bottom plates are merged on metal3 and run down to their switch under the array. Each unit's own bottom-plate contact is erased, since the plates join on metal3, which takes a third off the bottom plates' area. Bit 0 sits at the foot of the last column over its switch, and bit 1's riser passes it on the right, which keeps the risers short. The switches of bits 2 and 1 are two fingers round one drain, which halves the drain junction on their plates. The band lines and vss run through the cell from edge to edge, so banks abut either way round.

`ring_mux` and `ring_taps` are drawn as rows of single-finger devices, each in its own guard ring and with its gate contact on top. The rows are listed in the script with every device's nets. A row's sources, drains and body taps drop on metal1 into a channel of metal2 tracks under the row, and its gates and the upper ends of its upright poly resistors rise into a channel over it. Nets whose spans do not overlap share a track. The track beside a fast net's track (n0, nf, fb and `rst` in the mux, n1 in the taps) is kept free along its span. A net on more than one track, and every port, gets its own metal3 riser column, which joins its tracks. Devices wider than 6 µm are split into equal parallel parts, which Netgen merges.

The first four rows of `ring_mux` hold the analog part: nf's half mirrored left of the axis and n0's half right of it. The n0 and nf risers are fixed 10 µm either side of the axis and fb's on it, and the columns beside them and beside `rst` stay empty. These four nets take the tracks next to their rows. Inside the mux, n0 and nf differ by 0.6 fF. The reference branch and the fb branches are in the same row with the same orientation. The remaining rows hold the mutexes, flops and gates, n and p rows in turn. In these rows every device whose gate takes a sense net (n0s, nfb) sits next to the axis, nf's side left of it and n0's side in mirror order right of it, together with the detector's buffers, so that the two sides of each sense path carry nearly the same wiring (table below).

Device fingers, which the PCells draw and LVS merges, are listed below where they differ from the schematic's single finger.

| Device | Schematic W/L (µm) | Drawn |
|---|---|---|
| stage M1, M5 (pfet_01v8) | 9.6/0.15, 14.4/0.15 | 2 and 3 fingers of 4.8 |
| stage M2, M6 (nfet_01v8_lvt) | 6/0.3, 9/0.3 | 2 and 3 fingers of 3 |
| stage M3 (pfet_01v8_lvt) | 54/0.5 | 12 fingers of 4.5 |
| stage M4 (pfet_01v8) | 9/1 | 2 fingers of 4.5 |
| stage M7 (nfet_01v8) | 27/0.5 | 6 fingers of 4.5 |
| bank M4 (nfet_01v8) | 6.06/0.15 | 2 fingers of 3.03 |
| bank M3 (nfet_01v8) | 3.04/0.15 | 2 fingers of 1.52 |
| bank M2 (nfet_01v8) | 1.52/0.15 | 2 fingers of 0.76 |
| mux and taps, W above 6 µm | W/L | the fewest equal parts of at most 6 µm on the 5 nm grid (16 as 4 x 4, 24 as 4 x 6), or in the mux's rows of wide drive stacks at most 6.75, 9 and 10.5 µm (13.5 as 2 x 6.75, 42 as 4 x 10.5, 63 as 6 x 10.5) |

## Running

    make layout

draws the cells into build/layout/ (never committed), checks each one with Magic's full rules, extracts it, runs Netgen LVS on `ring_stage`, `band_bank`, `ring_mux` and the whole `ring`, writes the sign-off's LVS schematic into build/lvs/, and prints the wiring of the mux and ring nodes. The whole ring is compared against spice/ring.spice with the netlists of its three leaf cells, and Netgen flattens `ring_taps` into it. `make layout-check` runs the same steps up to the LVS comparisons. Either fails on any DRC error, any LVS mismatch and any property error. It takes about 15 s. build/layout/ring.gds is the layout that signoff/ring.toml names.

The schematics carry the estimated wire loads as ideal capacitors (`Cw*`), which the drawn wiring replaces. They stay at the plan's estimates, because with the drawn loads the schematic's fastest band would fall to about the drawn ring's 744.2 MHz at `vmid` at ss_hot, far below the 920 MHz of ring_vmid_fast. Netgen in `make layout` ignores them through layout/lvs_setup.tcl, the kit's setup with the schematic's ideal capacitors left out. For the sign-off, `make layout` writes the netlists without those lines into build/lvs/.

The `sel` port of the ring has no connection inside the ring, so its pin is a lone metal2 patch below the bank row.

## Results

| Cell | Size (µm) | Area (µm²) | Magic DRC | Netgen LVS |
|---|---|---|---|---|
| `ring_stage` | 41.0 x 17.2 | 706 | 0 errors | match |
| `band_bank` | 21.6 x 27.21 | 588 | 0 errors | match |
| `ring_mux` | 72.4 x 146.8 | 10627 | 0 errors | match |
| `ring_taps` | 60.3 x 36.9 | 2228 | 0 errors | flattened into `ring` |
| `ring` | 181.7 x 176.8 | 32119 | 0 errors | match |

The sizes are from `make layout` on this draw (layout runs, run wk-layout). Its density and antenna rules are not run.

The node wiring below is every extracted capacitance on the node, to ground and to other nets, from the flat extraction of the ring (build/layout/ring_c.spice, run wk-layout); the mux's own share is from its cell's extraction. The estimate is the schematic's wire load on the node plus the bank's 4 fF where the node has a bank.

| Node | Drawn (fF) | of which in the mux (fF) | Estimate (fF) |
|---|---|---|---|
| n0 | 74.0 | 34.6 | 10 (Cwn0 6) |
| nf | 71.7 | 32.7 | 10 (Cwnf 6) |
| fb | 58.9 | 18.1 | 14 (Cwfb 10) |
| n1 | 91.1 | 21.0 (`rst`, on the draw of run bk-layout, not read again) | 12 (Cwn1 8) |
| nf1 | 39.1 (with XCnf1) | | 4 |
| p1 | 62.1 | | 7 (Cwp1 5, Cwpb 2) |
| cut | 35.6 | | 8 (Cwcut 8) |

Each bank adds 24.2 fF to its node, and each stage 9.7 fF on its input and 10.2 fF on its output. The rest of n1 is the taps' wiring (17.2 fF on the draw of run bk-layout) and the lines from stage 1's output to the mux and the taps.

In the fastest band the bank's switches are off, so the bottom plates follow the node through the MIM and the node's 19.1 fF to them (on the 3.24 µm unit of run bk-layout) costs almost nothing. Their 9.5 fF to ground and 2.4 fF to the band lines, which the schematic's bank does not have, act in full, and so do the switches' drain junctions on the plates (1.8 µm² of drain a bank). n0, which the mux drives, costs twice as much speed per femtofarad as n1 or fb (layout runs, where band 0 loses its speed).

On the draw before the mux's drive stacks were widened, the drawn ring's fastest band at `vmid` ran 24.9% slower than the schematic at tt (944.4 against 1257.0 MHz), 25.3% at ss_hot (740.3 against 991.0 MHz), 24.0% at ff_cold (1265.5 against 1665.6 MHz) and 29.6% at ss_cold (609.9 against 865.9 MHz), where the plan allows 15%. The slowest band ran 8.9% to 10.4% slower (308.8, 218.9 and 465.0 MHz against 343.6, 240.3 and 518.7 MHz). The drawn figures are from the band bench (layout runs, runs bk-band3-signoff and bk-band3-ss_cold) and the schematic ones from the runs ly-p2-hybrid and ny-x-ringlong-ss_cold. On the draw before the senses were widened, the fastest band gave 913.9 MHz at ss_hot at the top of `vctrl` on a scratch deck (run sp-top), 14.2% above 800 MHz. On the present draw, with the stacks 1.5 times as wide and the 3.4 µm bank unit, band 0 gives 654.7 MHz at `vmid` at ss_cold (run lk2-band-ss_cold) and 796.1 to 1257.6 MHz at the other crossings (Corner crossings).

The sense nets lie inside the mux. Their wiring, from the mux's own extraction (build/layout/ring_mux_c.spice) on the draw before the taps were redrawn (layout sweeps, sense paths), is given below against the schematic's estimate. The sense inverters on n0 and nf are 1.8/4.5 µm, wide enough to swing n0s and nfb rail to rail from n0's and nf's reduced swing at every corner.

| Nets | n0 side (fF) | nf side (fF) | Estimate (fF) |
|---|---|---|---|
| n0s and nfb (won, late and early arbiters, detector buffer) | 34.8 | 34.4 | 35 (Cw14, Cw40) |
| n0q and nfq | 9.1 | 8.2 | none |
| `n0d` and `nfd` (inside the mux) | 10.7 | 9.7 | 10 (Cw26, Cw27, with the route to the detector) |
| n0h and nfh (late and early arbiters) | 23.9 | 20.5 | 0.5 (Cw20, Cw25) |

The wider sense inverters of the current draw slow the drawn ring by 1.2% in band 2 at tt, from 803.4 to 793.9 MHz in the whole top level (layout sweeps, sense paths).

## Sign-off

signoff/ring.toml judges the drawn ring alone. It includes the locked signoff/ring.limits.toml, lists `ring` with build/layout/ring.gds and its LVS schematic from build/lvs/, and runs the ring bench of the ledam configuration (benches/ring/ring.sp with ledam/ring_post.py) on the extracted ring, with the schematics of the blocks round it (bias, counter, reference buffer and output gate). Its locked row, drawn_range_high, needs `f_max_mhz` of at least 800 MHz at every corner. The configuration's own rows judge the band search (band bench) and the duty cycle (duty bench) on the extraction.

The band bench runs the ring with the real bias, counter, reference buffer and output gate, takes the free frequency of band 0 and band 15 at `vmid`, and prints BAND's count over 32 reference cycles (32 f / 100 MHz) as a share of target32 = 32 N. BAND keeps an end band while the count lies within 3/16 of target32, so `band_fast_reach` (band 0, N = 8) must be at least 0.8125 and `band_slow_reach` (band 15, N = 6) at most 1.1875.

| Corner | Band 0 at `vmid` (MHz) | `band_fast_reach` | Band 15 at `vmid` (MHz) | `band_slow_reach` |
|---|---|---|---|---|
| tt | 969.1 | 1.211 | 322.0 | 0.537 |
| ss_hot | 754.6 | 0.943 | 226.8 | 0.378 |
| ff_cold | 1299.1 | 1.624 | 483.7 | 0.806 |
| ss_cold (crossing) | 655.2 | 0.819 | 184.0 | 0.307 |

The sign-off corners are from the whole run co-ci-final3 (commit 15bb115), ss_cold from the layout run xn-band-ss_cold on the same draw. At ss_cold band 0 counts 209.7 against the 208 that BAND needs, the least margin of any corner or crossing. The crossings of the drawn ring are in benches/crossings/ring-crossings.toml (Corner crossings, Drawn ring).

The duty bench runs the same circuit with the ring free and `vctrl` from a source. For 600, 700 and 800 MHz it finds the band that BAND keeps, from the bands' frequencies at `vmid`, sets `vctrl` within 0.3% of the target, and takes the mean duty cycle at out into 200 fF with the gate open. `duty_drawn_min` and `duty_drawn_max` must lie within 47% to 53%.

| Corner | `duty_drawn_min` (%) | `duty_drawn_max` (%) |
|---|---|---|
| tt | 48.99 | 49.76 |
| ss_hot | 49.43 | 51.78 |
| ff_cold | 48.98 | 49.27 |
| ss_cold (crossing) | 48.92 | 50.65 |

The figures are from the layout runs xn-rduty-tt, xn-rduty-ss_hot, xn-rduty-ff_cold and xn-duty-ss_cold; the whole run co-ci-final3 gave the same at the sign-off corners. The duty cycle grows with `vctrl` within a band, and at ss_cold 800 MHz needs band 0 at 0.928 V. The lvt pull-up of the `ck` buffer's first inverter keeps the cold corners off the upper limit and the hot ones off the lower, and its width, 2.0 µm, leaves about a point of margin at each end over the crossings and the schematic ring's mismatch (note on band 0 at ss_cold).

The sign-off's DRC, LVS and extraction pass on this draw (`signoff run signoff/ring.toml --only drc,lvs,pex`). On this draw the ring bench gives f_max_mhz = 1209, 936.3 and 1588 at tt, ss_hot and ff_cold, with bands 11.35%, 13.24% and 9.80% apart at their widest step and overlapping by at least 81.09%, 78.46% and 86.82%, and the ring with its buffers draws 4.405, 3.368 and 6.1 mW (whole run co-ci-final3). The bench's runs are sized for the schematic ring, and a run that ends with fewer than 14 rising edges of fb is run again longer, which the drawn ring needs at ss_hot. The open items are listed in signoff/pending.

Two more benches of signoff/ring.toml run the whole `ledam` top level on the extracted ring, with the schematics of the other blocks (ledam/drawnbench.py). The reference is 100 MHz from 50 Ω with 100 ps edges, every control input is driven through 500 Ω, and `out` drives 200 fF. Each bench chooses its band by the controller's band rule from free runs at vmid.

| Bench | Setting | Rows |
|---|---|---|
| `sense` | ring free (inj_en and cp_en low, counter running, gate open), vctrl from a source within 0.3% of 600, 700 and 800 MHz, falls of n0d and nfd counted in each of 24 fb periods | detector_edges_min at least 1, detector_edges_max at most 1 |
| `loop_drawn` | N = 8 from the state that FREQ leaves (trim 8, cp_gain 11, vctrl within 0.3% of 800 MHz), ring_en, cnt_rst_n, inj_en and cp_en together 0.5 ns after a reference edge, acq high for 300 ns, gate_en from 340 ns, 1 µs in all, rising out edges counted in each reference cycle of the last 300 ns | loop_edges_min at least 8, loop_edges_max at most 8 |

The loop bench also prints the static error over the last 10 reference cycles (lock_error_ps) and the falls of n0d and nfd per reference cycle. No row judges the static error there, because the trim stays at its reset code 8 and the loop runs without the controller's GAIN, PHASE and TRIM stages. A corner of `sense` takes about 5 minutes at tt and ss_hot and 11 at ff_cold on one core beside seven other simulations (run s30-sense-ff_cold). One of `loop_drawn` takes about 14 minutes at tt and ss_hot and 23 at ff_cold, most of it in the closed loop on one core. To run the loop in another band, set `LEDAM_LOOP_BAND` (0 to 15), as the controller's manual mode forces it. With the 0.6/1.5 µm senses n0d never fell at tt (run xa-sense-tt). With the 1.8/4.5 µm senses n0d and nfd fall once in every fb period at N = 6, 7 and 8 at tt, ss_hot and ff_cold (runs co-m-sense-tt, co-m-sense-ss_hot, co-m-sense-ff_cold, before the bank and `ck` buffer change), and at tt on this draw (run bk-sense3-tt). On this draw at tt the closed loop holds 8 out edges and 8 falls of n0d and nfd in every reference cycle of the last 300 ns in band 2, with vctrl ending at 0.8843 V and a static error of 76.3 ps at trim 8 (run bk-loop3-tt).

The planted layout fault, tests/faults/fb_via_missing.patch, leaves out the via3 that joins the fb line to the mux's fb riser. On a patched copy of the tree, `make layout-check` stays clean in DRC and stops on Netgen's mismatch on fb, which the fault `fb_via_missing` of signoff/ledam.toml checks.
