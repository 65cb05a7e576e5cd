# Ring layout

The ring is drawn by one Magic Tcl script, layout/ring.tcl, for this block alone. The script places the kit's devices from the PCells of the kit's Magic device generator, flattens each into its cell, and routes with coordinates that the script writes or computes. It draws three leaf cells, `ring_stage`, `band_bank` and `ring_mux`, a cell of the ring's own small devices, `ring_taps`, and the top cell `ring`, which places them.

![Drawn ring](ring-layout.png)

The picture was made with

    $PYTHON_EXE layout/plot.py build/layout/ring.gds doc/ring-layout.png

## Floorplan

The takeover mux sits on the axis of the ring, with nf's half left of the axis and n0's half right of it. Stage 1 sits right of the mux with its input towards it, and nf's stage copy is its mirror image on the left, so n0 and nf see the same wiring. Stage 2 sits upside down on top of stage 1, sharing its vdd rail, and is moved right so that its input line runs over stage 1's output.

The banks of n0 and nf lie under the mux, mirrored about the axis, and the banks of n1 and nf1 lie under the stages. The bank of fb sits upside down above stage 2, so that n1 and fb reach their banks alike. The n0 and nf risers of the mux drop straight onto their bank bars, and a metal4 line at the bars' height takes each on to its stage's input riser. fb runs back from stage 2 on metal4 at y = 12 µm to the mux's fb riser on the axis.

`ring_taps` sits above the fb bank and holds the `p1` replica with its acq leg, the cut inverter, the acq NAND, the `ck` and `p2` buffers and the switches of the replica bank. n1 leaves stage 1's output on a metal4 line at y = 23 µm, which takes the mux's `rst` riser, and rises beside the fb bank into the taps' n1 riser. The nets that the mux and the taps share cross on metal4 lines just above the taps' lower edge. The replica bank's MIM units lie in one row above the taps, with their top plates on a metal4 bar that takes the `p1` riser. XCp1 (1.7 µm) is below the kit PCell's 2 µm minimum, so the script draws it from its layers and Netgen reads it as the same device. XCnf1, the 5.4 µm MIM on nf1, sits left of the nf1 bank.

The bias lines of the stages jog on metal3 in the gaps beside the mux and cross it on metal4, where each takes the mux's riser of its net. The supply rails cross the same way at the rail heights, and stage 2's vss rail, which the fb bank's rail joins, has its own metal4 line to the mux's vss riser. The band lines run through the bank row, up the right side to the fb bank, and on to the replica bank's switches in the taps. The fine-control pair XMG1 and XMG2 sits right of stage 1 on the vpc and vctrl lines.

## Cells

`ring_stage` is 41.0 x 17.2 µm. The pfets are in the top row under the vdd rail, the nfets in the bottom row over the vss rail, each row in the order main-half resistor, main-half device, tuning-half device, tuning-half resistor and the two starving devices. The gate lines run in a channel between the rows, and the output joins the two rows on metal3 just right of the last drain. Every device has its own guard ring, and the nwells of each pfet pair are bridged.

`band_bank` is 21.0 x 26.65 µm. The MIM units are in four columns (bit 3 in two, bit 2 in one, bits 1 and 0 in the last), the top plates are joined on metal4 into a bar along the top edge, and each bit's bottom plates are merged on metal3 and run down to their switch under the array. Each unit's own bottom-plate contact is erased, since the plates join on metal3, which takes a third off the bottom plates' area. The band lines and vss run through the cell from edge to edge, so banks abut either way round.

`ring_mux` and `ring_taps` are drawn as rows of single-finger devices, each in its own guard ring and with its gate contact on top. The rows are listed in the script with every device's nets. A row's sources, drains and body taps drop on metal1 into a channel of metal2 tracks under the row, and its gates and the upper ends of its upright poly resistors rise into a channel over it. Nets whose spans do not overlap share a track. A net on more than one track, and every port, gets its own metal3 riser column, which joins its tracks. Devices wider than 6 µm are split into equal parallel parts, which Netgen merges.

