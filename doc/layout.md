# Ring layout

The ring is drawn by one Magic Tcl script, layout/ring.tcl, for this block alone. The script places the kit's devices from the PCells of the kit's Magic device generator, flattens each into its cell, and routes with coordinates written in the script. It draws two leaf cells, `ring_stage` and `band_bank`, and the top cell `ring`, which places them.

![Drawn ring](ring-layout.png)

The picture shows the ring as drawn so far. It was made with

    $PYTHON_EXE layout/plot.py build/layout/ring.gds doc/ring-layout.png

## Floorplan

The mux, the `p1` replica, the cut and `acq` gates and the `ck` and `p2` buffers go in a 30 µm wide column on the axis of the ring (x = -15 to 15 µm). Stage 1 sits right of that column with its input towards the mux, and nf's stage copy is its mirror image on the left, so n0 and nf see the same wiring. Stage 2 sits upside down on top of stage 1, sharing its vdd rail, and is moved right so that its input line runs over stage 1's output.

The banks of n0, n1, nf and nf1 abut in a row under the stages, with the banks of n0 and nf mirrored about the axis. The bank of fb sits upside down above stage 2, so that n1 and fb reach their banks alike: each stage's output runs on metal3 straight into the metal4 bar of its bank. fb runs back to the mux on metal4 at the height of n0. The bias lines run through the stages and across the mux column on metal2, and metal3 risers join the lines of stage 2. The band lines run through the bank row and up the right side to the fb bank. The fine-control pair XMG1 and XMG2 sits right of stage 1 on the vpc and vctrl lines.

## Cells

`ring_stage` is 41.0 x 17.2 µm. The pfets are in the top row under the vdd rail, the nfets in the bottom row over the vss rail, each row in the order main-half resistor, main-half device, tuning-half device, tuning-half resistor and the two starving devices. The poly resistors lie along the row, so that the strap of each row runs straight through resistor, device and resistor. The gate lines (in, vpc, vbp, vctrl, vbn) run in a channel between the rows, and the output joins the two rows on metal3 just right of the last drain. Every device has its own guard ring, and the nwells of each pfet pair are bridged.

`band_bank` is 26.7 x 26.65 µm. The MIM units are in four columns (bit 3 in two, bit 2 in one, bits 1 and 0 in the last), the top plates are joined on metal4 into a bar along the top edge, and each bit's bottom plates are merged on metal3 and run down to their switch under the array. The band lines and vss run through the cell from edge to edge, so banks abut either way round.

Device fingers, which the PCells draw and LVS merges, are listed below where they differ from the schematic's single finger.

| Device | Schematic W/L (µm) | Drawn fingers |
|---|---|---|
| stage M1, M5 (pfet_01v8) | 9.6/0.15, 14.4/0.15 | 2 and 3 of 4.8 |
| stage M2, M6 (nfet_01v8_lvt) | 6/0.3, 9/0.3 | 2 and 3 of 3 |
| stage M3 (pfet_01v8_lvt) | 54/0.5 | 12 of 4.5 |
| stage M4 (pfet_01v8) | 9/1 | 2 of 4.5 |
| stage M7 (nfet_01v8) | 27/0.5 | 6 of 4.5 |
| bank M4 (nfet_01v8) | 5.5/0.15 | 2 of 2.75 |

## Running

    make layout

draws the cells into build/layout/ (never committed), checks each one with Magic's full rules, extracts it, runs Netgen LVS on `ring_stage` and `band_bank` against their netlists in build/xschem/, and prints the wiring of each node. The step fails on any DRC error or LVS mismatch. It takes a few seconds. build/layout/ring.gds is the layout that signoff/ring.toml names.

Netgen uses layout/lvs_setup.tcl, the kit's setup with the schematic's ideal capacitors left out. Those capacitors are the estimated wire loads, which the drawn wiring replaces. The sign-off's own LVS refuses them instead (see below).

## Results

| Cell | Size (µm) | Magic DRC | Netgen LVS | Sign-off DRC |
|---|---|---|---|---|
| `ring_stage` | 41.0 x 17.2 | 0 errors | match | not run alone |
| `band_bank` | 26.7 x 26.65 | 0 errors | match | not run alone |
| `ring`, without the mux and its neighbours | 121.3 x 89.4 (10843 µm²) | 0 errors | not compared | pass |

The node wiring below is every extracted capacitance on the node, to ground and to other nets, from the flat extraction of the partial ring. The estimate is the schematic's wire load on the node plus the bank's 4 fF.

| Node | Drawn (fF) | of which inside the bank | Estimate (fF) |
|---|---|---|---|
| n0 | 40.5 | 27.6 | 10 (Cwn0 6) |
| n1 | 51.2 | 27.6 | 12 (Cwn1 8) |
| fb | 42.3 | 27.6 | 14 (Cwfb 10) |
| nf | 40.2 | 27.6 | 10 (Cwnf 6) |
| nf1 | 38.9 | 27.6 | 4 |

Inside each bank, 24.4 fF of the 27.6 fF lies between the top plate and the bottom plates. Magic extracts about 1.2 fF beside each 23 fF MIM unit, so this part grows with the bank, not with the routing. A stage adds 11.0 fF on its input and 10.7 fF on its output. n0 and nf differ by 0.3 fF.

The mux, the replica and the buffers are not drawn yet, so n0 and nf lack the mux side of their wiring, fb lacks its end at the mux, and n1 lacks its taps.

With the drawn stage and bank in place of their schematics, and everything else still the schematic's with its estimates, the fastest band at ss_hot falls from 983.6 to 824.3 MHz at vmid and from 1241.8 to 1059.2 MHz at 1.25 V, and the slowest band from 241.4 to 224.8 MHz at vmid. The layout runs record the decks. The mux side is still to come, so you should expect the fastest band at vmid to end below 800 MHz at ss_hot, while drawn_range_high, which takes the top of vctrl, keeps a wide margin.

## Sign-off

signoff/ring.toml judges the drawn ring alone. It includes the locked signoff/ring.limits.toml, lists `ring` with build/layout/ring.gds and its schematic (spice/ring.spice with the netlists of `ring_mux`, `ring_stage` and `band_bank`), and runs the ring bench of the ledam configuration (benches/ring/ring.sp with ledam/ring_post.py) on the extracted ring, with the bias block's netlist included. Its one row, drawn_range_high, needs `f_max_mhz` of at least 800 MHz at every corner.

The configuration cannot pass yet. Its LVS stops on the 39 ideal capacitors (the estimated wire loads `Cw*`) in spice/ring.spice and in the netlists of `ring_mux`, `ring_stage` and `band_bank`, and the mux is not drawn. The open items are listed in signoff/pending.
