# Layout runs

The ring is drawn by layout/ring.tcl and checked by layout/check.tcl and Netgen, both run by `make layout` (see the layout guide). Every run below was made in this worktree, one process at a time.

## Cells

| Step | Command | Result | Size |
|---|---|---|---|
| `ring_stage`, first draw | `make layout` (then by hand, the same scripts) | wiring at twice the device coordinates (note on box units) | |
| `ring_stage`, devices as subcells | as above | 55 Magic DRC errors: gate pad area met1.6, nwell and hvi spacing between the pfet pairs, nwell.4 (notes on gate pads and shared rings) | |
| `ring_stage`, pairs abutted | as above | 4 mcon.2 errors on the shared rings | |
| `ring_stage`, devices flattened, pairs 0.8 µm apart with an nwell bridge | as above | DRC 0 errors. LVS first unmatched (output straps not joined, then the schematic's Cw1 and Cw2), then matched with layout/lvs_setup.tcl | 41.0 x 17.2 µm |
| `band_bank`, columns 5.6 µm apart | as above | 9 capm.11 errors between bits (note on MIM spacing), LVS matched | 23.0 µm wide |
| `band_bank`, columns 6.4 µm apart, 1.4 µm margins, bar 3.15 µm above the last row | as above | DRC 0 errors, LVS matched | 26.7 x 26.65 µm |
| `band_bank`, bottom plates joined by a metal3 spine at a row pitch of 4.84 µm instead of merged | as above | node wiring 26.8 fF against 27.6 fF, 2.6 µm taller; not kept | |

## Partial ring

The top cell `ring` holds stage 1, stage 2, nf's stage copy, the banks of n0, n1, fb, nf and nf1, and XMG1 and XMG2, with the mux column left empty.

| Step | Command | Result |
|---|---|---|
| banks abutted without margins | `make layout` | 44 errors: capm.2a and capm.11 at the axis and between banks, nwell.2a between the two stage rows, overlapping via1 of the two stages on the shared rail |
| margins, stage 2's rail beside stage 1's | `make layout` | 7 errors: nwell.2a between XMG2 and stage 2, capm.11 between the top row and a riser's via3 on the bar |
| margins, rails offset, nwell strip | `make layout` | DRC 0 errors, 121.3 x 89.4 µm |
| sign-off DRC and LVS | `signoff run signoff/ring.toml --only drc,lvs -v` (log ly-p1-drc-lvs.log) | drc pass (KLayout deck and Magic), ring.area_um2 = 10843; lvs fails on 39 ideal capacitors in the schematic (note on ideal wire loads) |

## Node wiring

From `make layout`, the flat capacitance extraction of the partial ring (build/layout/ring_c.spice) read by layout/wire_caps.py. Each figure is the node's whole extracted capacitance, to ground and to other nets.

| Node | Drawn (fF) | To ground (fF) | Stage input and output (fF) | Bank (fF) | Top level (fF) | Schematic estimate (fF) |
|---|---|---|---|---|---|---|
| n0 | 40.49 | 7.54 | 11.04 | 27.57 | 1.9 | 6 + 4 |
| n1 | 51.16 | 8.78 | 11.04 + 10.67 | 27.57 | 1.9 | 8 + 4 |
| fb | 42.29 | 6.98 | 10.67 | 27.57 | 4.0 | 10 + 4 |
| nf | 40.19 | 7.38 | 11.04 | 27.57 | 1.6 | 6 + 4 |
| nf1 | 38.91 | 4.83 | 10.67 | 27.57 | 0.7 | 4 |

Within the stage, vp carries 12.71 fF (8.17 fF of it to vdd) and vn 7.57 fF, against the schematic's 2 fF each. Within the bank, the node has 13.59, 6.43, 2.83 and 1.50 fF to the bottom plates of bits 3 to 0 and 3.19 fF to vss. A single MIM unit extracted alone gives 1.19 fF between its plates beside the device, so most of the bank's share scales with the number of units.

## Speed with the drawn stage and bank

A scratch run compares the schematic ring with the same ring whose `ring_stage` and `band_bank` are replaced by their capacitance extractions (build/layout/ring_stage_c.spice and band_bank_c.spice). Everything else, the mux, the replica, the buffers and the top-level wire estimates, is still the schematic's. The decks are plain ngspice at ss_hot (ss, 1.71 V, 125 °C, res and cap high) with the ring bench's supplies, bias and loads, band 0 and band 15 at vmid (0.803 V) and at 1.25 V, the frequency taken over 12 periods of fb after 8. Run folder /work/dev/runs/ly-p1-speed (`ngspice -b schematic.sp`, `drawn.sp`, and `schematic_slow.sp`, `drawn_slow.sp` with 110 ns runs for band 15).

| Band, vctrl | Schematic (MHz) | Drawn stage and bank (MHz) | Change |
|---|---|---|---|
| 0, vmid | 983.6 | 824.3 | -16.2% |
| 0, 1.25 V | 1241.8 | 1059.2 | -14.7% |
| 15, vmid | 241.4 | 224.8 | -6.9% |
| 15, 1.25 V | 342.4 | 318.4 | -7.0% |

The fastest band at vmid keeps 3% above 800 MHz before the mux, its replica and the top-level wiring are drawn, so the drawn ring is expected to fall below 800 MHz at vmid at ss_hot. The locked row drawn_range_high takes the highest frequency of the bank, band 0 at the top of vctrl, which has 32% in hand here.
