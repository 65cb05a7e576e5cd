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
| ff_cold | xa-sense-ff_cold | 9, 7, 5 | 0.8676, 0.8792, 0.8806 | 1, 1, 1 | 1, 1, 1 | 534 s, one process |

At tt, n0d never falls at any ratio and nfd stays between 1.69 and 1.83 V at 800 MHz. The first sense inverters' outputs swing 0.89 to 1.62 V (n0s) and 0.64 to 1.75 V (nfb) at 800 MHz from n0 and nf swinging 0.14 to 1.44 V and 0.25 to 1.34 V, so the second inverters never pull n0q and nfq up. At ss_hot n0d is dead at every ratio too, and nfd stays between 1.64 and 1.73 V at 700 and 800 MHz. detector_edges_min reads 0 and detector_edges_max 1 at both corners. At ff_cold both nodes switch rail to rail in every fb period, with n0s swinging 0.63 to 1.64 V at 800 MHz, and both rows are met.

At tt the band rule gives band 1 at N = 8 (834.7 MHz at vmid, 0.845 V, against 744.6 MHz in band 2), so the bench runs band 1 at 0.810 V.

The loop_drawn bench closes the loop at N = 8 on the same top level. It chooses the band by the band rule, sets vctrl within 0.3% of 800 MHz with the ring free, and then runs 1 µs from that vctrl with trim 8 and cp_gain 11, with ring_en, cnt_rst_n, inj_en and cp_en rising 0.5 ns after a reference edge, acq high for 300 ns and gate_en from 340 ns. Every run was made with `signoff sim signoff/ring.toml loop_drawn --corner CORNER -j 1 --out /work/dev/runs/RUN` on the same draw.

