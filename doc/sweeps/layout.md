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

## Crossings of the drawn ring

The band and duty benches ran at the other nine crossings of benches/crossings/ring-crossings.toml, one crossing at a time on each of two cores. The figures are in the crossings guide (Drawn ring).

| Run | Command | Result |
|---|---|---|
| xb-band-crossings | `signoff sim benches/crossings/ring-crossings.toml band --corner ss_hv_cold,ss_hv_hot,ff_hot,ff_lv_cold,ff_hv_hot,tt_lv_cold,tt_lv_hot,tt_hv_cold,tt_hv_hot -j 1 --out /work/dev/runs/xb-band-crossings` | both rows met at every crossing, band_fast_reach 0.930 at tt_lv_cold the least, 152 to 234 s a crossing |
| xb-duty-crossings-a | `signoff sim benches/crossings/ring-crossings.toml duty --corner ss_hv_hot,ff_hot,ss_hv_cold,ff_lv_cold,ff_hv_hot -j 1 --out /work/dev/runs/xb-duty-crossings-a` | duty rows met at every crossing, 47.69% to 51.77%, 472 to 948 s a crossing |
| xb-duty-crossings-b | `signoff sim benches/crossings/ring-crossings.toml duty --corner tt_lv_cold,tt_lv_hot,tt_hv_cold,tt_hv_hot -j 1 --out /work/dev/runs/xb-duty-crossings-b` | duty rows met at every crossing, 48.14% to 51.57%, 494 to 974 s a crossing |
