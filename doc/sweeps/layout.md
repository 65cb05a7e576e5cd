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
| `ring_stage`, output straps moved to the channel side, so the metal3 joint is 9.65 µm long instead of 12.65 | as above | DRC 0 errors, LVS matched, output wiring 10.63 to 10.17 fF | 41.0 x 17.2 µm |
| `band_bank`, each unit's own bottom-plate contact erased, columns of one bit 4.1 µm apart and of different bits 4.8 µm | as above | DRC 0 errors, LVS matched, node wiring 27.57 to 22.48 fF, bottom plates to ground 12.4 to 10.2 fF | 21.0 x 26.65 µm |

## Partial ring

The top cell `ring` holds stage 1, stage 2, nf's stage copy, the banks of n0, n1, fb, nf and nf1, and XMG1 and XMG2, with the mux column left empty.

| Step | Command | Result |
|---|---|---|
| banks abutted without margins | `make layout` | 44 errors: capm.2a and capm.11 at the axis and between banks, nwell.2a between the two stage rows, overlapping via1 of the two stages on the shared rail |
| margins, stage 2's rail beside stage 1's | `make layout` | 7 errors: nwell.2a between XMG2 and stage 2, capm.11 between the top row and a riser's via3 on the bar |
| margins, rails offset, nwell strip | `make layout` | DRC 0 errors, 121.3 x 89.4 µm |
| sign-off DRC and LVS | `signoff run signoff/ring.toml --only drc,lvs -v` (log ly-p1-drc-lvs.log) | drc pass (KLayout deck and Magic), ring.area_um2 = 10843; lvs fails on 39 ideal capacitors in the schematic (note on ideal wire loads) |
| sign-off DRC of the current draw | `signoff run signoff/ring.toml --only drc` (log ly-p1-drc2.log) | drc pass |
| sign-off DRC and LVS after the takeover merge, with XCnf1 | `signoff run signoff/ring.toml --only drc,lvs` (log ly-p2-drc-lvs.log) | drc pass; lvs open on 49 ideal capacitors in the schematic |
| XCnf1 (MIM 5.4 x 5.4 µm on nf1, from the takeover's ring) left of the nf1 bank | `make layout` | first at a via of nf's stage on the vss rail (3 errors: via1 partly over a subcell's via), then moved clear of the stage's taps: DRC 0 errors; nf1 wiring 33.36 to 37.47 fF |

## Node wiring

From `make layout`, the flat capacitance extraction of the partial ring (build/layout/ring_c.spice) read by layout/wire_caps.py. Each figure is the node's whole extracted capacitance, to ground and to other nets.

| Node | Drawn (fF) | To ground (fF) | Stage input and output (fF) | Bank (fF) | Top level (fF) | Schematic estimate (fF) |
|---|---|---|---|---|---|---|
| n0 | 34.12 | 7.01 | 9.69 | 22.48 | 1.9 | 6 + 4 |
| n1 | 44.52 | 8.13 | 9.69 + 10.17 | 22.48 | 2.2 | 8 + 4 |
| fb | 36.97 | 6.69 | 10.17 | 22.48 | 4.3 | 10 + 4 |
| nf | 33.81 | 6.85 | 9.69 | 22.48 | 1.6 | 6 + 4 |
| nf1 | 33.36, 37.47 with XCnf1 | 4.56 | 10.17 | 22.48 | 0.7 | 4 |

The first draw joined every device's gate contacts on both sides of its channel and gave 11.04 fF on a stage input (40.49 fF on n0). Devices longer than 0.26 µm now take their gate only from the side facing the gate line, with the far contacts covered but not joined, which saves 1.31 fF on each input.

Within the stage, vp carries 12.62 fF (8.28 fF of it to vdd) and vn 7.46 fF, against the schematic's 2 fF each. Within the bank, the node has 10.49, 4.98, 2.35 and 1.25 fF to the bottom plates of bits 3 to 0 and 3.30 fF to vss, and the bottom plates have 4.27, 2.41, 1.35 and 2.18 fF to ground. A single MIM unit extracted alone gives 1.19 fF between its plates beside the device.

## Speed with the drawn stage and bank

A scratch run compares the schematic ring with the same ring whose `ring_stage` and `band_bank` are replaced by their capacitance extractions (build/layout/ring_stage_c.spice and band_bank_c.spice). Everything else, the mux, the replica, the buffers and the top-level wire estimates, is still the schematic's. The decks are plain ngspice at ss_hot (ss, 1.71 V, 125 °C, res and cap high) with the ring bench's supplies, bias and loads, band 0 and band 15 at vmid (0.803 V) and at 1.25 V, the frequency taken over 12 periods of fb after 8. Run folder /work/dev/runs/ly-p1-speed (`ngspice -b schematic.sp`, `drawn.sp`, and `schematic_slow.sp`, `drawn_slow.sp` with 110 ns runs for band 15).

| Band, vctrl | Schematic (MHz) | First draw (MHz) | Change | Current draw (MHz) | Change |
|---|---|---|---|---|---|
| 0, vmid | 983.6 | 824.3 | -16.2% | 844.9 | -14.1% |
| 0, 1.25 V | 1241.8 | 1059.2 | -14.7% | 1083.2 | -12.8% |
| 15, vmid | 241.4 | 224.8 | -6.9% | 227.4 | -5.8% |
| 15, 1.25 V | 342.4 | 318.4 | -7.0% | 321.9 | -6.0% |

The first draw is the stage with both gate rows joined and the output straps on the rail side, and the bank 26.7 µm wide with the units' own contacts (run ly-p1-speed). The current draw is run ly-p1-speed2, the same decks on the extractions of this commit. The fastest band at vmid keeps 5.6% above 800 MHz before the mux, its replica and the top-level wiring are drawn, so the drawn ring is expected to fall below 800 MHz at vmid at ss_hot. The locked row drawn_range_high takes the highest frequency of the bank, band 0 at the top of vctrl, which has 35% in hand here.

## Speed on the takeover ring

After the takeover mux landed, the same comparison ran at the three corners on the ring of main (the takeover mux, nf's stage copy with XCnf1, the window replica driving the window devices). Each deck holds the ring bench's supplies, bias and loads, band 0 and band 15 at vmid and at 1.25 V, with the frequency over 12 periods of fb after 8 (60 ns runs for band 0, 110 ns for band 15). The drawn variant replaces `ring_stage` and `band_bank` by their capacitance extractions from `make layout` at commit 283ecb9; the mux, the replica, the buffers and the top-level wire estimates stay the schematic's. Run folder /work/dev/runs/ly-p2-hybrid (`ngspice -b schematic_CORNER.sp` and `drawn_CORNER.sp`, one at a time).

| Corner | Band, vctrl | Schematic (MHz) | Drawn stage and bank (MHz) | Change |
|---|---|---|---|---|
| tt | 0, vmid (0.845 V) | 1257.0 | 1076.5 | -14.4% |
| tt | 0, 1.25 V | 1547.4 | 1350.5 | -12.7% |
| tt | 15, vmid | 343.6 | 320.9 | -6.6% |
| tt | 15, 1.25 V | 473.7 | 442.8 | -6.5% |
| ss_hot | 0, vmid (0.803 V) | 991.0 | 846.9 | -14.5% |
| ss_hot | 0, 1.25 V | 1209.8 | 1054.3 | -12.9% |
| ss_hot | 15, vmid | 240.3 | 226.1 | -5.9% |
| ss_hot | 15, 1.25 V | 337.4 | 316.9 | -6.1% |
| ff_cold | 0, vmid (0.887 V) | 1665.6 | 1441.1 | -13.5% |
| ff_cold | 0, 1.25 V | 2006.7 | 1766.1 | -12.0% |
| ff_cold | 15, vmid | 518.7 | 485.8 | -6.3% |
| ff_cold | 15, 1.25 V | 684.6 | 643.9 | -5.9% |

The drawn stage and bank alone take 13.5% to 14.5% from the fastest band at vmid, nearly all of the 15% that the plan leaves for extraction, and the mux side is not drawn yet. At ss_hot the fastest band keeps 5.9% above 800 MHz at vmid and 31.8% at 1.25 V, where drawn_range_high is judged.

A further run at ss_hot raises the schematic's mux-side wire estimates to what the drawn stage suggests, since the mux is not drawn yet: Cwn0 and Cwnf from 6 to 15 fF and Cwfb from 10 to 20 fF, in a copy of spice/ring.spice in the run folder, with the drawn stage and bank as above (run /work/dev/runs/ly-p2-muxload, `ngspice -b drawn_ss_hot.sp`). The fastest band then gives 805.1 MHz at vmid and 1008.8 MHz at 1.25 V, so a mux drawn as densely as the stage would leave the fastest band at vmid 0.6% above 800 MHz at ss_hot. Keeping 5% there would take about 4.5% more speed in band 0 from the ring itself (stage drive, or less fixed load in the fastest band), beyond what the layout of the stage and bank has already given back.

## Takeover mux

`ring_mux` is drawn in rows of single devices with metal2 channels (see the layout guide). Each step below is `make layout`, or the same scripts run by hand on a scratch copy.

| Step | Result | Size |
|---|---|---|
| 12 rows of at most about 46 µm, one track a net, metal3 spines right of the rows | 208 DRC errors (nwell.2a, hvi.5), since the p rows' nwell was not drawn, then 15 at a row end; with the nwell drawn to the last device's well, DRC 0 errors and LVS matched with 8 property errors: wide devices drawn narrower (note on part widths) | 166.4 x 273.6 µm |
| part widths in floating point | 619 DRC errors in a scratch folder that still held the last draw's cell, which the script loaded and drew over; clean in an empty folder | |
| part widths in floating point, in an empty folder | DRC 0 errors, LVS matched without property errors; n0 36.9 fF and nf 35.5 fF inside the mux | 166.4 x 273.6 µm |
| nets that do not overlap share a track, one riser column a net near its drops, upright resistors, rows of about 70 µm | DRC 0 errors, LVS matched | 72.5 x 128.6 µm |
| the n bias row below the n injection row | n0 36.9 to 35.8 fF, fb 20.5 to 17.5 fF | 72.5 x 128.6 µm |
| analog rows centred on one axis, n0 and nf risers fixed 10 µm either side of it, fb on it, shared nets carried to the top edge | DRC 0 errors, LVS matched; n0 38.0 fF, nf 36.7 fF, fb 23.1 fF | 73.2 x 131.3 µm |
| n0, nf, fb and rst take the tracks next to their rows | n0 38.0 to 30.9 fF, nf 36.7 to 31.1 fF, fb 23.1 to 19.1 fF | |
| rst's riser stops at the n1 line instead of the top edge (with the taps moved, see below) | unchanged inside the mux | 73.2 x 132.7 µm |
| the rows of the rst-gated devices first among the logic rows | n1 on the ring 101.96 to 109.25 fF, nf on the ring 68.10 to 70.58 fF; not kept | 73.2 x 136.2 µm |
| columns beside the n0, nf, fb and rst risers kept free | n0 30.15 fF, nf 29.81 fF, fb 16.99 fF; n1 on the ring 101.96 to 100.46 fF | 73.2 x 134.8 µm |
| shared risers stop at their crossing lines (see below) | n0 29.60 fF, nf 29.81 fF, fb 16.91 fF | 73.2 x 134.0 µm |

## Whole ring

| Step | Command | Result |
|---|---|---|
| mux on the axis, taps above it, replica bank above the taps, stages 42 µm from the axis | `make layout` | 30 DRC errors: the replica bank's XCp1 drawn at 2 µm by the PCell (note on the MIM minimum), a bit's bottom plate over the p1 riser (note on the replica riser), metal3 minimum area at the supply stacks |
| XCp1 drawn from its layers, units kept 1.9 µm from the p1 and vss risers, metal3 pads on the stacks | `make layout` | DRC 0 errors; LVS port errors on `sel`, which has no connection in the schematic, and on n0, nf, n1 and nf1, which were labelled as pins |
| `sel` pin patch, n0, nf, n1 and nf1 labelled as nets | `make layout` | DRC 0 errors, LVS matched (50 devices and 43 nets at the top, with `ring_taps` flattened), 175.3 x 206.6 µm (36220 µm²) |
| sign-off DRC of the whole ring | `signoff run signoff/ring.toml --only drc` (log /work/dev/runs/lz-drc.log) | drc pass (no violation; density and antenna rules not run) |
| taps moved above the fb bank, n1 up beside it, shared nets on metal4 lines above the taps' lower edge | `make layout` | DRC 0 errors; LVS first merged n1 and fb, since the n1 line rose through the fb bank's bar, then, with n1 rising right of the bank, reported property errors on MPB1 and MPB2, since the band lines reached the taps in reverse order; both fixed, LVS matched |
| shared risers stop at their crossing lines, p1, cut and en no longer carried to the bottom | `make layout` | DRC 0 errors, LVS matched, 181.9 x 163.4 µm (29725 µm²); n1 99.73 fF, p1 81.42 to 71.51 fF, cut 52.49 to 33.76 fF |
| sign-off DRC and LVS of this draw | `signoff run signoff/ring.toml --only drc,lvs` (log /work/dev/runs/lz-drc-lvs.log) | drc pass, ring.area_um2 = 29725; lvs open on the 49 wire-estimate capacitors |
| sign-off LVS and extraction in a scratch copy of the tree whose spice/ring.spice and build/xschem netlists have their `Cw*` lines deleted | `signoff run signoff/ring.toml --only lvs,pex` in /tmp (the project's files unchanged) | Netgen matched, but lvs failed: a device of stage 2 at (78.395, 30.565) reached vss only through the substrate, since stage 2's vss rail and the fb bank's had no metal path to the rest of vss |
| stage 2's vss rail joined on metal4 to the mux's vss riser | `make layout`, then the same scratch run | DRC 0 errors, Netgen matched; in the scratch copy lvs and pex pass (ring.wiring_fF = 2302) |
| sign-off DRC of the current draw | `signoff run signoff/ring.toml --only drc` (log /work/dev/runs/lz-drc2.log) | drc pass |
| sign-off DRC, LVS and extraction after merging the LVS schematic without the wire estimates (build/lvs) | `signoff run signoff/ring.toml --only drc,lvs,pex` (log /work/dev/runs/lz-drc-lvs-pex.log) | drc, lvs and pex pass, ring.area_um2 = 29725 |
| layout fault: tests/faults/fb_via_missing.patch applied to a copy of the tree | `patch -p1 < tests/faults/fb_via_missing.patch; make layout` in the copy | DRC 0 errors; LVS fails on fb (44 nets against 43, the mux's fb split from stage 2's output), so `make layout` stops |

From `make layout`, the flat capacitance extraction of the ring (build/layout/ring_c.spice) read by layout/wire_caps.py gives the node wiring below, for the first whole draw and the current one. In the flat extraction n0, nf and cut carry the mux's names (xmux/n0, xmux/nf, xmux/cut).

| Node | First draw (fF) | Before the vss tie (fF) | Current draw (fF) | To ground, current (fF) | Schematic estimate (fF) |
|---|---|---|---|---|---|
| n0 | 75.14 | 66.70 | 66.80 | 20.39 | 6 + 4 |
| nf | 73.77 | 66.78 | 66.78 | 19.79 | 6 + 4 |
| fb | 61.62 | 55.35 | 55.63 | 11.33 | 10 + 4 |
| n1 | 113.43 | 99.73 | 99.94 | 26.53 | 8 + 4 |
| nf1 | 37.39 | 37.39 | 37.39 | 8.87 | 4 |
| p1 | 76.70 | 71.51 | 71.54 | 10.41 | 5 + 2 |
| cut | 57.57 | 33.76 | 33.76 | 7.60 | 8 |

## Speed of the extracted ring

The whole ring is replaced by its flat capacitance extraction from `make layout` (ring_c.spice in each run folder, wrapped under the schematic's pin order as ring_extracted.spice). The decks are those of run ly-p2-hybrid with the ring's netlists swapped for the extraction: the ring bench's supplies, bias and loads, band 0 and band 15 at vmid and at 1.25 V, the frequency over 12 periods of fb after 8 (60 ns runs for band 0, 110 ns for band 15). The schematic figures are run ly-p2-hybrid, whose netlists are the same as this draw's.

| Run | Draw | Command |
|---|---|---|
| /work/dev/runs/lz-extracted | first whole draw (n0 75.1 fF, n1 113.4 fF) | `ngspice -b extracted_ss_hot.sp` and `extracted_tt.sp`, two at a time |
| /work/dev/runs/lz-extracted2 | tracks next to the rows, taps above the fb bank, free columns beside the fast risers (n0 67.2 fF, n1 100.5 fF) | `ngspice -b extracted_ss_hot.sp`; tt stopped to keep to one process, then left for the next draw |
| /work/dev/runs/lz-extracted3 | the draw before stage 2's vss tie (n0 66.7 fF, n1 99.7 fF) | `./run.sh` (`ngspice -b extracted_CORNER.sp` for ss_hot, tt and ff_cold, one at a time) |

| Corner | Band, vctrl | Schematic (MHz) | First draw (MHz) | Before the vss tie (MHz) | Change |
|---|---|---|---|---|---|
| ss_hot | 0, vmid (0.803 V) | 991.0 | 675.2 | 729.2 | -26.4% |
| ss_hot | 0, 1.25 V | 1209.8 | 831.3 | 891.6 | -26.3% |
| ss_hot | 15, vmid | 240.3 | 212.6 | 218.5 | -9.1% |
| ss_hot | 15, 1.25 V | 337.4 | 293.8 | 301.3 | -10.7% |
| tt | 0, vmid (0.845 V) | 1257.0 | 863.1 | 933.0 | -25.8% |
| tt | 0, 1.25 V | 1547.4 | 1068.6 | 1147.0 | -25.9% |
| tt | 15, vmid | 343.6 | 301.0 | 309.7 | -9.9% |
| tt | 15, 1.25 V | 473.7 | 410.9 | 421.7 | -11.0% |
| ff_cold | 0, vmid (0.887 V) | 1665.6 | | 1252.5 | -24.8% |
| ff_cold | 0, 1.25 V | 2006.7 | | 1506.8 | -24.9% |
| ff_cold | 15, vmid | 518.7 | | 467.3 | -9.9% |
| ff_cold | 15, 1.25 V | 684.6 | | 612.4 | -10.5% |

Run lz-extracted2 gave 712.5, 871.1, 216.8 and 299.1 MHz at ss_hot in the same order.

The draw before the vss tie loses 25% to 26% in the fastest band and 9% to 11% in the slowest, against 13.5% to 14.5% and 6% with only the stage and bank drawn. The difference is the drawn mux, taps and top-level wiring, which put 55 to 100 fF on the ring nodes where the schematic estimates 10 to 14 fF. At ss_hot band 0 at the top of vctrl, where drawn_range_high is judged, gives 891.6 MHz, 11.5% above 800 MHz. The fastest band at vmid gives 729.2 MHz at ss_hot, 8.9% below 800 MHz.

## Sign-off ring bench on the extraction

The sign-off's own ring bench ran on this draw in a scratch copy of the tree whose spice/ring.spice and build/xschem netlists have their `Cw*` lines deleted, so that its LVS and extraction pass (`signoff run signoff/ring.toml --only lvs,pex,spec -j 1 --out /work/dev/runs/lz-spec-preview`, log /work/dev/runs/lz-spec-preview.log, 37 minutes). lvs and pex pass there.

| Corner | f_max_mhz | f_vmid_fast_mhz | f_vmid_slow_mhz |
|---|---|---|---|
| tt | 1139 | 924.1 | 308.3 |
| ss_hot | not given | not given | not given |
| ff_cold | 1497 | 1239 | 465 |

At ss_hot the bench's post stops on band 0 at 0.45 V with "11 rising edges of fb, the ring did not oscillate". The ring does oscillate there. The bench sizes its runs to hold 14 periods of the schematic ring at ss_hot, and the extracted ring is about 26% slower, so band 0's runs hold 10 to 11 rising edges against the 13 that the post needs. Read from the same waveforms over their last six periods, band 0 gives 564.5 MHz at 0.45 V, 723.8 MHz at vmid and 886.0 MHz at 1.25 V, and band 15 gives 218.0 MHz at vmid and 300.4 MHz at 1.25 V. The tt and ff_cold figures agree with run lz-extracted3 within 1%.

## First whole sign-off run of the drawn ring

Commit 8d808ee is the draw before stage 2's vss tie.

`signoff run signoff/ring.toml` (run co-ring-signoff, on the draw of commit 8d808ee with the lvs schematic written without the wire-load estimates by `make layout`) passed drc, lvs and pex. The ring bench on the sign-off's extraction gave f_max_mhz 1139 at tt and 1497 at ff_cold (drawn_range_high met), and f_vmid_fast_mhz 924.1 and 1239. At ss_hot the bench's post stopped: band 0 at vctrl 0.45 V gave 11 rising edges of fb, two short of the 13 the post needs, because the runs are sized for the schematic's speed. The spec stage took 864 s.

## Detector senses and loop on the extracted ring

The sense bench runs the whole `ledam` top level with the sign-off's extraction of the ring and the other blocks' schematics, the ring free (inj_en and cp_en low, counter running, gate open into 200 fF) and vctrl from an ideal source. It chooses each ratio's band by the controller's band rule from runs at vmid, sets vctrl within 0.3% of 600, 700 and 800 MHz by secant steps, and counts the falls of n0d and nfd in each of 24 fb periods after 10 ns. Every run was made with `signoff sim signoff/ring.toml sense --corner CORNER` on the draw of main at commit 35c8eaa, two ngspice processes at a time.

| Corner | Run | Bands (N = 6, 7, 8) | vctrl (V) | n0d falls per fb period | nfd falls per fb period | Time |
|---|---|---|---|---|---|---|
| tt | xa-sense-tt | 4, 3, 1 | 0.8281, 0.8627, 0.8103 | 0, 0, 0 | 1, 1, 0 | 293 s |
| ss_hot | xa-sense-ss_hot | 2, 0, 0 | 0.8380, 0.7750, 0.9224 | 0, 0, 0 | 1, 0, 0 | 291 s |

At tt, n0d never falls at any ratio and nfd stays between 1.69 and 1.83 V at 800 MHz. The first sense inverters' outputs swing 0.89 to 1.62 V (n0s) and 0.64 to 1.75 V (nfb) at 800 MHz from n0 and nf swinging 0.14 to 1.44 V and 0.25 to 1.34 V, so the second inverters never pull n0q and nfq up. At ss_hot n0d is dead at every ratio too, and nfd stays between 1.64 and 1.73 V at 700 and 800 MHz. detector_edges_min reads 0 and detector_edges_max 1 at both corners.

At tt the band rule gives band 1 at N = 8 (834.7 MHz at vmid, 0.845 V, against 744.6 MHz in band 2), so the bench runs band 1 at 0.810 V.

## Sense paths

The detector's edges `n0d` and `nfd` and the arbiters come from the mux's sense inverters on n0 and nf (note on the drawn sense wiring). Each run below is a scratch deck of the whole `ledam` top level (spice/ledam.spice with every block from build/xschem) whose `ring` is the flat extraction from `make layout`, wrapped under the schematic's pin order. The ring runs free: the reference is held low, `inj_en` and `cp_en` are low, vctrl is held by a source, the gate is open into 200 fF, and every control is driven through 500 ohm. A run lasts 25 or 30 ns with a step of 1/100 of the N = 8 output period, and the swings and falls are read after 15 ns. The decks are written by /work/dev/runs/se-lib/sedeck.py (`python3 sedeck.py NAME --corner C --band B --vctrl V --ring EXTRACTION`), one ngspice at a time, each in /work/dev/runs/se-NAME.

| Run | Extraction | Corner, band, vctrl | fb (MHz) | `n0d` (V) | `nfd` (V) |
|---|---|---|---|---|---|
| se-free-tt-b2, se-orig-free-tt-b2 | before the change (n0s 63.2 fF, nfb 30.0 fF) | tt, 2, 0.901 V | 803.4 | 1.80 to 1.81, no fall | 1.00 to 1.82, no fall |
| se-free-sscold-b0-orig | before the change | ss_cold, 0, 1.0 V | 800.4 | 1.71, no fall | 1.69 to 1.73, no fall |
| se-free-tt-big3 | before the change, the four sense devices three times as wide | tt, 2, 0.901 V | 798.2 | -0.02 to 1.85, every cycle | -0.01 to 1.85, every cycle |
| se-free-sscold-b0-big3 | as above | ss_cold, 0, 1.0 V | 792.5 | -0.05 to 1.79, every cycle | -0.03 to 1.77, every cycle |
| se-free-sscold-b0-big2 | before the change, sense devices twice as wide | ss_cold, 0, 1.0 V | 796.6 | 1.68 to 1.73, no fall | 1.50 to 1.79, no fall |
| se-free-tt-buf1_2 | before the change, two inverters (1/2.5 and 2/5 µm) between each sense and its long net | tt, 2, 0.901 V | 805.2 | -0.03 to 1.86, every cycle | -0.02 to 1.85, every cycle |
| se-fix1-free-tt-b2 | senses 1.8/4.5 µm, consumers first grouped at the axis (n0s 34.0 fF, nfb 38.4 fF, nfh 37.4 fF) | tt, 2, 0.901 V | 795.2 | -0.02 to 1.85, every cycle | -0.01 to 1.84, every cycle |
| se-fix1-free-sscold-b0 | as above | ss_cold, 0, 1.0 V | 789.5 | -0.04 to 1.77, every cycle | -0.03 to 1.76, every cycle |
| se-B-free-sscold-b0, se-B-free-ffcold-b0 | buffered senses (not kept, see below) | ss_cold, 0, 1.0 V and ff_cold, 0, 0.9 V | 794.8, 1264.6 | every cycle | every cycle |

The first grouping of the consumers put the late arbiter's nfh input right of the axis and made nfh 37.4 fF, so the late and early arbiters were placed across the axis too. The kept draw has n0s 34.8 fF and nfb 34.4 fF (n0h 23.9 fF, nfh 20.5 fF).

A buffered sense was also drawn: 1.2/3 µm senses on a local net, then inverters of 0.84/2.1 and 2.4/6 µm driving n0s and nfb, with the buffers beside the senses in the analog rows. The local nets came out at 15.4 and 13.7 fF, since each sense's nfet and pfet lie in different rows, n0 and nf grew by 1.5 and 0.3 fF, and fb by 2.2 fF. On the schematic with those loads, the window bench at tt (run se-after2) stopped in the race, since `won` did not fall at any reference timing of its coarse race in band 0. The buffers add two gate delays to the arbiter's inputs ahead of the latch that `ckw` clocks, which is the likely cause, but the run was not probed further. That draw was dropped.

### Free drawn ring over corners

The kept draw (senses 1.8/4.5 µm, loads mirrored at the axis) ran free at each corner in bands 0 to 7 at vctrl 0.9 V and in band 0 at 1.25 V (`./matrix2.sh EXTRACTION mA CORNER` in /work/dev/runs/se-lib, runs se-mA-CORNER-bB-vV, 25 ns each). At tt band 7 was not run. The last column counts the falls of `n0d` and `nfd` against fb's rising edges over the same 10 ns, allowing for the one edge that the window's end can split.

| Corner | Runs | fb (MHz) | `n0d` low / high, worst (V) | `nfd` low / high, worst (V) | Edges |
|---|---|---|---|---|---|
| tt | 8 | 561.0 to 1134.1 | -0.02 / 1.85 | -0.01 / 1.83 | every cycle |
| ss_hot | 9 | 405.7 to 882.4 | -0.01 / 1.75 | -0.01 / 1.74 | every cycle |
| ff_cold | 9 | 719.7 to 1489.7 | -0.01 / 1.94 | -0.01 / 1.92 | every cycle |
| ss_cold | 9 | 335.3 to 878.7 | -0.03 / 1.77 | -0.03 / 1.76 | every cycle |
| ff_hot | 9 | 660.6 to 1201.2 | -0.01 / 1.75 | -0.01 / 1.74 | every cycle |
| ss_hot_rc_low | 9 | 481.1 to 910.4 | -0.01 / 1.75 | -0.01 / 1.74 | every cycle |
| ff_cold_rc_high | 9 | 598.5 to 1434.8 | -0.01 / 1.93 | -0.01 / 1.92 | every cycle |

The bands run at ff_cold and ff_hot stop at 719.7 and 660.6 MHz, above the 600 MHz of N = 6, where the senses have more time than in any run here.

The sign-off's DRC, LVS and extraction pass on the kept draw (`signoff run signoff/ring.toml --only drc,lvs,pex -j 1`, log /work/dev/runs/se-signoff/drc-lvs-pex.log), with ring.area_um2 = 29052.

The sense bench of signoff/ring.toml (`signoff sim signoff/ring.toml sense --corner C -j 2`, runs se-sense-tt, se-sense-ss_hot and se-sense-ff_cold) ran on the kept draw at the three sign-off corners. It gives one fall of `n0d` and of `nfd` in every fb period at N = 6, 7 and 8, so detector_edges_min and detector_edges_max are met at each.

| Corner | Bands (N = 6, 7, 8) | vctrl (V) | `n0d` and `nfd` falls per fb period |
|---|---|---|---|
| tt | 4, 3, 1 | 0.8373, 0.8708, 0.8194 | 1 in every period |
| ss_hot | 2, 0, 0 | 0.8470, 0.7830, 0.9380 | 1 in every period |
| ff_cold | 9, 7, 5 | 0.8727, 0.8853, 0.8854 | 1 in every period |

### Closed loop on the drawn ring

The filed case on the kept draw: tt, N = 8, band 2, trim 8, cp_gain 11, vctrl started at 0.901 V, the reference from 50 ohm with 100 ps edges, `ring_en`, `cnt_rst_n`, `inj_en` and `cp_en` rising 0.5 ns after a reference edge, `acq` high for 300 ns, `gate_en` high from 340 ns, 1 µs in all (`python3 sedeck.py A-loop-tt-n8 --mode loop --stop 1e-6 ...`, run se-A-loop-tt-n8, 1472 s). Output edges are counted per reference cycle on `out`, and the static error is that of the loop bench (ledam.measure) over the cycles after the gate opens.

| Figure | Value |
|---|---|
| rising edges of `out` per reference cycle, 360 ns to 1 µs | 8 in every cycle (64 cycles) |
| vctrl at 100, 300, 500 and 1000 ns | 0.9126, 0.9094, 0.9075, 0.9070 V |
| static error per cycle, first and last | -85.3 ps, -71.7 ps (settled from 800 ns) |
| lock_error_ps over the last 10 cycles | 71.72 |
| fb's rise against the reference's rise at `ref` | -88.4 ps in each of the last 10 cycles |

Before the change the same case ran away, with vctrl falling from 0.91 to 0.44 V and 5 to 6 edges per reference cycle (the filed case). The loop now holds N edges, but 71.7 ps from the tie with the trim at its preset, since the detector's balance on the schematic moved with the senses (see the window bench below).

### Schematic benches before and after

Both ran with `signoff sim signoff/ledam.toml BENCH --corner tt`, before the change (run se-base, default workers) and after it (runs se-after1 for the window and se-after3 for the ring, `-j 1` with LEDAM_WORKERS=1).

| Row | Before | After |
|---|---|---|
| window_narrow_min | 3.18% | 3.177% |
| window_narrow_max | 3.844% | 3.834% |
| window_acq | 8.357% | 8.313% |
| won_tie | -25.25 ps | +88.96 ps |
| ref_kick | 0.873 ps | 0.86 ps |
| natural_shift | 25.254 ps | 88.961 ps |
| injection_share | 0.833 | 0.849 |
| hold_stretch | 23.303% | 23.314% |
| detector_offset | -23.74 ps | +17.61 ps |
| late_threshold, late_inside, early_threshold, early_inside | not measured | not measured |
| ring f_max_mhz | 1547 | 1525 |
| ring_vmid_fast | 1257 MHz | 1239 MHz |
| ring_vmid_slow | 343.7 MHz | 342.2 MHz |
| ring f_min_mhz | 247.8 | 246.6 |
| ring power_mw | 3.298 | 3.47 |

won_tie and natural_shift, both missed before, are now 3.5 times as far out. At the `won` flip `n0` now falls 57 to 183 ps after its natural edge, against 28 to 104 ps before (race lines of the two window logs). The likely cause is the heavier load on each sense, which changes how much earlier a sense answers the reference's steep `n0` edge than nf's slow one (note on the sense slope). This was not probed further. The detector's balance moved with it and now meets detector_offset at tt.

The window bench at ss_hot and ff_cold on the kept draw (`signoff sim signoff/ledam.toml window --corner C -j 1` with LEDAM_WORKERS=1, the two corners side by side, runs se-after4/window-ss_hot and se-after4/window-ff_cold) stopped at its 15-minute limit in the race, so won_tie, the late and early rows, injection_share and detector_offset have no figure there. The figures it printed before the race are below, against runs tc-w3 and tc-w6 of the window sweeps.

| Figure | ss_hot before (tc-w3) | ss_hot after | ff_cold before (tc-w6) | ff_cold after | Limit |
|---|---|---|---|---|---|
| W, least and largest (%) | 3.17, 3.76 | 2.97, 3.77 | 3.44, 4.14 | 3.40, 4.12 | 2 to 6 |
| W with acq, least (%) | 9.40 | 9.40 | 8.09 | 8.02 | at least 8 |
| hold-off stretch, largest (%) | 23.08 | 23.09 | 20.33 | 20.33 | at most 25 |
| reference kick (ps) | 0.630 | 0.525 | 0.554 | 0.519 | at most 1 |
| nf against the natural edge in the window (ps) | +7.31 | +5.67 | -4.60 | -4.23 | |

The loop bench at ff_cold on the kept draw (`signoff sim signoff/ledam.toml loop --corner ff_cold -j 2`, run se-after5/loop-ff_cold) no longer meets lock_corners or spur there. The trim runs to its end, code 0, because `won` now falls 174.5 ps after fb, and the loop settles 65.25 ps from the tie. The same bench at tt was stopped unfinished to keep to the time box.

| Row at ff_cold | Before (run tc-L4) | After (run se-after5) | Limit |
|---|---|---|---|
| lock_corners (ps) | 9.08 | 65.25 | at most 20 |
| spur (dBc) | -42.18 | -25.62 | at most -35 |
| detector_gain | 0.630 | 0.825 | 0.96 to 1.04 |
| power (mW) | 6.51 | 6.76 | at most 12 |