The first four rows of `ring_mux` hold the analog part: nf's half mirrored left of the axis and n0's half right of it. The n0 and nf risers are fixed 10 µm either side of the axis and fb's on it, and the columns beside them and beside `rst` stay empty. These four nets take the tracks next to their rows. Inside the mux, n0 and nf differ by 0.2 fF. The reference branch and the fb branches are in the same row with the same orientation. The remaining rows hold the mutexes, flops and gates, n and p rows in turn.

Device fingers, which the PCells draw and LVS merges, are listed below where they differ from the schematic's single finger.

| Device | Schematic W/L (µm) | Drawn |
|---|---|---|
| stage M1, M5 (pfet_01v8) | 9.6/0.15, 14.4/0.15 | 2 and 3 fingers of 4.8 |
| stage M2, M6 (nfet_01v8_lvt) | 6/0.3, 9/0.3 | 2 and 3 fingers of 3 |
| stage M3 (pfet_01v8_lvt) | 54/0.5 | 12 fingers of 4.5 |
| stage M4 (pfet_01v8) | 9/1 | 2 fingers of 4.5 |
| stage M7 (nfet_01v8) | 27/0.5 | 6 fingers of 4.5 |
| bank M4 (nfet_01v8) | 5.5/0.15 | 2 fingers of 2.75 |
| mux and taps, W above 6 µm | W/L | the fewest equal parts of at most 6 µm on the 5 nm grid (28 as 5 x 5.6, 42 as 7 x 6, 16 as 4 x 4) |

## Running

    make layout

draws the cells into build/layout/ (never committed), checks each one with Magic's full rules, extracts it, runs Netgen LVS on `ring_stage`, `band_bank`, `ring_mux` and the whole `ring`, writes the sign-off's LVS schematic into build/lvs/, and prints the wiring of the mux and ring nodes. The whole ring is compared against spice/ring.spice with the netlists of its three leaf cells, and Netgen flattens `ring_taps` into it. `make layout-check` runs the same steps up to the LVS comparisons. Either fails on any DRC error, any LVS mismatch and any property error. It takes about 15 s. build/layout/ring.gds is the layout that signoff/ring.toml names.

The schematics carry the estimated wire loads as ideal capacitors (`Cw*`), which the drawn wiring replaces. Netgen in `make layout` ignores them through layout/lvs_setup.tcl, the kit's setup with the schematic's ideal capacitors left out. For the sign-off, `make layout` writes the netlists without those lines into build/lvs/.

The `sel` port of the ring has no connection inside the ring, so its pin is a lone metal2 patch below the bank row.

## Results

| Cell | Size (µm) | Area (µm²) | Magic DRC | Netgen LVS |
|---|---|---|---|---|
| `ring_stage` | 41.0 x 17.2 | 706 | 0 errors | match |
| `band_bank` | 21.0 x 26.65 | 560 | 0 errors | match |
| `ring_mux` | 73.2 x 134.0 | 9807 | 0 errors | match (164 devices, 94 nets) |
| `ring_taps` | 60.1 x 32.7 | 1968 | 0 errors | flattened into `ring` |
| `ring` | 181.9 x 163.4 | 29725 | 0 errors | match (50 devices and 43 nets at the top) |

The sign-off's DRC, LVS and extraction pass on the whole ring (ring.area_um2 = 29725). Its density and antenna rules are not run.

The node wiring below is every extracted capacitance on the node, to ground and to other nets, from the flat extraction of the ring (build/layout/ring_c.spice). The estimate is the schematic's wire load on the node plus the bank's 4 fF where the node has a bank.

| Node | Drawn (fF) | of which in the mux (fF) | Estimate (fF) |
|---|---|---|---|
| n0 | 66.8 | 29.6 | 10 (Cwn0 6) |
| nf | 66.8 | 29.8 | 10 (Cwnf 6) |
| fb | 55.6 | 16.9 | 14 (Cwfb 10) |
| n1 | 99.9 | | 12 (Cwn1 8) |
| nf1 | 37.4 (with XCnf1) | | 4 |
| p1 | 71.5 | | 7 (Cwp1 5, Cwpb 2) |
| cut | 33.8 | | 8 (Cwcut 8) |

Each bank adds 22.5 fF to its node, and each stage 9.7 fF on its input and 10.2 fF on its output. The rest of n1 is the `rst` riser in the mux, the metal4 line from stage 1's output across to it and up to the taps, and the taps' gates.