| Corner | Run | Band | vctrl start, end (V) | Out edges per reference cycle, last 300 ns | Static error (ps) | n0d falls, last 300 ns | Time |
|---|---|---|---|---|---|---|---|
| tt | xa-loop-tt | 1 | 0.8103, 0.8216 | 8 to 8 | 191.2 | 0 | 802 s |
| ss_hot | xa-loop-ss_hot | 0 | 0.9224, 0.9336 | 8 to 8 | 131.8 | 0 | 806 s, one process |
| ff_cold | xa-loop-ff_cold | 5 | 0.8806, 0.8817 | 8 to 8 | 88.8 | 240 | 1365 s (1254 s in the closed loop) |
| tt, band 2 forced (`LEDAM_LOOP_BAND=2`) | xa-loop-tt-band2 | 2 | 0.9036, 0.4258 | 5 to 6 | 4398 | 67 | 773 s, one process |
| tt, `--schematic` (the ring's LVS schematic, without wire estimates) | xa-loop-tt-schematic | 4 | 0.8272, 0.8223 | 8 to 8 | 44.9 | | 758 s, one process |

In the band that the rule gives, the loop keeps 8 edges in every reference cycle at tt and ss_hot, but injection alone holds it there. vctrl rises by 11 mV in the first 100 ns and then stays within 0.5 mV, and n0d never falls. Eight output periods fall 191 ps (tt) and 132 ps (ss_hot) short of the reference period, so the window cycle is stretched by that much in every reference cycle, and the static error is 191.2 ps and 131.8 ps. At tt, band 1 gives 834.7 MHz at vmid and band 2 744.6 MHz, so the rule keeps band 1. With band 2 forced, vctrl falls from 0.904 V to 0.426 V and the output ends with 5 or 6 edges a reference cycle, which is the runaway at tt. At that speed n0d switches again.

At ff_cold n0d and nfd switch in every cycle and the loop settles by 400 ns, with vctrl at 0.8817 V and the output 540.7 ps after the buffered reference within 1 ps. Eight output periods at each cycle's median period still fall 81 to 89 ps short of the reference period, so the ring runs 0.9% fast and the window cycle is stretched by the difference, which the static error counts.

The benches as committed repeat these figures at tt (run xa-sense-tt2, 507 s on one process, and run xa-loop-tt2, 1157 s beside it). In the loop's last 300 ns n0d falls 0 times and nfd 2 times per reference cycle.

The same benches on the ring's LVS schematic, which has no wire estimates (`--schematic -j 1`, one process each), show what the benches give where the senses work. The sense bench (run xa-sense-tt-schematic, 313 s) chooses bands 7, 6 and 4, and n0d and nfd fall once in every fb period at every ratio, both rows met. The loop keeps 8 edges with a static error of 44.9 ps. The loop runs with the trim at its reset code 8 and without the GAIN, PHASE and TRIM stages, so its static error is printed but judged by no row.

A check with acq high, the controller's level during BAND and FREQ, gave the same band frequencies at tt (834.7 and 744.6 MHz in bands 1 and 2 at vmid, run xa-acq, `ngspice -b run.sp` in acq_band1 and acq_band2), so the band runs keep acq low.

The ring bench was run again at tt with the other blocks' schematics in the configuration's [spice] include (`signoff sim signoff/ring.toml ring --corner tt -j 1 --out /work/dev/runs/xa-ring-tt`). It gives f_max_mhz 1139, f_vmid_fast_mhz 924.1 and f_vmid_slow_mhz 308.3, as in run lz-spec-preview.

## Band search and duty cycle on the extraction

The band bench of signoff/ring.toml (ledam/bandbench.py) runs on the sign-off's extraction of the drawn ring, with the real bias, counter, reference buffer and output gate into 200 fF. It takes each end band's free frequency at `vmid` over 16 periods of fb after 60 ns and gives BAND's count over 32 reference cycles as 32 f / 100 MHz. The sign-off corners were run with

    signoff sim signoff/ring.toml band --corner tt,ss_hot,ff_cold -j 1 --out /work/dev/runs/xb-band-signoff

and ss_cold with

    signoff sim benches/crossings/ring-crossings.toml band --corner ss_cold -j 1 --out /work/dev/runs/xb-band-ss_cold

| Corner | `vmid` (V) | Band 0 (MHz) | Count, N = 8 | `band_fast_reach` | Band 15 (MHz) | Count, N = 6 | `band_slow_reach` | Time (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.8450 | 927.1 | 296.7 | 1.159 | 308.1 | 98.6 | 0.513 | 167 |
| ss_hot | 0.8026 | 725.3 | 232.1 | 0.907 | 218.2 | 69.8 | 0.364 | 162 |
| ff_cold | 0.8875 | 1243.8 | 398.0 | 1.555 | 463.9 | 148.4 | 0.773 | 277 |
| ss_cold | 0.8025 | 602.8 | 192.9 | **0.754** | 168.0 | 53.8 | 0.280 | 119 |

BAND keeps band 0 for N = 8 down to a count of 208 (0.8125 of 256). At ss_cold the count of 192.9 falls 63.1 short against the 48 allowed, so BAND raises cal_fail there. The other corners pass both ends. The times were taken beside four to six other simulations on the machine.

## Ring bench sized by count

benches/ring/ring.sp now runs a band again, longer, when a run ends with fewer than 14 rising edges of fb, and keeps the stretch for every later run (note on the drawn ring's run length). The ledam configuration's ring bench was run at tt before and after the change, and the drawn ring's bench at ss_hot after it.

| Run | Command | Result | Time |
|---|---|---|---|
| xb-ring-ledam-tt-before | `signoff sim signoff/ledam.toml ring --corner tt -j 1 --out /work/dev/runs/xb-ring-ledam-tt-before` | f_min_mhz 247.8, f_max_mhz 1547, f_vmid_fast_mhz 1257, f_vmid_slow_mhz 343.7, overlap_pct 82.86, band_step_pct 14.35 | 415 s |
| xb-ring-ledam-tt-after | the same, with the changed deck | every figure the same and the waveform files byte for byte the same, no run repeated | 519 s, beside more simulations |
| xb-ring-drawn-ss_hot | `signoff sim signoff/ring.toml ring --corner ss_hot -j 1 --out /work/dev/runs/xb-ring-drawn-ss_hot` | band 0 at 0.45 V had 11 rising edges and ran again 1.36 times as long, and the later runs kept that stretch; f_max_mhz 886 (drawn_range_high met), f_vmid_fast_mhz 723.5, f_vmid_slow_mhz 218.3, f_min_mhz 164.6, overlap_pct 78.7, band_step_pct 13.59 | 912 s |

At ss_hot the drawn ring also gives fine_down_pct 22.09, fine_up_pct 22.45, K_rel at `vmid` of 0.964 to 1.486 /V, ck duty 45.37% to 49.31% and 2.658 mW.

## Free-running duty cycle on the extraction

The duty bench of signoff/ring.toml (ledam/freeduty.py) runs the same circuit with injection off and the reference held low. For each target it measures bands at `vmid` until BAND's choice is clear, sets `vctrl` within 0.3% of the target, and takes the mean duty cycle at out over 8 periods. Every `vctrl` trial starts the ring from its operating point and waits 60 ns. The sign-off corners were run with

    signoff sim signoff/ring.toml duty --corner tt,ss_hot,ff_cold -j 1 --out /work/dev/runs/xb-duty3-signoff

and ss_cold with

    signoff sim benches/crossings/ring-crossings.toml duty --corner ss_cold -j 1 --out /work/dev/runs/xb-duty3-ss_cold

| Corner | 600 MHz: band, `vctrl` (V), duty (%) | 700 MHz | 800 MHz | Time (s) |
|---|---|---|---|---|
| tt | 4, 0.827, 49.60 | 3, 0.858, 49.42 | 1, 0.808, 49.36 | 566 |
| ss_hot | 2, 0.835, 47.66 | 0, 0.771, 47.59 | 0, 0.916, 49.21 | 541 |
| ff_cold | 10, 0.903, 51.48 | 7, 0.876, 51.29 | 5, 0.876, 51.36 | 1125 |
| ss_cold | 0, 0.800, 50.97 | 0, 0.895, 51.80 | 0, 0.998, **53.46** | 456 |

The duty cycle grows with `vctrl` in a band. At ss_cold band 0 must run at 800 MHz with `vctrl` near 1.0 V, well above `vmid` (0.8025 V), and the duty cycle there misses the 53% limit. The single pulses lie within about 0.1 points of the mean at 50 steps a period.

Earlier versions of the bench gave the runs below, which are not used.

| Run | Version | Result |
|---|---|---|
| xb-duty-ss_cold | search within 1% of the target, single pulses judged | 53.76% widest pulse at 807 MHz |
| xb-duty2-ss_cold | search within 0.3%, mean judged, band nearest each target from the ends' frequencies alone | 50.97%, 51.80% and 53.46% at 600, 700 and 800 MHz, all in band 0 as now |
| (folder not kept) | the same, at tt | stopped in the `vctrl` search, since the secant took band 1's predicted frequency at `vmid` as a measured point and turned round |
| xb-duty-signoff-predicted | bands from the ends' frequencies alone, predicted point kept out of the secant | tt 49.35% to 49.59%; at ss_hot 600 MHz fell in band 1 at 0.729 V (46.73%), where BAND keeps band 2; ff_cold stopped |

## Speed of band 0 at ss_cold

These runs use a scratch script outside the project (/work/dev/runs/sp-tools/speed.py, `speed.py CORNER FOLDER --ring ring_c.spice`). It builds the free-ring deck of ledam/clockdeck.py (bias, ring, ck stand-ins, output gate into 200 fF) around the flat extraction of `make layout`, wrapped under the schematic's pins, with a corner header from the kit's continuous models. Band 0 is read at `vmid` over 16 periods of fb after 30 ns at 50 steps a period, `vctrl` is then stepped until band 0 lies within 0.2% of 800 MHz, and the duty cycle of `out` is read over 10 periods at 100 steps a period. On the draw before this change the script reads 54.15% where the whole top level read 53.63%, so its duty figures compare draws with each other and are not the duty row's figure.

| Run | Draw | Band 0 at `vmid` (MHz) | Count, N = 8 | Duty at 800 MHz (%) | `n1`, `ck` duty (%) |
|---|---|---|---|---|---|
| sp-base | before this change | 604.2 | 193.3 | 54.15 | 51.30, 51.47 |
| sp-l1 | n1-gated taps devices together round the n1 column right of the fb bank | 611.1 | 195.5 | 54.38 | 51.48, 51.69 |
| sp-l3 | n1 riser between the mux and the fb bank, n1-gated and cut devices beside it, free tracks beside fast nets (kept) | 618.5 | 197.9 | 53.68 | 51.06, 51.01 |

The draw of sp-l1 moved the cut inverter away from the mux, which lengthened cut (33.8 to 40.0 fF) and raised the duty cycle, so it was not kept. With a free track beside each fast net's track (mux 134.0 to 138.9 µm high), n0 falls by 1.0 fF and fb by 0.5 fF. The draws below, each on that of sp-l3, were not kept.

| Run | Change | Wiring | Result |
|---|---|---|---|
| sp-l4 | fb's metal4 line at y = 6.2 µm instead of 12 µm | fb 54.9 to 58.1 fF | |
| sp-l5 | fb from the fb bank's bar across the mux on metal4 | fb 54.9 to 55.5 fF | |
| sp-l6 | the stage's input line 0.3 µm further from vpc | n0 65.8 to 65.5 fF, n1 88.1 to 87.8 fF | duty at 800 MHz 53.074% against 53.001% in the duty bench at ss_cold (runs sp-duty6-ss_cold, sp-duty-ss_cold) |
| sp-l7 | two free columns either side of each fast net's riser | mux 138.9 to 144.5 µm high, n0 +0.2 fF, fb -0.2 fF, nf -1.0 fF | n0 and nf 0.9 fF apart |

### Where band 0 loses its speed

Each variant edits the capacitors of the flat extraction of the named draw (run folder, `ring_*.spice`).

| Run | Change to the extraction | Band 0 at `vmid` (MHz) |
|---|---|---|
| sp-base | 20 fF added on n0, n1, fb | 566.3, 586.6, 586.7 |
| sp-base | every capacitor on n0, n1, fb halved | 665.0, 648.2, 625.1 |
| sp-base | every capacitor on n0, n1 and fb removed | 914.4 |
| sp-l3 | couplings between the ring nodes and their banks' bottom plates removed | 619.8 |
| sp-l3 | bottom plates' capacitance to ground removed | 659.9 |

`n0`, which the mux drives, costs twice as much per femtofarad as `n1` or `fb`. In band 0 the switches are off and the bottom plates follow the node through the MIM, so the node's coupling to them costs almost nothing, while their 10.2 fF to ground acts in full.

### Fine-control bias, not taken

XMG1 and XMG2 set how hard vpc starves the p side. Narrowing XMG2 (or widening XMG1) speeds every band. The schematic runs are in sp-xmg (`speed.py ff_cold FOLDER --ring schematic --band 15 --no-duty`).

| Run | Change | Band 0 at `vmid`, ss_cold (MHz) | Duty at 800 MHz (%) | Band 15 at `vmid`, ff_cold, schematic (MHz) |
|---|---|---|---|---|
| sp-l3 | XMG2 0.84 to 0.6 µm | 637.3 | 53.32 | 535.7 (518.1 as drawn) |
| sp-l2 | XMG2 0.5 µm | 641.8 | 53.82 | |
| sp-l2 | XMG2 0.42 µm | 651.1 | 53.73 | |
| sp-l2 | XMG2 0.42 µm, XMG1 0.84 µm | 688.8 | 53.56 | |

The draw of sp-l2 is that of sp-l1 with the free tracks, and was not run without the change. Only XMG2 at 0.6 µm keeps ring_vmid_slow (540 MHz at ff_cold) on the schematic, and it leaves band 0 short of 208 counts. vpc's generator sets most of the ring's flicker noise, so the change would also need the noise, window and duty benches at every corner, and it was not taken.

### Crossings on the draw of sp-l3

`speed.py CORNER FOLDER --ring ring_c.spice --auto-band` in run sp-x3, two at a time. The band is the one nearest 800 MHz at `vmid` with 1/f taken linear in the code between bands 0 and 15, as the duty bench chooses it. Passives are high with ss devices, nominal with tt and low with ff.

| Devices | Supply (V) | Temperature (°C) | Band 0 at `vmid` (MHz) | Band 15 at `vmid` (MHz) | Band | Duty at 800 MHz (%) |
|---|---|---|---|---|---|---|
| ss | 1.71 | -40 | 618.5 | 169.4 | 0 | **53.68** |
| ss | 1.71 | 125 | 747.3 | 220.3 | 0 | 48.33 |
| ss | 1.89 | -40 | 877.0 | 248.6 | 1 | 51.53 |
| ss | 1.89 | 125 | 929.1 | 284.6 | 1 | 47.41 |
| tt | 1.71 | -40 | 767.3 | 237.4 | 0 | 51.87 |
| tt | 1.71 | 125 | 892.1 | 297.9 | 1 | 47.72 |
| tt | 1.89 | -40 | 1058.2 | 342.0 | 2 | 51.09 |
| tt | 1.89 | 125 | 1086.3 | 375.0 | 3 | 47.91 |
| ff | 1.71 | -40 | 960.1 | 338.1 | 2 | 51.68 |
| ff | 1.71 | 125 | 1061.0 | 400.4 | 3 | 48.58 |
| ff | 1.89 | -40 | 1283.9 | 472.0 | 5 | 51.27 |
| ff | 1.89 | 125 | 1264.4 | 490.4 | 6 | 49.31 |

The duty cycle falls with temperature at every supply, by 3.3 to 6.3 points from -40 to 125 °C.

### Sign-off runs on the draw of sp-l3

| Run | Command | Result |
|---|---|---|
| sp-l3c | `make layout` | DRC 0 errors in every cell, LVS matched for the cells and the whole ring, ring 181.66 x 168.34 µm (30582 µm²), mux 73.21 x 138.85 µm, taps 60.11 x 36.94 µm |
| sp-drc-lvs-pex | `signoff run signoff/ring.toml --only drc,lvs,pex` (log /work/dev/runs/sp-drc-lvs-pex.log) | drc, lvs and pex pass, ring.area_um2 = 30582 |
| sp-band-ss_cold | `signoff sim benches/crossings/ring-crossings.toml band --corner ss_cold -j 1 --out /work/dev/runs/sp-band-ss_cold` | band 0 617.17 MHz, count 197.49, band_fast_reach 0.771 (missed); band 15 169.4 MHz, band_slow_reach 0.282 |
| sp-band-signoff | `signoff sim signoff/ring.toml band --corner tt,ss_hot,ff_cold -j 1 --out /work/dev/runs/sp-band-signoff` | band_fast_reach 1.189, 0.930, 1.596; band_slow_reach 0.519, 0.367, 0.782 (band 0 at 951.43, 744.18 and 1276.4 MHz, band 15 at 311.39, 220.38 and 469.3 MHz) |
| sp-ring-tt | `signoff sim signoff/ring.toml ring --corner tt --out /work/dev/runs/sp-ring-tt` | f_max_mhz 1166 (drawn_range_high met), f_min_mhz 228.3, f_vmid_fast_mhz 947.8, overlap 81.6%, band step 12.35%, ck duty 47.67% to 51.59% |
| sp-ring-ff_cold | `signoff sim signoff/ring.toml ring --corner ff_cold --out /work/dev/runs/sp-ring-ff_cold` | f_max_mhz 1531 (drawn_range_high met), f_min_mhz 326.9, f_vmid_fast_mhz 1271, overlap 86.65%, band step 10.56%, ck duty 49.34% to 53.86% |
| sp-ring-ss_hot | `signoff sim signoff/ring.toml ring --corner ss_hot -j 1 --out /work/dev/runs/sp-ring-ss_hot`, with the ring bench sized by count | stopped at 20 minutes in band 12, beside six to eight other simulations; no figure |
| sp-top | `speed.py ss_hot ss_hot --ring ring_c.spice --vctrl 1.25` | band 0 at 1.25 V gives 913.9 MHz at ss_hot |

### Duty bench on the draw of sp-l3

The duty bench (ledam/freeduty.py, the same file as now) was run on a scratch copy of the tree in /tmp, with its bench added to signoff/ring.toml before the bench came into this tree, so that the figures come from the sign-off's extraction of this draw. Each run is `signoff sim CONFIG duty --corner CORNER -j 1 --out /work/dev/runs/RUN`, with benches/crossings/ring-crossings.toml for the crossings.

| Run | Corner | 600 MHz (%) | 700 MHz (%) | 800 MHz (%) | Bands |
|---|---|---|---|---|---|
| sp-duty-ss_cold | ss_cold | 51.079 | 51.560 | **53.001** | 0, 0, 0 |
| sp-duty-ss_hv_hot | ss, 1.89 V, 125 °C | 47.608 | 47.999 | 47.605 | 4, 3, 1 |
| sp-duty-tt | tt | 49.635 | 49.558 | 49.848 | 5, 3, 2 |
| sp-duty-ss_hot | ss_hot | 47.314 | 47.742 | 48.535 | 2, 1, 0 |
| sp-duty-ff_cold | ff_cold | | | | stopped at 20 minutes after 800 and 700 MHz (bands 5 and 7, `vctrl` 0.864 and 0.865 V) |

On the draw before this change the same bench gave 53.46% at 800 MHz at ss_cold (run xb-duty3-ss_cold), so the change takes 0.46 points off, and the row still misses by 0.001 points there. At ss_hot the least duty cycle falls from 47.59% to 47.31%, since 600 MHz now lies lower in band 2 (`vctrl` 0.814 V against 0.835 V).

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


### won's own sense pair, not kept

In this draw (branch wt-won, commit d441519) `won` read n0 and nf through its own 0.6/1.5 µm inverters (M241 to M244), placed in the first logic rows on either side of its latch, and the 1.8/4.5 µm senses drove only the detector's buffers and the late and early arbiters. `make layout` was clean in Magic DRC and Netgen LVS on that draw (run wn-A-layout, which holds the log, both extractions and the script that sums the sense nets). The mux grows from 73.21 x 135.85 to 73.21 x 142.86 µm and the ring to 181.67 x 172.35 µm (31309 µm²). The wiring below is every extracted capacitance on the net in the mux's own extraction, before the change (run wn-base-layout, the draw of co-stage-layout) and after it.

| Net | Before (fF) | After (fF) |
|---|---|---|
| n0, nf | 29.05, 28.23 | 38.36, 38.49 |
| n0w, nfw | | 7.43, 7.53 |
| n0s, nfb | 35.72, 35.46 | 31.21, 32.64 |
| n0q, nfq | 9.40, 8.49 | 9.24, 10.37 |
| n0h, nfh | 24.15, 21.27 | 25.64, 24.44 |
| p1 (in the mux) | 27.48 | 28.72 |
| n0, nf, p1, n1 in the flat ring | 66.27, 65.24, 63.34, 87.64 | 75.99, 75.57, 64.52, 88.77 |

The n0 and nf risers reached the won senses in the logic rows, which costs 9.3 fF on each. Left to the placer, n0w's riser fell beside p1's (2.8 fF between them) and nfw's beside the latch node b (3.6 fF), and nf's longer riser ran beside nfb's (5.4 fF). Fixing n0w and nfw alone moved p1, n0q and nfq far from their devices (p1 35.4 fF, n0q 19.8 fF), so that draw fixed the columns of n0w, nfw, n0s, nfb, n0q, nfq, p1, vctrl and vbn.

Each run below is `signoff sim CONFIG BENCH --corner C -j 1 --out /work/dev/runs/RUN`, with signoff/ledam.toml for the schematic and signoff/ring.toml for the drawn ring. The B, C, D and F runs are scratch copies of the tree, on the schematic with the same wire loads unless said. B, C and D change the sizes of the won senses (0.42/0.15 µm nfet and 1.6/0.35 µm low-threshold pfet as in the nfh sense for B1, 0.42/1.5 µm for B2, 0.84/1.5 µm for C, 0.9/2.25 µm for D).

| Run | Bench, corner | Figures |
|---|---|---|
| wn-A-window-tt | window, tt | won_tie and natural_shift 53.88 ps (won falls 6.5 to 33.8 ps before the natural n0 edge, next fb edge +10.90 to +53.88 ps), detector_offset -28.81 ps, alpha 0.851, W 3.182% to 3.827%, with acq 8.29%, hold stretch 23.33%, reference kick 0.858 ps; early rises 83.0 and 71.0 ps after the flip in bands 0 and 3 only, late never; 474 s |
| wn-A-window-ss_hot | window, ss_hot | won_tie and natural_shift 79.39 ps, alpha 0.808, W 2.983% to 3.774%, with acq 9.405%, hold stretch 23.10%, reference kick 0.508 ps; the detector gives no balance in band 1, so detector_offset has no figure; early rises 95.1 ps after the flip in band 0 only; 449 s |
| wn-A-window-ff_cold | window, ff_cold | won_tie and natural_shift 34.14 ps, detector_offset -15.43 ps (met), alpha 0.851, W 3.383% to 4.113%, with acq 7.993% (missed, 8.023% in the whole run ci-final2), hold stretch 20.33%, reference kick 0.521 ps; early rises 55.4 and 60.0 ps after the flip in bands 0 and 6 only; 567 s |
| wn-A-loop-tt | loop, tt | band 3, won falls 139.8 ps after fb and the detector with the pump balances at 170.2 ps, so the trim runs to its end (15) and is predicted to balance at 151.1 ps; cp_gain 21, lock_error_ps 82.76, spur -23.64 dBc, detector gain 0.815, alpha 0.990, power 5.39 mW; 836 s |
| wn-A-loop-ff_cold | loop, ff_cold | band 7, won falls 139.4 ps after fb and the detector with the pump balances at 149.0 ps, trim 11, cp_gain 15, lock_error_ps 44.52, spur -29.00 dBc, detector gain 0.824, alpha 0.955, power 6.80 mW; 860 s |
| wn-A-sense-tt | sense (drawn), tt | bands 4, 2 and 1 at N = 6, 7 and 8, one fall of n0d and of nfd in every fb period; detector_edges_min and detector_edges_max met |
| wn-A-sense-ss_hot | sense (drawn), ss_hot | bands 2, 0 and 0 at N = 6, 7 and 8 (vctrl 0.8578, 0.7963, 0.9630 V), one fall of n0d and of nfd in every fb period; met |
| wn-A-sense-ff_cold | sense (drawn), ff_cold | bands 9, 7 and 5 at N = 6, 7 and 8 (vctrl 0.8771, 0.8893, 0.8922 V), one fall of n0d and of nfd in every fb period; met |
| wn-A-loop_drawn-tt | loop_drawn (drawn), tt | band 1, vctrl 0.8308 V at 801.1 MHz free, 8 out edges and 8 falls of n0d and nfd in every reference cycle of the last 300 ns, vctrl 0.8327 V at the end (16.5 mV of drift), lock_error_ps 110.82 at trim 8; 832 s |
| wn-A-loop_drawn-ss_hot | loop_drawn (drawn), ss_hot | band 0, vctrl 0.9630 V at 799.5 MHz free, 8 out edges and 8 falls of n0d and nfd in every reference cycle of the last 300 ns, vctrl 0.9724 V at the end (17.1 mV of drift), lock_error_ps 113.11 at trim 8; 782 s |
| wn-A-loop_drawn-ff_cold | loop_drawn (drawn), ff_cold | band 5, vctrl 0.8922 V at 802.2 MHz free, 8 out edges and 8 falls of n0d and nfd in every reference cycle of the last 300 ns, vctrl 0.8907 V at the end (19.9 mV of drift), lock_error_ps 78.88 at trim 8; 963 s |
| wn-A-band-tt | band (drawn), tt | band 0 at vmid 903.5 MHz (band_fast_reach 1.129), band 15 305.1 MHz (0.508); 156 s |
| wn-A-band-ss_cold | band (drawn, benches/crossings/ring-crossings.toml), ss_cold | band 0 at vmid 578.1 MHz, count 185 against 208, band_fast_reach 0.723 (missed); band 15 165.9 MHz (0.276); 192 s |
| wn-B1-window-tt, wn-B2-window-tt | window, tt | race not measured: `won` stays low at every reference timing of the coarse race in band 0, although n0 crosses 0.75 V 48 ps before nf in the earliest run; 317 and 285 s |
| wn-C-window-tt | window, tt | won_tie 64.70 ps, detector_offset -17.85 ps, alpha 0.837; 505 s |
| wn-D-window-tt | window, tt | won_tie 41.79 ps (next fb edge -5.72 to +41.79 ps), detector_offset -53.72 ps, alpha 0.852; 567 s |
| wn-D-loop-tt, wn-D-loop-ff_cold | loop, tt and ff_cold | won falls 139.8 and 139.4 ps after fb as with the 0.6/1.5 µm pair, trim 15 and 11, lock_error_ps 83.38 and 44.98, spur -23.57 and -28.91 dBc, detector gain 0.819 and 0.830; `won` rises in windows 2 to 9 and then no more |
| wn-F-window-tt | window, tt, the detector's first inverters (M172 to M175) on n0w and nfw, with 11 fF on each | race not measured: `won` stays low at every reference timing of the coarse race in band 0; 334 s |

Against won on the widened senses (runs se-after1, co-m-window-ss_hot, co-m-loop-sch-tt and se-after5), the won tie moves from +88.96 to +53.88 ps at tt and from +129.88 to +79.39 ps at ss_hot, the loop's static error from 91.15 to 82.76 ps at tt and from 65.25 to 44.52 ps at ff_cold, and the spur from -22.69 to -23.64 dBc at tt and from -25.62 to -29.00 dBc at ff_cold. At ff_cold the window bench's tie is +34.14 ps, against 55.66 ps in the whole run ci-final2, and W with acq falls to 7.993%, just under its 8%. None is back to its figure before the senses were widened (-25.25 and +28.54 ps, 26.65 and 9.08 ps, -33.38 and -42.18 dBc). The detector still reads the wide senses, so at tt its balance lies 30.4 ps after the won flip, beyond the trim's reach, and detector_offset at tt goes from +17.61 ps (met) to -28.81 ps. The extra 9.3 fF on n0 in the mux takes band 0 at vmid 4.0% lower at tt (903.5 against 941.6 MHz, run co-m-band-tt) and 4.8% lower at ss_cold (578.1 against 607.4 MHz, run co-m-band-ss_cold). A lower trip point of the won senses (C) moves the tie further out, and a higher one (B1, B2) stops `won` altogether. A wider pair (D) brings the window bench's tie in to 41.79 ps but moves the detector's balance further from the flip, and in the loop bench `won` falls at the same injection timing as with the 0.6/1.5 µm pair, so the static error and spur stay where they are. Of the pairs tried, the 0.6/1.5 µm one was the best. D was also drawn (run wn-D-layout), clean, with n0w and nfw at 7.77 and 7.80 fF and the mux the same size. A weaker nfet in the pair (B2), or the detector's inverters on n0w and nfw (F), leaves `won` low in every race, which was not probed further.

The draw was not kept. It leaves won_tie, lock_typical, lock_corners and spur far from their figures before the widening, turns detector_offset at tt and window_acq at ff_cold from met to missed, and its 9.3 fF on n0 takes band_fast_reach at ss_cold from 0.759 to 0.723, where BAND already finds no band for 800 MHz. The ring stays on the widened senses, with `won` set by n0s against nfb.

## Crossings of the drawn ring

The band and duty benches ran at the other nine crossings of benches/crossings/ring-crossings.toml, one crossing at a time on each of two cores. The figures are in the crossings guide (Drawn ring).

| Run | Command | Result |
|---|---|---|
| xb-band-crossings | `signoff sim benches/crossings/ring-crossings.toml band --corner ss_hv_cold,ss_hv_hot,ff_hot,ff_lv_cold,ff_hv_hot,tt_lv_cold,tt_lv_hot,tt_hv_cold,tt_hv_hot -j 1 --out /work/dev/runs/xb-band-crossings` | both rows met at every crossing, band_fast_reach 0.930 at tt_lv_cold the least, 152 to 234 s a crossing |
| xb-duty-crossings-a | `signoff sim benches/crossings/ring-crossings.toml duty --corner ss_hv_hot,ff_hot,ss_hv_cold,ff_lv_cold,ff_hv_hot -j 1 --out /work/dev/runs/xb-duty-crossings-a` | duty rows met at every crossing, 47.69% to 51.77%, 472 to 948 s a crossing |
| xb-duty-crossings-b | `signoff sim benches/crossings/ring-crossings.toml duty --corner tt_lv_cold,tt_lv_hot,tt_hv_cold,tt_hv_hot -j 1 --out /work/dev/runs/xb-duty-crossings-b` | duty rows met at every crossing, 48.14% to 51.57%, 494 to 974 s a crossing |

## The draw with the taps redrawn and the senses widened

The taps and `n1` route of the speed work and the 1.8/4.5 µm senses were drawn together and checked on one tree. `make layout` (run co-stage-layout) is clean in Magic DRC and Netgen LVS, with ring_mux 73.21 x 135.85 µm and the ring 181.66 x 165.34 µm (30037 µm²), and n0 66.27 fF, nf 65.24 fF, fb 56.00 fF, n1 87.64 fF, p1 63.34 fF and cut 35.72 fF on the flat extraction. Each run below is `signoff sim CONFIG BENCH --corner C -j 1 --out /work/dev/runs/RUN`, with CONFIG signoff/ring.toml, benches/crossings/ring-crossings.toml for ss_cold, or signoff/ledam.toml for the schematic benches.

| Run | Bench, corner | Figures |
|---|---|---|
| co-m-sense-tt, co-m-sense-ss_hot, co-m-sense-ff_cold | sense, tt, ss_hot, ff_cold | one fall of n0d and of nfd in every fb period at N = 6, 7 and 8 at each corner; detector_edges_min and detector_edges_max met |
| co-m-loop-tt | loop_drawn, tt | band 1, vctrl 0.7998 V at 799.2 MHz free, 8 out edges and 8 falls of n0d and nfd in every reference cycle of the last 300 ns, vctrl 0.8027 V at the end (17.8 mV of drift), lock_error_ps 97.2 at trim 8; 809 s |
| co-m-ring-ss_hot | ring, ss_hot | f_min 165 MHz, f_max 897.5 MHz (drawn_range_high met), band 0 at vmid 734.1 MHz, band 15 at vmid 218.6 MHz, overlap 78.65%, band step 13.89%, fine range 22.35% down and 22.27% up; about 16 minutes beside four other simulations |
| co-m-band-tt, co-m-band-ss_hot, co-m-band-ff_cold | band, tt, ss_hot, ff_cold | band 0 at vmid 941.6, 737.24, 1263.4 MHz (band_fast_reach 1.177, 0.922, 1.579), band 15 309.11, 218.82, 465.75 MHz (band_slow_reach 0.515, 0.365, 0.776); 128 to 217 s |
| co-m-band-ss_cold | band, ss_cold | band 0 at vmid (0.8025 V) 607.36 MHz, count 194.4 against 208, band_fast_reach 0.759 (missed); band 15 168.06 MHz, band_slow_reach 0.280; 185 s |
| co-m-duty-ss_cold | duty, ss_cold | 51.16% to 53.42% (duty_drawn_max missed at 800 MHz) |
| co-m-window-ss_hot | window (schematic), ss_hot | W 2.966 to 3.77%, with acq 9.403%, hold stretch 23.09%, reference kick 0.525 ps (met); won_tie and natural_shift 129.88 ps, detector_offset 26.27 ps, alpha 0.777, early and late never rise in the race; about 10 minutes beside four other simulations |
| co-m-loop-sch-tt | loop (schematic), tt | band 4, trim 7 preset and 3 at the end, cp_gain 24, lock_error_ps 91.15, spur -22.69 dBc, detector gain 0.799, alpha 0.982, power 5.68 mW; 951 s |

With the senses widened the drawn ring's band 0 at ss_cold lies 1.6% below the draw with the narrow senses (617.2 MHz, run sp-band-ss_cold), and the duty cycle at 800 MHz there rises from 53.001% to 53.42%.

## Bank plates, stage scaling and the ck threshold

These runs use a copy of the scratch script of "Speed of band 0 at ss_cold" pointed at this tree (/work/dev/runs/bk-tools/speed.py, same options), on the flat extraction of each draw in its run folder (`ring_c.spice`). Edited extractions come from /work/dev/runs/bk-tools/scale.py, which scales the stages' devices, the banks' units and switches, and the bottom plates' capacitance to vss and the band lines. On the draw of co-stage-layout the script reads 608.5 MHz and 54.08% where the benches read 607.4 MHz and 53.42% (run bk-base), so its duty figures compare draws with each other only. The plate figures are for the n0 bank in the flat extraction.

| Run | Draw | Plates to vss, to band lines (fF) | Band 0 at `vmid`, ss_cold (MHz) | Duty at 800 MHz (%) | `ck` duty (%) |
|---|---|---|---|---|---|
| bk-base | co-stage-layout | 10.25, 2.32 | 608.5 | 54.08 | 51.42 |
| bk-l1 | bit 0 at the foot of the last column over its switch, bit 1 above it with its riser on the right | 9.87, 2.30 | 609.8 | 54.06 | 51.40 |
| bk-l2 | and the switches of bits 2 and 1 in two fingers round one drain (plate-side drain 2.31 to 1.79 µm², 17.5 to 13.6 µm of edge) | 9.52, 2.43 | 613.6 | 53.99 | 51.33 |
| bk-l3 | and XMK2 as pfet_01v8_lvt 2.2/0.35 µm (kept, run bk-layout) | 9.52, 2.43 | 611.3 | 52.72 | 49.93 |

| Run | Change to the extraction | Band 0 at `vmid`, ss_cold (MHz) |
|---|---|---|
| bk-p75 | bk-base with the plates' capacitance to vss and the band lines cut by a quarter | 620.2 |
| bk-nojn | bk-l1 with the switches' junctions on the plate side removed | 621.7 |

The switches' drain junctions cost band 0 about 2%, as much as a quarter of the plates' capacitance to vss and the band lines. Each bit's plate is dominated by its edge (41 aF/µm against 12.4 aF/µm² on metal3), so slots in the merged plates would add capacitance, and the 1.34 µm between a MIM and another net's metal3 keeps the bits apart.

### Stages and bank units scaled together, not taken

Band 15 at `vmid` at ff_cold on the schematic comes from `speed.py ff_cold FOLDER --ring schematic --xschem XSCHEM --band 15 --no-duty`, with XSCHEM a copy of build/xschem scaled by /work/dev/runs/bk-tools/scale_sch.py, and band 0 at ss_hot the same way with `--band 0`.

| Runs | Change | Band 0 at `vmid`, ss_cold, drawn (MHz) | Duty at 800 MHz (%) | Band 15 at `vmid`, ff_cold, schematic (MHz) | Band 0 at `vmid`, ss_hot, schematic (MHz) |
|---|---|---|---|---|---|
| bk-base, bk-sch-base, bk-sch-base-sshot | none | 608.5 | 54.08 | 515.7 | 976.9 |
| bk-k125s, bk-sch-k125s | stage devices 1.25 times | 646.1 | 54.96 | 580.4 | |
| bk-k125, bk-sch-k125, bk-sch-k125-sshot | stage devices and bank units and switches 1.25 times, plates' capacitance 1.25 times | 628.0 | 55.23 | 494.1 | 1003.9 |
| bk-k125p100 | the same with the plates' capacitance as drawn now | 638.7 | 55.07 | | |
| bk-k150 | stage devices, units and plates 1.5 times | 638.1 | | | |

The stages alone break ring_vmid_slow. Scaled with the bank, band 0 gains 3.2% to 5.0% and stays short of 650 MHz even at 1.5 times, since the mux is not scaled and drives a larger bank and stage input on n0. The duty cycle at 800 MHz rises by about 1 point, because n1 then follows the mux's short high time on n0 (36% to 38%) more closely. The ring's supply current and the stages' and banks' area would grow with the scale.

### Threshold of the ck buffer

With ss_cold at 800 MHz in band 0 and ss_hot at 600 MHz in band 2 (`--band 2 --target 600e6`, where the duty bench sets 600 MHz at ss_hot), the out duty cycle spans 6.8 points on the draw of bk-l2. An lvt pull-up in the first inverter of the ck buffer lifts its threshold on n1 in the cold far more than in the heat. Each run replaces XMK2 in the extraction of bk-l2, except bk-l3, which is the drawn change.

| Runs | XMK2 (W/L µm) | ss_cold, 800 MHz: `ck`, out (%) | ss_hot, 600 MHz: `ck`, out (%) | Band 0 at `vmid`, ss_cold (MHz) |
|---|---|---|---|---|
| bk-l2, bk-l2-sshot | pfet_01v8 2.4/0.15 | 51.33, 53.99 | 45.99, 47.21 | 613.6 |
| bk-ck1, bk-ck1-sshot | pfet_01v8_lvt 2.4/0.35 | 48.97, 51.71 | 45.64, 47.01 | 610.8 |
| bk-ck-w2.0, bk-ck-w2.0-sshot | pfet_01v8_lvt 2.0/0.35 | 51.04, 53.90 | 47.71, 49.16 | 611.8 |
| bk-ck-w1.8, bk-ck-w1.8-sshot | pfet_01v8_lvt 1.8/0.35 | 52.38, 55.33 | 48.99, 50.50 | 612.3 |
| bk-ck2, bk-ck2-sshot | pfet_01v8_lvt 1.2/0.35 | 59.23, 62.68 | 55.13, 56.97 | 613.7 |
| bk-l3, bk-l3-sshot | pfet_01v8_lvt 2.2/0.35 (kept) | 49.93, 52.72 | 46.61, 48.02 | 611.3 |

The lvt pull-up narrows the spread to 4.7 points, and its width sets where the spread lies. Its larger gate costs band 0 0.4% on n1.

### Benches on the new draws

Each run is `signoff sim CONFIG BENCH --corner C -j 1 --out /work/dev/runs/RUN`, with CONFIG benches/crossings/ring-crossings.toml for the crossings, signoff/ring.toml for the sign-off corners and signoff/ledam.toml for the schematic benches. The runs on the draw of bk-l2 have the bank change alone.

| Run | Draw | Bench, corner | Figures |
|---|---|---|---|
| bk-band-ss_cold | bk-l2 | band, ss_cold | band 0 at `vmid` 612.21 MHz, count 195.91, band_fast_reach 0.765 (missed); band 15 168.19 MHz, band_slow_reach 0.280; 171 s |
| bk-duty-ss_cold | bk-l2 | duty, ss_cold | 51.19%, 51.90% and **53.34%** at 600, 700 and 800 MHz, all in band 0 (duty_drawn_max missed) |
| bk-band-signoff | bk-l2 | band, tt, ss_hot, ff_cold | band 0 at `vmid` 948.21, 743.02 and 1271 MHz (band_fast_reach 1.185, 0.929, 1.589), band 15 309.47, 219.33 and 466.13 MHz (band_slow_reach 0.516, 0.366, 0.777) |
| bk-duty-tt | bk-l2 | duty, tt | 49.74%, 49.75% and 50.02% in bands 5, 3 and 2 |
| bk-band3-ss_cold | bk-l3 | band, ss_cold | band 0 at `vmid` 609.93 MHz, count 195.18, band_fast_reach 0.762 (missed); band 15 167.95 MHz, band_slow_reach 0.280; 202 s |
| bk-duty3-ss_cold | bk-l3 | duty, ss_cold | 49.24%, 50.16% and 52.00% at 600, 700 and 800 MHz, all in band 0, `vctrl` 0.984 V at 800 MHz (met); 455 s |
| bk-band3-signoff | bk-l3 | band, tt, ss_hot, ff_cold | band 0 at `vmid` 944.35, 740.25 and 1265.5 MHz (band_fast_reach 1.180, 0.925, 1.582), band 15 308.82, 218.9 and 464.98 MHz (band_slow_reach 0.515, 0.365, 0.775); 154 to 228 s a corner |
| bk-duty3-tt | bk-l3 | duty, tt | 48.62%, 49.01% and 49.54% in bands 4, 3 and 2 (met); 563 s |
| bk-duty3-ss_hot | bk-l3 | duty, ss_hot | 48.25%, 49.39% and 50.71% in bands 2, 1 and 0 (met); 378 s |
| bk-duty3-ss_hv_hot | bk-l3 | duty, ss, 1.89 V, 125 °C | 48.93%, 49.59% and 49.62% in bands 4, 3 and 1 (met); 554 s |
| bk-duty3-ff_cold | bk-l3 | duty, ff_cold | 49.60%, 49.56% and 49.64% in bands 10, 7 and 5 (met); 1090 s |
| bk-sch-duty-tt, bk-sch-duty-ss_hot, bk-sch-duty-ff_cold | bk-l3 (schematic) | duty, tt, ss_hot, ff_cold | duty 49.45%, 48.90% and 50.20% at the nominal corners (met), out duty 49.45% to 49.48%, 48.90% to 49.33% and 49.92% to 50.20% at N = 6, 7 and 8; the 30 samples of duty_mismatch were stopped after 2 to 6 samples, at about 4.5 minutes a sample, and give no figure |
| bk-duty3-tt_lv_hot | bk-l3 | duty, tt, 1.71 V, 125 °C | 48.58%, 48.83% and 49.68% in bands 4, 2 and 1 (met); 429 s |
| bk-band3-tt_lv_cold | bk-l3 | band, tt, 1.71 V, -40 °C | band 0 at `vmid` 753.36 MHz, band_fast_reach 0.942, band 15 234.31 MHz, band_slow_reach 0.391 (met); 148 s |
| bk-sch-ring-ff_cold | bk-l3 (schematic) | ring, ff_cold | ring_vmid_slow 514.9 MHz, ring_vmid_fast 1630 MHz, f_min 352.4 MHz, f_max 1969 MHz, overlap 88.49%, band step 11.91%, 4.685 mW (all met) |
| bk-sch-ring-tt | bk-l3 (schematic) | ring, tt | ring_vmid_slow 341.4 MHz, ring_vmid_fast 1232 MHz, f_min 246.1 MHz, f_max 1518 MHz, overlap 83.17%, band step 14.16%, 3.468 mW (all met) |
| bk-sch-ring-ss_hot | bk-l3 (schematic) | ring, ss_hot | ring_vmid_fast 974.5 MHz, ring_vmid_slow 239.5 MHz, f_min 177.5 MHz, f_max 1189 MHz, overlap 75.5%, band step 16.04%, 2.772 mW (all met) |
| bk-ring3-ss_hot | bk-l3 | ring, ss_hot | f_max 900.8 MHz (drawn_range_high met), f_min 164.9 MHz, band 0 at `vmid` 737.2 MHz, band 15 at `vmid` 218.7 MHz, overlap 78.91%, band step 14.0%, fine range 22.35% down and 22.2% up |
| bk-loop3-tt | bk-l3 | loop_drawn, tt | band 2, `vctrl` 0.8841 V at 800.33 MHz free, 8 out edges and 8 falls of n0d and nfd in every reference cycle of the last 300 ns (met), `vctrl` 0.8843 V at the end (18.6 mV of drift), lock_error_ps 76.3 at trim 8; 849 s |
| bk-sense3-tt | bk-l3 | sense, tt (`-j 2`) | one fall of n0d and of nfd in every fb period at N = 6, 7 and 8 in bands 4, 3 and 2 (met) |
| co-bk-duty-CROSSING | bk-l3 | duty at ss_hv_cold, ff_hot, ff_lv_cold, ff_hv_hot, tt_lv_cold, tt_hv_cold, tt_hv_hot | 48.998% to 51.345% (met at each, Corner crossings); 409 to 622 s |
| co-bk-band-CROSSING | bk-l3 | band at ss_hv_cold, ss_hv_hot, ff_hot, ff_lv_cold, ff_hv_hot, tt_lv_hot, tt_hv_cold, tt_hv_hot | band_fast_reach 1.083 to 1.563, band_slow_reach 0.412 to 0.806 (met at each, Corner crossings); 150 to 224 s |
| co-st-window-tt | bk-l3 (schematic) | window, tt | won_tie 86.12 ps, detector_offset 15.84 ps (met), alpha 0.848, W 3.182% to 3.838%, with acq 8.319%, hold stretch 23.26%, reference kick 0.767 ps |
| co-st-loop-tt | bk-l3 (schematic) | loop, tt | lock_error_ps 91.56, spur -22.65 dBc, detector gain 0.798, power 5.70 mW |
| co-st-noise-tt, co-st-gate-tt | bk-l3 (schematic) | noise, gate, tt | jitter 2.003 ps, damping gain 0.558 dB, gate_pulse 47.93% |

`signoff run signoff/ring.toml --only drc,lvs,pex` passes drc, lvs and pex on the draw of bk-l3, with ring.area_um2 = 30070 (log /work/dev/runs/bk-drc-lvs-pex.log), and again on the final draw (log /work/dev/runs/bk-drc-lvs-pex-final.log). The script then gives bit 2's switch the 1.38 µm fingers that the PCell draws for 1.375 µm, and `make layout` is again clean with the same cell sizes and node wiring (run bk-layout, make-final.log).

## Mux drive, hold-off gate and bank unit

The levers above speed or slow every band alike, so none lifts band 0 of the drawn ring at ss_cold to BAND's 650 MHz without taking band 15 at ff_cold on the schematic over ring_vmid_slow's 540 MHz. Two levers move the ends apart: the mux's drive stacks (every device and resistor from n0 and nf to the rails, 47 in all: M1, R1, M2, M3, M4, M5, M7, R9, R2, M119, M120, M8, M9, R3, M10 to M13, M15, R10, R4, M16 to M18, M35, R7, M36, R8, M37 to M39, M41, M160 to M163, M210, R11, M164 to M167, M211, M212, R12, M168, M169), which speed band 0 most, where n0's own load is smallest against the bank, and the bank's unit, which slows band 15 most.

### Runs of the session before, folders not kept

The earlier session's runs were made on a work tree that is no longer on this machine, so only their figures remain, as its closing record gives them. Its draw had the stacks 1.5 times as wide, the MIM unit 3.4 µm in place of 3.24 µm with the switches 1.1 times as wide, and the same layout as below for those parts (ring 181.66 x 173.31 µm).

| Run | Bench, corner | Figures |
|---|---|---|
| mx-band-ss_cold | band (drawn), ss_cold | band 0 at `vmid` 666.59 MHz, count 213.31, band_fast_reach 0.833 (met) |
| mx-duty-ss_cold, mx-rduty-ss_hot | duty (drawn), ss_cold and ss_hot | 47.99% to 49.61% and 48.29% to 50.29% |
| mx-ring-ff_cold, mx-ring-ss_hot | ring (schematic) | ring_vmid_slow 535.7 MHz at ff_cold, ring_vmid_fast 1008 MHz at ss_hot |
| mx-window-ss_hot | window (schematic), ss_hot | injection_share 0.444 against 0.775, detector_offset 30.27 ps against 26.69 ps |
| mx-window2-tt | window (schematic), tt | injection_share 0.712 against 0.848, won_tie 41.35 ps against 86.12 ps |

The stacks alone cost injection_share more than a tenth, so that draw was not kept.

### Schematic window runs

Each run is `signoff sim signoff/ledam.toml window --corner C -j 1 --out /work/dev/runs/vX-window-C` on a copy of the tree with cells/ring_mux.sch scaled by the scratch script /work/dev/tools/scale_mux.py (W times the factor, on the 5 nm grid, with the junction areas recomputed). The sets: stack as above; refg, the `refg` driver (M133 to M136, M240); hold, the hold-off gates that drive hg and hgf (M180 to M185, M213 to M218); holdx, the same gates without their inputs on nf and n0 (M180, M184, M213 and M217 kept); n0q and nfq, the detector's first buffer on n0s (M172, M173) or on nfb (M174, M175). The other rows of the bench (window_narrow_min, window_narrow_max, ref_kick, hold_stretch) were met in every run. The copies kept the bank's 23 fF unit. The baseline is the whole run ci-final3.

| Run | Change | injection_share tt, ss_hot | detector_offset tt, ss_hot (ps) | won_tie tt, ss_hot (ps) | window_acq tt (%) |
|---|---|---|---|---|---|
| ci-final3 | none | 0.848, 0.775 | 15.84, 26.69 | 86.12, 131.5 | 8.319 |
| vA | stack 1.5 | 0.669, 0.357 | 20.42, 27.73 | 47.87, 73.07 | 9.533 |
| vB | stack and refg 1.5 | 0.764, 0.677 | 19.16, 29.43 | 43.84, 73.49 | 9.903 |
| vC | stack, refg and hold 1.5 | 0.875, 0.810 | 22.10, 33.26 | 45.58, 73.82 | 9.499 |
| vD | stack 1.3 | 0.770, 0.702 | 18.22, 27.85 | 60.13, 88.53 | 9.109 |
| vE | stack, refg and hold 1.3 | 0.883, 0.826 | 21.22, 32.25 | 52.98, 91.04 | 9.057 |
| vF | stack and refg 1.3 | 0.796, 0.753 | 18.84, 29.28 | 56.22, 86.50 | 9.361 |
| vG1 | vF, nfq 1.33 | 0.796, not run | 42.96 | 56.31 | 9.360 |
| vG2 | vF, n0q 1.33 | 0.812, not run | -27.36 | 56.43 | 9.364 |
| vK1 | vC, n0q 1.04 | 0.875, 0.809 | 18.28, 28.90 | 45.57, 73.84 | 9.498 |
| vK2 | stack, refg and holdx 1.5, n0q 1.04 (kept) | 0.774, 0.727 | 17.55, 27.62 | 44.47, 69.54 | 9.737 |

The first run of vA at ss_hot stopped with "Timestep too small" at the end of one of its decks (note on the stop test's time step); the figures are from the second run, after the bench's runs were made to stop on a whole number of steps. At ff_cold, vD gave injection_share 0.810, detector_offset 10.29 ps, won_tie 27.63 ps and window_acq 9.06%, vF 0.826, 11.74 ps, 25.70 ps and 9.372%, and vK1 0.879, 7.33 ps, -23.81 ps and 9.577%, against 0.833, 14.92 ps, 54.74 ps and 8.031% in ci-final3. vH1 and vH2 (stacks and refg 1.4 with nfq or n0q 1.33) and vJ1 and vJ2 (vC with nfq or n0q 1.6) were stopped before their figures, once vG1 and vG2 had shown that a third on either buffer moves the detector's balance by 24 to 46 ps.

The wider stacks bring the reference's n0 edge closer to the ring's own, so won_tie falls by 30 to 60 ps at each corner. They also let the fb branch join the reference sooner after the won flip, which lowers injection_share, unless the refg driver and the hold-off gates grow with the devices they drive. A wider hold-off gate on n0 costs band 0 its extra speed, and every variant moves the detector's balance 1 to 7 ps later against the won flip at tt. A 4% wider first buffer on n0s moves it back by about 4 ps.

### Drawn band 0 at ss_cold

Each run is `signoff sim benches/crossings/ring-crossings.toml band --corner ss_cold -j 1 --out /work/dev/runs/RUN` on a tree drawn by `make layout` with the same scaling in layout/ring.tcl (/work/dev/tools/edit_layout.py, the wide rows of the mux with parts of at most 4.5, 6 and 7 µm times the factor) and the bank redrawn at the 3.4 µm unit (/work/dev/tools/edit_bank.py). Every draw is clean in Magic DRC and Netgen LVS.

| Run | Draw | Ring (µm) | Band 0 at `vmid` (MHz) | Count | band_fast_reach |
|---|---|---|---|---|---|
| lf-band-ss_cold | stack and refg 1.3 | 181.66 x 172.00 | 639.88 | 204.76 | 0.800 (missed) |
| lh-band-ss_cold | stack and refg 1.4 | 181.66 x 174.41 | 647.67 | 207.25 | 0.810 (missed) |
| wc-band-ss_cold | stack, refg and hold 1.5 | 181.66 x 176.81 | 650.58 | 208.18 | 0.813 (met) |
| lk2-band-ss_cold | stack, refg and holdx 1.5, n0q 1.04 (kept) | 181.66 x 176.81 | 654.71 | 209.51 | 0.818 (met) |

On the schematic the draw of vC gives ring_vmid_slow 528.9 MHz at ff_cold (run wc-ring-ff_cold, `signoff sim signoff/ledam.toml ring --corner ff_cold`), with ring_vmid_fast 1638 MHz, overlap 88.54% and band step 11.62% there.

### The kept draw

vK2 is kept: the stacks, the `refg` driver and the hold-off gates but their inputs 1.5 times as wide, the detector's first buffer on n0s 4% wider than on nfb, the MIM unit 3.4 µm and the bank's switches 0.76, 1.52, 3.04 and 6.06 µm. With the 25 fF unit as well, the whole run co-ci-final2 gives injection_share 0.801, 0.741 and 0.821 at tt, ss_hot and ff_cold (5.5%, 4.4% and 1.4% below ci-final3, within a tenth), detector_offset 10.90, 25.87 and 12.15 ps (met at tt, and nearer 18 ps at every corner than in ci-final3), won_tie 45.59, 76.06 and -28.45 ps and window_acq 9.807%, 10.307% and 9.906%. vK1 has the better injection_share but leaves detector_offset at tt just outside 18 ps and band 0 at ss_cold 0.6 MHz above BAND's limit. `make layout` on the kept draw (run wk-layout) gives ring_mux 72.42 x 146.75 µm, band_bank 21.60 x 27.21 µm and the ring 181.66 x 176.81 µm (32119 µm²), clean in Magic DRC and Netgen LVS, with n0 74.02 fF, nf 71.73 fF, fb 58.92 fF and n1 91.14 fF on the flat extraction.

Each run below is `signoff sim CONFIG BENCH --corner C -j 1 --out /work/dev/runs/RUN` on the kept draw, with CONFIG benches/crossings/ring-crossings.toml for the crossings, signoff/ring.toml for the sign-off corners and signoff/ledam.toml for the schematic.

| Run | Bench, corner | Figures |
|---|---|---|
| wk-layout | `make layout` | ring 181.66 x 176.81 µm (32119 µm²), ring_mux 72.42 x 146.75 µm, band_bank 21.60 x 27.21 µm, DRC 0 and LVS match in every cell; n0 74.02 fF, nf 71.73 fF, fb 58.92 fF, n1 91.14 fF, p1 62.09 fF, cut 35.61 fF |
| lk2-band-ss_cold | band, ss_cold (same draw, its own tree) | band 0 at `vmid` 654.71 MHz, count 209.51, band_fast_reach 0.818 (met); band 15 183.97 MHz, band_slow_reach 0.307; 216 s |
| wk-band-CROSSING | band at the nine other crossings | band_fast_reach 0.995 to 1.572, band_slow_reach 0.421 to 0.819 (met at each, Corner crossings); 134 to 213 s |
| wk-duty-CROSSING | duty at the ten crossings | 47.72% (tt_lv_cold) to 50.88% (ff_hv_hot), met at each (Corner crossings); 438 to 855 s |
| wk-duty-ss_hot | duty (signoff/ring.toml), ss_hot | 48.26%, 49.21% and 50.32% in bands 2, 1 and 0 (met) |
| wk-sense-tt | sense (signoff/ring.toml), tt | one fall of n0d and of nfd in every fb period at N = 6, 7 and 8 in bands 5, 3 and 2 (met) |
| wk-loop_drawn-tt | loop_drawn (signoff/ring.toml), tt | band 2, 800.94 MHz free, 8 out edges and 8 falls of n0d and nfd in every reference cycle (met), `vctrl` drift 18.3 mV, lock_error_ps 52.8 (76.3 on the draw of bk-l3, run bk-loop3-tt); 1030 s |
| wk-window-ff_cold | window (schematic), ff_cold | injection_share 0.821, detector_offset 12.15 ps, won_tie -28.45 ps, window_acq 9.906%, W 4.481% to 5.712% (against 0.833, 14.92 ps, 54.74 ps, 8.031% in ci-final3) |
| wk-ring-ff_cold | ring (schematic), ff_cold | ring_vmid_slow 530.2 MHz, ring_vmid_fast 1653 MHz, f_min 369.4 MHz, f_max 2031 MHz, overlap 88.47%, band step 11.68%, ring power 5.304 mW (4.685 mW on the draw of bk-l3, run bk-sch-ring-ff_cold), all met |

The wider mux draws more current: the ring's power at ff_cold rises by 13%.

### Whole runs on the kept draw

`/work/dev/ci-final.sh` clones the repository into /tmp/ci-final and runs .ci/run there with an empty HOME. Run co-ci-final (commit 5ade5ab) was stopped after the ledam configuration's spec stage, once that stage had shown a new miss, and co-ci-final2 (commit 30886f3, with that miss listed) gave the same figures: duty_mismatch gave 46.98% at tt in sample 7 of 30 (46.98% to 49.17%, against 48.55% to 51.05% before). The schematic ring's out duty cycle fell to 47.77%, 48.11% and 47.90% at tt, ss_hot and ff_cold (49.45%, 48.90% and 50.20% before, runs bk-sch-duty-*), so the wider mux lowers it by 0.8 to 2.3 points; the drawn ring's stays within 47.72% to 50.88% at the crossings. The same stage gave ring_vmid_fast 981.4 MHz at ss_hot and ring_vmid_slow 530.2 MHz at ff_cold, ring power 3.914, 3.074 and 5.304 mW at tt, ss_hot and ff_cold, and lock_typical 57.46 ps at tt. duty_mismatch is listed as missed. One step towards a mend was run: with XMK2 at 2.0/0.35 µm in spice/ring.spice (a copy of the tree), `nice -n 19 signoff sim signoff/ledam.toml duty --corner tt -j 1 --out /work/dev/runs/ck-duty-tt` gave 47.96% in sample 3 against 47.25% in the whole run, and was stopped after that sample, beside the whole run co-ci-final2; it was not run over the other samples, corners or crossings.

### Width of the ck buffer's first pull-up

The wider mux left duty_mismatch at 46.98% in one sample of 30 (whole run co-ci-final2). A narrower first pull-up of the ck buffer (XMK2) raises the out duty cycle. Each variant was drawn in its own tree (`make layout`, then `make netlists`), and each run is `signoff sim CONFIG duty --corner C -j 1 --out /work/dev/runs/RUN` with CONFIG benches/crossings/ring-crossings.toml (xm-duty-CROSSING, xn-duty-CROSSING), signoff/ring.toml (xm-rduty-C, xn-rduty-C) or signoff/ledam.toml with `--samples 0` (xm-sduty-C, xn-sduty-C); the mismatch runs are `signoff sim signoff/ledam.toml duty --corner tt -j 3` (xm-duty-mc-tt) and `-j 4` (xn-duty-mc-tt), 30 samples with the configuration's fixed seed; the band runs are `signoff sim benches/crossings/ring-crossings.toml band --corner ss_cold -j 1`. Up to twelve simulations ran at once.

| Variant | Draw | duty_mismatch, tt (30 samples) | Schematic duty tt, ss_hot, ff_cold | Drawn, ten crossings | Drawn, tt / ss_hot / ff_cold | band_fast_reach, ss_cold |
|---|---|---|---|---|---|---|
| 2.2/0.35 µm (before) | DRC 0, LVS match (wk-layout) | 46.98 to 49.17% (missed, co-ci-final2) | 47.77, 48.11, 47.90% (co-ci-final2) | 47.72 to 50.88% (wk-duty-*) | 48.69 max at tt, 48.26 to 50.32% at ss_hot (co-ci-final2, wk-duty-ss_hot) | 0.818 (lk2-band-ss_cold) |
| 1.9/0.35 µm | DRC 0, LVS match, same size (xm-layout) | 48.23 to 51.02% (xm-duty-mc-tt) | 49.14, 50.91, 48.94% | 48.97% (ff_lv_cold) to 52.55% (ff_hv_hot) | 49.42 to 50.38, 50.06 to 52.62, 49.23 to 49.80% | 0.819, 655.46 MHz (xm-band-ss_cold) |
| 2.0/0.35 µm (kept) | DRC 0, LVS match, same size (xn-layout) | 47.76 to 50.42% (xn-duty-mc-tt) | 48.58, 49.22, 48.51% | 48.59% (tt_lv_cold) to 52.02% (ff_hv_hot) | 48.99 to 49.76, 49.43 to 51.78, 48.98 to 49.27% | 0.819, 655.21 MHz, count 209.67 (xn-band-ss_cold) |

Both widths meet every duty row. 1.9 µm leaves 1.2 points below 53% at the bottom end but 0.38 points at ss_hot and 0.45 at ff_hv_hot; 2.0 µm leaves 0.76 points above 47% under mismatch and 0.98 points below 53% at ff_hv_hot, so it is kept. The duty cycle moves most in the heat (ss_hot at 800 MHz by 1.46 points from 2.2 to 2.0 µm) and least in the cold (tt_lv_cold by 0.87). The per-crossing figures of the kept draw are in the crossings guide (Drawn ring); the mismatch runs took 236 to 342 s a sample at 1.9 µm.

### Sense bench's time

A whole run of the project's CI on the commit before this change stopped the sense bench at ff_cold after its 12 minutes. `signoff sim signoff/ring.toml sense --corner ff_cold -j 1 --out /work/dev/runs/s30-sense-ff_cold` on commit a20ab94, beside seven other simulations, took 636 s: seven bands at `vmid` (25 to 50 s each) and nine tuning runs (54 to 99 s each) before the count, and met both rows (one fall of n0d and of nfd in every fb period). The bench's time-out is now 30 minutes.


### Whole run on the kept width

`/work/dev/ci-final.sh` on commit 15bb115 (run co-ci-final3) exited 0 after 5823 s. The ledam configuration gave SIGNOFF OPEN with every failing row on signoff/pending (20 of 36 spec items passed, duty_mismatch among them at 47.76% to 50.42% over 30 samples and duty at 48.58%, 49.22% and 48.51%), and the ring configuration SIGNOFF PASS: drc, lvs and pex, and all 10 spec items, with band_fast_reach 1.211, 0.943 and 1.624, duty_drawn 48.99% to 51.78%, f_max_mhz 1209, 936.3 and 1588, the sense and loop_drawn rows met at tt, ss_hot and ff_cold (loop_drawn's lock_error_ps 45.9, 77.9 and 26.3, which no row judges).
