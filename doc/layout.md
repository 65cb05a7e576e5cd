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

The first four rows of `ring_mux` hold the analog part: nf's half mirrored left of the axis and n0's half right of it. The n0 and nf risers are fixed 10 µm either side of the axis and fb's on it, and the columns beside them and beside `rst` stay empty. These four nets take the tracks next to their rows. Inside the mux, n0 and nf differ by 0.6 fF. The reference branch and the fb branches are in the same row with the same orientation. The remaining rows hold the mutexes, flops and gates, n and p rows in turn. In these rows every device whose gate takes a sense net (n0s, nfb) sits next to the axis, nf's side left of it and n0's side in mirror order right of it, together with the detector's buffers, so that the two sides of each sense path carry nearly the same wiring (table below).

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
| `ring_mux` | 73.2 x 130.3 | 9536 | 0 errors | match (164 devices, 94 nets) |
| `ring_taps` | 60.1 x 32.7 | 1968 | 0 errors | flattened into `ring` |
| `ring` | 181.9 x 159.8 | 29052 | 0 errors | match (50 devices and 43 nets at the top) |

The sign-off's DRC, LVS and extraction pass on the whole ring (ring.area_um2 = 29052, run se-signoff). Its density and antenna rules are not run.

The node wiring below is every extracted capacitance on the node, to ground and to other nets, from the flat extraction of the ring (build/layout/ring_c.spice). The estimate is the schematic's wire load on the node plus the bank's 4 fF where the node has a bank.

| Node | Drawn (fF) | of which in the mux (fF) | Estimate (fF) |
|---|---|---|---|
| n0 | 67.2 | 30.0 | 10 (Cwn0 6) |
| nf | 66.4 | 29.3 | 10 (Cwnf 6) |
| fb | 56.7 | 17.9 | 14 (Cwfb 10) |
| n1 | 99.7 | | 12 (Cwn1 8) |
| nf1 | 37.4 (with XCnf1) | | 4 |
| p1 | 71.5 | | 7 (Cwp1 5, Cwpb 2) |
| cut | 34.3 | | 8 (Cwcut 8) |

Each bank adds 22.5 fF to its node, and each stage 9.7 fF on its input and 10.2 fF on its output. The rest of n1 is the `rst` riser in the mux, the metal4 line from stage 1's output across to it and up to the taps, and the taps' gates.

The sense nets lie inside the mux. Their wiring, from the mux's own extraction (build/layout/ring_mux_c.spice), is given below against the schematic's estimate. The sense inverters on n0 and nf are 1.8/4.5 µm, wide enough to swing n0s and nfb rail to rail from n0's and nf's reduced swing at every corner.

| Nets | n0 side (fF) | nf side (fF) | Estimate (fF) |
|---|---|---|---|
| n0s and nfb (won, late and early arbiters, detector buffer) | 34.8 | 34.4 | 35 (Cw14, Cw40) |
| n0q and nfq | 9.1 | 8.2 | none |
| `n0d` and `nfd` (inside the mux) | 10.7 | 9.7 | 10 (Cw26, Cw27, with the route to the detector) |
| n0h and nfh (late and early arbiters) | 23.9 | 20.5 | 0.5 (Cw20, Cw25) |

The drawn ring runs 25% to 26% slower than the schematic in the fastest band and 9% to 11% slower in the slowest, at tt, ss_hot and ff_cold (layout runs, run lz-extracted3, on the draw before stage 2's vss tie, which adds at most 0.3 fF to a ring node). At ss_hot the fastest band gives 729.2 MHz at vmid and 891.6 MHz at the top of vctrl, so drawn_range_high (800 MHz at the top of vctrl) holds with 11.5% to spare there, while the fastest band at vmid is 8.9% below 800 MHz.

The wider sense inverters of the current draw slow the drawn ring by 1.2% in band 2 at tt, from 803.4 to 793.9 MHz in the whole top level (layout sweeps, sense paths).

## Sign-off

signoff/ring.toml judges the drawn ring alone. It includes the locked signoff/ring.limits.toml, lists `ring` with build/layout/ring.gds and its LVS schematic from build/lvs/, and runs the ring bench of the ledam configuration (benches/ring/ring.sp with ledam/ring_post.py) on the extracted ring, with the bias block's netlist included. Its one row, drawn_range_high, needs `f_max_mhz` of at least 800 MHz at every corner.

The sign-off's DRC, LVS and extraction pass on this draw (`signoff run signoff/ring.toml --only drc,lvs,pex`). On the draw before the sense change its ring bench gave f_max_mhz = 1139 at tt and 1497 at ff_cold, and it has not been run on this draw. At ss_hot the bench's runs are too short for the extracted ring (10 to 11 periods of band 0 against the 13 that its post needs), so the post gives no figure there, while the waveforms show 886.0 MHz in band 0 at 1.25 V (layout runs, run lz-spec-preview). The open items are listed in signoff/pending.

The `sense` bench of signoff/ring.toml runs the whole `ledam` top level on the extracted ring, with the schematics of the other blocks (ledam/drawnbench.py). The reference is 100 MHz from 50 Ω with 100 ps edges, every control input is driven through 500 Ω, and `out` drives 200 fF. It chooses its band by the controller's band rule from free runs at vmid.

| Bench | Setting | Rows |
|---|---|---|
| `sense` | ring free (inj_en and cp_en low, counter running, gate open), vctrl from a source within 0.3% of 600, 700 and 800 MHz, falls of n0d and nfd counted in each of 24 fb periods | detector_edges_min at least 1, detector_edges_max at most 1 |

A corner takes about 5 minutes on two cores. On this draw both rows are met at tt, ss_hot and ff_cold, with one fall of n0d and of nfd in every fb period at each ratio (layout sweeps, runs se-sense-tt, se-sense-ss_hot and se-sense-ff_cold).

The planted layout fault, tests/faults/fb_via_missing.patch, leaves out the via3 that joins the fb line to the mux's fb riser. On a patched copy of the tree, `make layout-check` stays clean in DRC and stops on Netgen's mismatch on fb, which the fault `fb_via_missing` of signoff/ledam.toml checks.