The drawn ring runs 25% to 26% slower than the schematic in the fastest band and 9% to 11% slower in the slowest, at tt, ss_hot and ff_cold (layout runs, run lz-extracted3, on the draw before stage 2's vss tie, which adds at most 0.3 fF to a ring node). At ss_hot the fastest band gives 729.2 MHz at vmid and 891.6 MHz at the top of vctrl, so drawn_range_high (800 MHz at the top of vctrl) holds with 11.5% to spare there, while the fastest band at vmid is 8.9% below 800 MHz.

## Sign-off

signoff/ring.toml judges the drawn ring alone. It includes the locked signoff/ring.limits.toml, lists `ring` with build/layout/ring.gds and its LVS schematic from build/lvs/, and runs the ring bench of the ledam configuration (benches/ring/ring.sp with ledam/ring_post.py) on the extracted ring, with the schematics of the blocks round it (bias, counter, reference buffer and output gate). Its locked row, drawn_range_high, needs `f_max_mhz` of at least 800 MHz at every corner. The configuration's own rows judge the band search (band bench) and the duty cycle (duty bench) on the extraction.

The band bench runs the ring with the real bias, counter, reference buffer and output gate, takes the free frequency of band 0 and band 15 at `vmid`, and prints BAND's count over 32 reference cycles (32 f / 100 MHz) as a share of target32 = 32 N. BAND keeps an end band while the count lies within 3/16 of target32, so `band_fast_reach` (band 0, N = 8) must be at least 0.8125 and `band_slow_reach` (band 15, N = 6) at most 1.1875.

| Corner | Band 0 at `vmid` (MHz) | `band_fast_reach` | Band 15 at `vmid` (MHz) | `band_slow_reach` |
|---|---|---|---|---|
| tt | 927.1 | 1.159 | 308.1 | 0.513 |
| ss_hot | 725.3 | 0.907 | 218.2 | 0.364 |
| ff_cold | 1243.8 | 1.555 | 463.9 | 0.773 |
| ss_cold (crossing) | 602.8 | **0.754** | 168.0 | 0.280 |

The figures are from the layout runs xb-band-signoff and xb-band-ss_cold. At ss_cold band 0 counts 192.9 against the 208 that BAND needs, so the band search ends in cal_fail and no clock comes out. The crossings of the drawn ring are in benches/crossings/ring-crossings.toml (Corner crossings, Drawn ring).

The duty bench runs the same circuit with the ring free and `vctrl` from a source. For 600, 700 and 800 MHz it finds the band that BAND keeps, from the bands' frequencies at `vmid`, sets `vctrl` within 0.3% of the target, and takes the mean duty cycle at out into 200 fF with the gate open. `duty_drawn_min` and `duty_drawn_max` must lie within 47% to 53%.

| Corner | `duty_drawn_min` (%) | `duty_drawn_max` (%) |
|---|---|---|
| tt | 49.36 | 49.60 |
| ss_hot | 47.59 | 49.21 |
| ff_cold | 51.29 | 51.48 |
| ss_cold (crossing) | 50.97 | **53.46** |

The figures are from the layout runs xb-duty3-signoff and xb-duty3-ss_cold. The duty cycle grows with `vctrl` within a band, and at ss_cold 800 MHz needs band 0 near 1.0 V.

The sign-off's DRC, LVS and extraction pass on this draw (`signoff run signoff/ring.toml --only drc,lvs,pex`). Its ring bench gives f_max_mhz = 1139 at tt and 1497 at ff_cold (whole run co-ring-signoff), and 886 at ss_hot (layout runs, run xb-ring-drawn-ss_hot). The bench's runs are sized for the schematic ring, and a run that ends with fewer than 14 rising edges of fb is run again longer, which the drawn ring needs at ss_hot. The open items are listed in signoff/pending.

The planted layout fault, tests/faults/fb_via_missing.patch, leaves out the via3 that joins the fb line to the mux's fb riser. On a patched copy of the tree, `make layout-check` stays clean in DRC and stops on Netgen's mismatch on fb, which the fault `fb_via_missing` of signoff/ledam.toml checks.
