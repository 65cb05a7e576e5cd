# Select counter sweeps

## Design

`selcnt` (cells/selcnt.sch) is a twisted-ring (Johnson) counter of four positive-edge TSPC flops clocked by `ck` through a two-inverter buffer, with a fifth flop for `en`. Flop k holds state bit S(k) on its inverter output `q(k)`, and its internal node `f(k)qb` holds the complement. The flops shift S0 to S1 to S2 to S3, and the ratio sets the feedback:

| ratio1 ratio0 | N | Feedback | States S3..S0 from the first |
|---|---|---|---|
| 00 | 6 | flop 0 held in reset, S1 takes not S3 | 0000 0010 0110 1110 1100 1000 |
| 01 | 7 | S0 takes not (S3 or S2) | 0000 0001 0011 0111 1110 1100 1000 |
| 10, 11 | 8 | S0 takes not S3 | 0000 0001 0011 0111 1111 1110 1100 1000 |

Flop 3 takes S2 or (S1 and S3) in every mode. The extra term never changes a counting sequence, and it returns each of the unused states to the count within five ck periods (two at N = 6, four at N = 7). A ratio write without a reset therefore cannot leave the counter in a cycle without a window. One extra window can occur on the way back.

The last state is 1000 for every N, so `win` = S3 and not S2, and `div` = S2, which is high for 3 of 6, 3 of 7 and 4 of 8 periods. `state3..0` are S3..S0 through two inverters. Every step of the count changes one bit, except the step from 0111 to 1110 at N = 7, where two bits change because an odd cycle cannot be a Gray code. The codes 1111 and 0110 never occur at N = 7, so you must decode them as one of the two neighbours (0111 or 1110) to keep a sample within one state.

While `cnt_rst_n` is low, every flop, the en flop included, holds node x high through a pMOS, opens the x pull-down with a series nMOS and holds qb high through a second pMOS. With ck high, y is driven low and qb high, and with ck low, y is precharged high. Every storage node is therefore driven at either level of ck, and the counter rests in 0000 with `en`, `sel`, `win`, `div` and `state` low. After release, the first rising edge of ck is edge 1. `cnt_rst_n` may be released together with the ring's start, since edge 1 comes 5d later.

`en` comes from its own TSPC flop, clocked by `ck` directly rather than by the block's buffered clock. Its first stage is a NAND of q2, f1qb and `inj_en` (S2 and not S1 and `inj_en`), which is high exactly in the state before the last, because flop 3 takes S2 or (S1 and S3) and flop 2 takes S1 in every mode. The flop's output node en_b therefore falls at the `ck` edge that enters the last state, one nMOS stack after the edge, and `en` follows through a 6/3 µm inverter. At the `ck` edge that leaves the last state, y falls and en_b rises through a 3 µm pMOS. `inj_en` is sampled with the state, so it reaches `en` only at a `ck` edge, while `n1` is high. When the flop holds a 0, y is still precharged as `ck` rises, so en_b dips by about 0.5 V until the y stage discharges y, which leaves a bump of about 10 mV on `en`. The y stage (4/4 µm) is made faster than the output stack (3/3 µm) for that reason.

The select gate is one NOR, sel = not(sel_enb or p2), with sel_enb an inverter of `en`. Both edges of sel_enb come just after a ck rise, while `p2` is high, so neither can reach `sel`. In the NOR the `p2` pMOS sits at the output and the sel_enb pMOS at the supply, so the falling `p2` opens `sel` through one device whose source node is already charged, and a rising `p2` closes it through one 2 µm nMOS. `sel` is therefore high from the fall of `p2` to its rise in every window cycle, whatever `acq` is. The ring does not use `sel`.

That placement has one side effect. After a window the node between the two pMOS stays charged while `p2` is high, and the next fall of `p2` shares that charge with `sel`. The 2 µm sel_enb nMOS holds the bump to 74 to 119 mV over the corners. In the stand-alone gate the bump was 60 to 115 mV with this placement and 74 to 122 mV with the enable pMOS at the output, where it comes at the fall of the enable instead and `sel` opens 12 to 15 ps later.

`p1` and `acq` are no longer used inside the block. Both pins are left unconnected, so `p1` adds no load to the ring's replica beyond its route, and you can leave `p1` unrouted at the top level.

The nMOS of every timed gate are nfet_01v8_lvt. The pMOS are pfet_01v8 at 0.15 µm, because the kit's pfet_01v8_lvt starts at L = 0.35 µm. The ratio decode is static and uses 0.3 µm length.

| Port | Direction | Load or drive |
|---|---|---|
| `ck` | in | 22 fF: the first clock inverter (2 µm nMOS, 4 µm pMOS) and the en flop's four clocked devices (10 µm) |
| `p1`, `acq` | in | not connected inside |
| `p2` | in | 17 fF on the falling edge that opens a window (12 µm pMOS, 2 µm nMOS), 10 fF on other edges |
| `ratio1`, `ratio0`, `cnt_rst_n` | in | static controls, under 5 fF each (gate area estimate) |
| `inj_en` | in | static control, 2 µm of gate in the en flop, about 3 fF |
| `en` | out | 6/3 µm inverter, tested into 18 fF |
| `sel` | out | 12/12 µm pMOS stack and 2 µm nMOS, tested into 25 fF |
| `win` | out | 3/1 µm inverter, tested into 8 fF |
| `div`, `state3..0` | out | 2/1 µm inverters, tested into 20 fF each |

The input loads are the charge of one edge over vdd, at the pin.

## Testbench

benches/selcnt/selcnt.sp drives `ck`, `p1` and `p2` from pulse sources with 60 ps edges through 200 ohm, with the ring's phase relations for d = T/6: fb rises at 2d, p1 rises 3.5% of T before fb, and ck and p2 follow fb and n1 by a buffer delay of 30 ps. The ring starts at 3 ns with ck high, and `cnt_rst_n` is released at the same instant. The controls come through 1 kohm. The loads stand in for the next stages: 18 fF on `en` for the ring's reference gate and `acq` enable (15 fF, taken from the charge of an `en` edge in the window bench) and the route, 25 fF on `sel` for the mux's series pull-ups (about 12 µm of pMOS gate) and the samplers, 8 fF on `win` for the detector's replica and window gating, and 20 fF on `div` and on each state bit for a controller flop and the route to the logic block. The source on `p1` keeps its place in the ring's timing, so that `en` can be measured against it, although the block no longer reads it.

The deck first solves the operating point in reset with ck resting high and then low. It then runs these cases, each from reset:

| Case | Purpose |
|---|---|
| N = 6, 7, 8 at 800 MHz | count, window, state, sel and en timing, glitches, and at N = 8 the en margins, pin loads and power |
| ratio 11 at 800 MHz | N = 8 |
| acq high, N = 8, 800 MHz | sel must not change |
| N = 6, ratio1 rising after ck edge 2 | recovery from the unused state 0110 at N = 8 |
| N = 6, 7, 8 at 1000, 1200, 1500, 2000, 2500 MHz | top speed |

Each case lasts 3N ck periods (32 for the recovery case) and half a period more, which holds the fall of `en` after the third window but no further ck edge. The 800 MHz cases take 200 time steps a period and the others 50. `win`, `en` and `sel` are sampled at every rising edge of fb, and `state` and `div` 0.5d before every rising edge of ck.

| Figure | Meaning |
|---|---|
| `reset_hold_mv_ckhigh`, `reset_hold_mv_cklow` | largest distance from its rail of any storage node, decode node or output in reset, at the operating point |
| `count_nN`, `count_n8_r11` | div period over ck period, from div rises 1 and 3 |
| `win_errors_nN`, `win_errors_n8_acq` | samples at fb rises at which `win`, `en` or `sel` differs from high at exactly edges N, 2N and 3N |
| `state_errors_nN` | samples at which state differs from the sequence above or div differs from S2 |
| `edge_errors_nN` | rising edges of en, sel, win, div and state beyond or short of 3 each (0 for state0 at N = 6) |
| `glitch_errors_nN`, `glitch_errors_n8_acq` | crossings of 20% and of 80% of vdd by `en` and `sel` beyond or short of one each way in each window |
| `sel_outside_mv_nN` | largest sel voltage while en is low |
| `sel_open_ps_nN`, `sel_open_acq_ps` | p2 fall to sel rise in the second window, at vdd/2 at the pins |
| `sel_close_ps_nN`, `sel_close_acq_ps` | p2 rise to sel fall in the same window |
| `sel_rise_ps_nN`, `sel_fall_ps_nN` | sel edges, 20 to 80% |
| `sel_lead_pct_nN`, `sel_close_pct_nN` | sel rise before and sel fall after fb rise 2N, in % of T |
| `win_delay_ps`, `en_delay_ps` | ck rise to win rise and to en rise, at vdd/2 |
| `en_fall_delay_ps` | ck rise to en fall at the end of the window |
| `en_p1_margin_ps` | en at 90% of vdd before the p1 rise of the window |
| `en_close_p1_margin_ps` | en at 10% of vdd before the next p1 rise after the window |
| `en_margin_ps`, `en_close_margin_ps` | the same two against the p2 falls that open the window and the cycle after it |
| `enb_margin_ps`, `enb_close_margin_ps` | sel_enb at 10% (opening) and 90% (closing) of vdd before those p2 falls, which is what `sel` needs |
| `enb_dip_mv`, `en_bump_mv` | deepest dip of the en flop's output en_b, and highest `en`, within 2d after the ck rises at which `en` must stay low |
| `en_rise_ps`, `en_fall_ps` | en edges, 20 to 80% |
| `cin_ck_ff`, `cin_p2_ff` | charge at the pin over vdd, of a rising ck edge and of the falling p2 edge that opens a window |
| `power_uw` | supply power at N = 8, 800 MHz, over two counts |
| `recover_windows` | win pulses in 32 periods after the switch, 5 when the count recovers (see below) |
| `speed_errors_F` | state, div and their edge errors, summed over N = 6, 7, 8 at F MHz |
| `speed_win_errors_F` | the same for win, en and sel |
| `f_max_mhz` | highest F up to which every `speed_errors_F` is 0 |
| `missing_measures` | edge measurements that found no crossing, each also printed as an error |

In the recovery case the counter goes from 0110 through 1101 and 1010, where win = S3 and not S2 is high once, to 1100 and then counts normally, with windows after ck edges 6, 14, 22 and 30. Five windows therefore mean that the count recovered.

You run it with `signoff sim signoff/ledam.toml selcnt --corner CORNER`. A corner takes about 90 s.

## Results

Final schematic, `signoff sim signoff/ledam.toml selcnt --corner C -j 1 --out /work/dev/runs/sc-c2-selcnt-C` for C = tt, ss_hot and ff_cold. The figures for N = 6, 7 and 8 and with `acq` are the same to the last printed digit, so one column is given.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| `reset_hold_mv_ckhigh` / `_cklow` (mV) | 0.0006 / 0.0006 | 0.019 / 0.019 | 0.0001 / 0.0001 |
| `count_n6`, `count_n7`, `count_n8`, `count_n8_r11` | 6.000, 7.000, 8.000, 8.000 | 6.000, 7.000, 8.000, 8.000 | 6.000, 7.000, 8.000, 8.000 |
| `win_errors`, `state_errors`, `edge_errors`, `glitch_errors`, N = 6, 7, 8, r11 and acq | 0 | 0 | 0 |
| `sel_open_ps` | 50.9 | 55.9 | 43.8 |
| `sel_close_ps` | 51.3 | 68.8 | 39.5 |
| `sel_rise_ps` / `sel_fall_ps` | 54.9 / 41.9 | 64.3 / 58.3 | 45.9 / 32.7 |
| `sel_lead_pct` / `sel_close_pct` | 9.95 / 40.1 | 9.56 / 41.5 | 10.51 / 39.2 |
| `sel_outside_mv` | 92.1 | 114.8 | 72.9 |
| `win_delay_ps` | 210 | 271 | 166 |
| `en_delay_ps` / `en_fall_delay_ps` | 72.9 / 106.2 | 91.6 / 137.3 | 57.3 / 82.7 |
| `en_p1_margin_ps` / `en_close_p1_margin_ps` | 433 / 418 | 407 / 379 | 455 / 445 |
| `en_margin_ps` / `en_close_margin_ps` | 302 / 286 | 275 / 247 | 324 / 313 |
| `enb_margin_ps` / `enb_close_margin_ps` | 273 / 162 | 225 / 105 | 307 / 204 |
| `enb_dip_mv` / `en_bump_mv` | 507 / 9.8 | 489 / 11.3 | 522 / 9.8 |
| `en_rise_ps` / `en_fall_ps` | 43.6 / 30.8 | 52.4 / 40.2 | 36.5 / 25.5 |
| `cin_ck_ff`, `cin_p2_ff` | 22.0, 17.0 | 22.0, 16.9 | 22.3, 17.3 |
| `power_uw` | 379 | 356 | 408 |
| `recover_windows` | 5 | 5 | 5 |
| `speed_errors` 1000 / 1200 / 1500 / 2000 / 2500 | 0 / 0 / 0 / 0 / 3 | 0 / 0 / 0 / 9 / 63 | 0 / 0 / 0 / 0 / 0 |
| `speed_win_errors` 1000 / 1200 / 1500 / 2000 / 2500 | 0 / 0 / 0 / 15 / 24 | 0 / 0 / 6 / 33 / 56 | 0 / 0 / 0 / 6 / 24 |
| `f_max_mhz` | 2000 | 1500 | 2500 |
| `missing_measures` | 0 | 0 | 0 |

The counter counts correctly at 800 MHz at every corner and up to 2000 MHz at tt, 1500 MHz at ss_hot and 2500 MHz at ff_cold, against 1500, 1200 and 2000 MHz needed. The window path (win, en and sel) works up to 1500 MHz at tt and ff_cold and 1200 MHz at ss_hot. Above that the window outputs are not all settled at the fb rise where they are sampled, so injection must stay off (`inj_en` low) during the band search. The power at 800 MHz is 0.38 mW at tt against the 0.8 mW aim. `en` now follows `ck` by 57 to 92 ps, against 195 to 308 ps with the decoded enable, at the cost of 13.5 fF more on the `ck` pin.

## Interface notes

`sel` opens 44 to 56 ps after `p2` falls and closes 40 to 69 ps after `p2` rises, at the pins. It is high from 9.6% to 10.5% of T before the natural rising edge of fb until 39% to 42% of T after it, at 800 MHz with the bench's 30 ps p2 buffer delay. The opening delay is absolute, so at 600 MHz it is 2.6% to 3.4% of T, against 3.5% to 4.5% at 800 MHz.

`en` settles (90% of vdd) 407 to 455 ps before `p1` rises in the window cycle, and falls (to 10% of vdd) 379 to 445 ps before the next `p1` rise, at 800 MHz. In the window bench's ring, where `ck` follows `n1` by 130 to 350 ps, `en` settles 87 to 104 ps before `n1` falls in band 0 (1.04 to 1.58 GHz), so the ring's `acq` enable is settled before the `acq` window opens at every corner.

The ring's `p2` buffer sees 17 fF from this block on the edge that opens a window. The `ck` pin is now 22 fF. The ring bench's stand-in on `ck` (four kit inverters, about 40 fF for the counter, the output gate and a controller flop) was set when this pin was 8.5 fF.

The counter must only be stopped with `cnt_rst_n` low. With ck resting high and no reset, a y node that is left floating high leaks, and the state is lost within 1 to 3 µs at ss_hot (tt keeps it beyond 20 µs).

## Sweeps run

Plain runs used ngspice -b in build/run/selcnt on a copy of the deck with `.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt` (ss, ff), `.temp`, `.param vdd` and `.include build/xschem/selcnt.spice` inserted after the title. They are called plain runs below.

| Run | What was run | What it showed |
|---|---|---|
| 1 | plain run of the first schematic, tt | counts 6, 7, 8 and window correct at 800 MHz, sel delay 72 ps, sel lead -2.3%, acq lead 9.4%, 206 µW. State was sampled half a period after ck, which failed from 1200 MHz because ck to state took about 350 ps. Several operating points needed gmin and source stepping |
| 2 | debug transients at 1200 MHz, tt | flops counted correctly, the failure was the late sample. y precharge (0.6 µm) and x rise were slow |
| 3 | stand-alone select gates, tt, 6 fF load: OAI and NOR2 against a 3-stack NAND and inverter, p1 nMOS 1 to 3 µm | 62 to 72 ps against 48 to 62 ps |
| 4 | stand-alone, 2-stack NAND and inverter against 3-stack, inverter pMOS 3 to 8 µm | 35 to 44 ps against 41 to 50 ps |
| 5 | plain run, tt, faster flops, u = not(p1 and en) with p2 in en, sel = inverter | f_max 2000 MHz, sel delay 44 ps, but close at 53.9% of T and acq lead 1.1% (acq delay 164 ps through a 3-pMOS stack) |
| 6 | plain run, tt, p2b in the u stack | sel delay 52 ps, close 46.6%, acq delay 119 ps, ck to win 289 ps |
| 7 | stand-alone NOR2 output stage, pMOS 3 to 6 µm and p2 pMOS 4 to 8 µm | open 45 to 54 ps, close 41 to 58 ps |
| 8 | plain runs, tt, ss_hot, ff_cold, NOR2 output and NAND3 en | sel delay 47 / 59 / 36 ps, close 38.6 / 39.5 / 37.9%, f_max 2000 / 1500 / 2500 MHz |
| 9 | plain runs, three corners, with en_close_margin_ps added | 104 / 9.8 / 172 ps, too little at ss_hot. ck to en fall was 400 ps at ss_hot |
| 10 | delay breakdown at ss_hot, light q3 copy for the decode | en fall 352 ps after ck |
| 11 | plain runs, three corners, en = not(q2w or f3qb) | en_close_margin 215 / 157 / 257 ps, en_margin 185 / 126 / 230 ps |
| 12 | enumeration of the next-state function over all 16 states | the plain Johnson feedback keeps unused cycles at N = 6 and 8. With S2 or (S1 and S3) into flop 3 every state returns to the count in every mode |
| 13 | plain run, ck stopped high after three periods without reset, 20 µs, ss_hot and tt | state lost after 1 to 3 µs at ss_hot, kept at tt |
| 14 | `signoff sim build/dev/selcnt.toml selcnt --corner tt` (and ss_hot, ff_cold), gate from `p1` | sel delay 47 / 59 / 36 ps from p1, f_max 2000 / 1500 / 2500 MHz |

### Select gate timed by p2

The gate from `p1` was replaced by sel = not(en_b or p2), and the block gained its `en` output. Stand-alone runs used ngspice -b on a deck in build/scratch that holds the corner's model includes, `.temp` and `.param vdd` as signoff writes them, and the gate under test, driven through 200 ohm with 60 ps edges, into 25 fF. One-case runs used a copy of the testbench cut to its N = 8 case at 800 MHz, with the same header and build/xschem/selcnt.spice, run the same way.

| Run | What was run | What it showed |
|---|---|---|
| 15 | `signoff sim signoff/ledam.toml selcnt --corner tt`, gate from `p1`, old testbench | the figures of run 14 at tt again (sel delay 46.9 ps), 59 s |
| 16 | stand-alone NOR2, en_b held low, pMOS 6 to 16 µm each, p2 nMOS 1 to 3 µm, three corners | with 12/12 µm and 2 µm, opening 45.6 / 50.3 / 39.1 ps, closing 46.9 / 63.2 / 35.8 ps, rise 46.6 / 55.4 / 38.7 ps (tt / ss_hot / ff_cold), p2 load about 16 fF. 10 µm pMOS gave 53.5 ps rise at tt |
| 17 | stand-alone NOR2, p2 pMOS at the output against at the supply, en_b nMOS 0.42, 1 and 2 µm, one window of en_b | opening 47 against 60 ps at tt. Charge-sharing bump on sel outside the window 84 / 115 / 60 mV with the p2 pMOS at the output and a 2 µm en_b nMOS, 210 / 252 / 173 mV with 0.42 µm |
| 18 | `signoff sim signoff/ledam.toml selcnt --corner tt`, en = not(q2w or f3qb) with 4 µm pMOS, en_b an inverter of en (1.5/3 µm), new testbench | counts, windows and state correct. en_margin 66.6 ps, enb_margin 74.7 ps, en rise 99 ps, en_close_margin 166 ps, enb_close_margin 88 ps at tt, too little for ss_hot (see the note on the select enable). glitch_errors 2, because the run ends before en falls after the third window, so the testbench now expects two falls of en. reset_hold 152.7 mV, from the node between the sel pMOS, which floats in reset and is no storage node, so it left the list |
| 19 | one-case runs, tt, 50 and 500 time steps a period | edge and margin figures within 5 ps of each other, so the 800 MHz cases now take 200 steps |
| 20 | one-case runs, en_b = not(f2qb and inj_en and q3w), 3 µm nMOS stack, 3 µm q3w pMOS, q3w nMOS 1.5 µm, tt and ss_hot | enb_margin 164 / 76 ps, enb_close_margin 73 / -10 ps (tt / ss_hot). At ss_hot after ck: cki 86 ps, f3qb 170 ps, q3w 210 ps, en_b at vdd/2 326 ps and at 90% 427 ps, against the p2 fall at 417 ps |
| 21 | one-case run, ss_hot, stack 4 µm, q3w pMOS 6 µm, q3w nMOS 2.5 µm | enb_margin 98 ps, enb_close_margin 81 ps |
| 22 | one-case runs, ss_hot, stack 5 µm, q3w pMOS 8 µm, q3w nMOS 3 µm, sel en_b nMOS 2 and 1 µm | 110 / 95 ps with 2 µm. With 1 µm, 113 / 98 ps but a sel bump of 169 mV, so 2 µm stays |
| 23 | one-case runs, tt and ff_cold, the sizes of run 22 | enb margins 185 / 158 ps and 235 / 208 ps |
| 24 | `signoff sim signoff/ledam.toml selcnt --corner tt`, final schematic | as the results, except `cin_p2_ff` 10.4 fF, which the testbench took from a rising p2 edge outside the window, with the p2 pMOS off. It now takes the falling edge that opens the window |
| 25 | `signoff sim signoff/ledam.toml selcnt --corner tt` (and ss_hot, ff_cold), final | the results above, 72 / 72 / 74 s |
| 26 | `signoff sim signoff/ledam.toml selcnt --corner tt`, after the testbench comments were reworded | the same figures as run 25 |

### The enable and the acq window on the faster ring

On the ring rebuilt for 1 GHz at ss_hot, W with `acq` was 2.19%, 1.77% and 2.95% of T in band 0 at tt, ss_hot and ff_cold, against the window_acq row of 8% (window runs rs-c6-win-*), because `en` settled after `n1` had fallen (see the note on en settling after n1 fell). The changes below are in this block and in the ring's `acq` gates in spice/ring.spice: the NAND(`en`, `acq`) and the NOR that makes `pa`.

Scratch runs used build/sc/probe.py (not kept), which imports benches/window/window.py, runs its window runs for the bands named with signoff's corner headers and a start-up file like signoff's, and also probes `n1`, `ck`, enab, `pa`, refg, rgb and ce. Cell variants came from build/sc/variant.py (not kept), which edits copies of build/xschem/selcnt.spice and spice/ring.spice. A run is `SC_VARIANT=build/sc/VARIANT .venv/bin/python build/sc/probe.py CORNER --work /work/dev/runs/sc-RUN --configs BAND:N,...`. Times in the table are from `n1`'s fall at half supply in the acq window, and the close is `pa`'s fall after `n1`'s next rise. Band 0 runs at 1.04 to 1.05 GHz at ss_hot, 1.27 to 1.28 GHz at tt and 1.57 to 1.60 GHz at ff_cold. The variants kept the junction and drain-square parameters of the devices they resized, which left the wide NOR devices weaker than drawn: the final cells give 0.4% to 0.7% of T more W with `acq` than variant V, which has the same sizes. Runs sc-p0-ss, sc-pA-ss and sc-pB-ss were made before the start-up file was used (see the note on the plain run at ff_cold).

| Run | Change | W with acq, band 0 (%) | pa after n1 falls (ps) | Other |
|---|---|---|---|---|
| sc-p0-ss | cells as merged | 1.77 | +280 | `en` 327 ps after `ck` and 72 ps after `n1` falls |
| sc-pA-ss | `en` from its own flop on `ck` (y stage 2/2 µm, output stack 4/4 µm) | 5.86 | +102 | `en` 88 ps after `ck`; N = 8 band 8.69% |
| sc-pB-ss, sc-pB2-tt, sc-pB-ff | A with the acq NAND's nMOS at 3 µm | 5.77, 5.48, 6.08 | +107, +89, +71 | every other band at least 8.68% (band 2, ss_hot) |
| sc-pC-tt | B with the NOR's enab pMOS at 24 µm | 6.01 | +80 | |
| sc-pD-tt, sc-pG-tt, sc-pF-tt | NOR pMOS 16 and 12, 24 and 12, 24 and 16 µm | 6.33, 6.49, 6.72 | +73, +71, +66 | band 0 free at 1277, 1277, 1270 MHz against 1284 |
| sc-pE-tt | `n1` through a skewed inverter (2 µm pMOS), a NAND3 with `en` and `acq`, and an inverter | 4.21 | +154 | the inverter tripped at 54% of vdd |
| sc-pH-tt, sc-pI-tt | `n1` through a skewed inverter with an lvt pMOS (3/0.35 µm) and a weak nMOS (0.42/1 µm), then an inverter into the NOR | 10.01, 11.92 | +17, -3 | the weak nMOS left the inverters' output a runt at ff_cold (sc-pI-ff), so the NOR's pMOS stayed partly on and pa rose with enab, before `n1` fell |
| sc-pJ-ff, sc-pK-ff | the same with a 0.42/0.3 and a 0.42/0.5 µm nMOS | 5.82, 5.98 | +94, +87 | full swing, but three stages are slower than the NOR alone |
| sc-pL-tt, sc-pM-tt, sc-pN-tt | the NOR's `n1` pMOS pfet_01v8_lvt 8, 12, 16/0.35 µm | 6.39, 6.87, 7.39 | +67, +58, +50 | band 0 free at 1283, 1276, 1269 MHz |
| sc-pN-ss, sc-pN-ff | N at ss_hot and ff_cold | 6.95, 8.61 | +66, +37 | `pa` fell only after `en` fell, more than 600 ps after `n1` rose, and held `n0` low (see the note on the acq window that stayed open) |
| sc-pP-ss, sc-pQ-ss | lvt 24/0.35 µm; standard 12 in parallel with lvt 12/0.35 µm | 7.05, 6.98 | +66, +72 | band 0 free at 1028 and 1030 MHz against 1052 |
| sc-pR-ss, sc-pR-ff | N with a discharge of `pa` through `n1` and the ck buffer's first stage (2/2 µm) | 6.53, 8.01 | +80, +44 | the lvt pMOS stayed on as `n1` rose and the discharge did not close `pa` |
| sc-pU-ss, sc-pU-ff | N with `pa` self-resetting: a NAND3 of `en`, `acq` and `pa` inverted cuts the charge path and arms the discharge once `pa` is high | 6.37, 7.73 | +84, +48 | the reset came 300 ps after `pa` rose, and `pa` fell 198 ps after `n1` rose at ss_hot |
| sc-pS-ss, sc-pT-ss | N with the NOR's `n1` nMOS at 1 and 3/0.15 µm | 6.90, 6.76 | +67, +71 | close 244 and 129 ps |
| sc-pT-tt, sc-pT-ff | T at tt and ff_cold | 7.09, 8.10 | +56, +43 | close 97 and 77 ps |
| sc-mv0-ss, sc-mv1-ss | B's NOR (8/8 µm) with the NAND at 2/2 µm, its nMOS at 0.42/0.5 and 1/0.15 µm | 5.83, 5.86 | +102, +100 | close 529 and 187 ps |
| sc-mv2-ss, sc-mv3-ss | standard NOR pMOS 24 and 16, nMOS 3/0.15 µm; 24 and 12, nMOS 2/0.15 µm | 6.79, 6.64 | +80, +84 | close 104 and 121 ps; band 0 free at 1036 and 1044 MHz |
| sc-pV-ss, sc-pV-tt, sc-pV-ff | standard NOR pMOS 24 and 16, nMOS 2/0.15 µm | 6.85, 6.67, 7.34 | +79, +68, +54 | close 129, 95 and 72 ps; every other band at least 10.68% |
| sc-pW-ss | standard NOR pMOS 24 and 12, nMOS 1.5/0.15 µm | 6.67 | +82 | close 145 ps |
| sc-mvX-ss, -tt, -ff_cold | V with the discharge of R (3/3 µm) and the weak nMOS | 6.47, 6.32, 7.02 | +92, +77, +61 | the discharge loads the ck buffer, and `ck` came 22 ps later |

Sizing stops paying at about +50 ps from `n1`'s fall to `pa`, and from there to the injected `n0` edge the mux takes about 115 ps at tt and 153 ps at ss_hot (`pa` to refg 68 and 87 ps, refg to `n0` 47 and 66 ps, final cells), against 231 ps and 293 ps from `n1`'s fall to the natural `n0` edge in band 0. Variant V keeps the closing of `pa` with the mux's own `n1` inverter and costs the ring 1.3% of its fastest band, where the lvt pMOS (T) would add 0.4% of T at tt and 0.8% at ff_cold, lose 0.1% at ss_hot and cost 0.4% more of the ring's speed. V is the final design, with the en flop's y stage at 4/4 µm and output stack at 3/3 µm (see the note on the en flop's dip).

The final cells, each run `signoff sim signoff/ledam.toml BENCH --corner C -j 1 --out /work/dev/runs/sc-c2-BENCH-C` for the window bench and `.../sc-c1-ring-C` for the ring bench, whose cells do not include `selcnt`. The runs sc-c1-window-* and sc-c1-selcnt-* were made with 0.5 fF of wire on f1qb, before its route to the en flop was counted (1.5 fF), and gave the same figures within 0.02 ps and 0.01% of T, except the reference kick (0.176 and 0.079 ps at ss_hot and ff_cold).

| Figure | tt | ss_hot | ff_cold | Row |
|---|---|---|---|---|
| band 0 and band 15 at 0.85 V (MHz) | 1267, 347 | 1039, 262 | 1576, 479 | |
| target bands of N = 6 and 8 | 6, 3 | 4, 2 | 11, 6 | |
| W with acq in band 0, band 15 and the target bands of N = 6 and 8 (%) | 7.21, 18.24, 13.63, 11.13 | 7.25, 18.80, 12.75, 10.35 | 8.04, 18.80, 16.70, 13.79 | at least 8: missed in band 0 at tt and ss_hot |
| W narrow, least and largest (%) | 2.52, 3.66 | 2.36, 3.78 | 3.03, 3.84 | 2 to 6: met |
| natural shift (ps) | 0.061 | 0.191 | 0.040 | at most 1: met |
| reference kick (ps) | 0.103 | 0.178 | 0.096 | at most 1: met |
| nf after n0 (ps) | +79.7 | -5.6 | +134.3 | |
| `won` in the coarse race | high at every skew | high at every skew | high at every skew | won_tie, late_threshold, late_inside: not measured, as before |
| window bench wall time | 184 s | 204 s | 187 s | |
| `f_vmid_fast_mhz` (ring bench) | 1260 | 985.7 | 1667 | ring_vmid_fast, at least 920: met |
| `f_vmid_slow_mhz` | 345.4 | 242.2 | 518.8 | ring_vmid_slow, at most 540: met |
| `f_min_mhz`, `f_max_mhz` | 250.0, 1592 | 180.3, 1241 | 356.6, 2058 | range_low, range_high: met |
| `overlap_pct`, `band_step_pct` | 83.75, 14.43 | 76.13, 16.27 | 88.83, 12.26 | band_overlap: met |
| `fine_down_pct`, `fine_up_pct` | 23.49, 26.41 | 21.09, 25.94 | 26.87, 23.50 | |
| K_rel at vmid ± 0.1 V (/V) | 1.235 to 1.742 | 1.099 to 1.638 | 1.288 to 1.777 | |
| `ck_duty_min_pct`, `ck_duty_max_pct` | 49.22, 52.75 | 47.54, 50.88 | 50.42, 54.21 | |
| `power_mw` | 3.122 | 2.477 | 4.230 | |
| ring bench wall time | 350 s | 327 s | 449 s | |

The narrow window gained 0.3% of T at ss_hot (2.06% before), because refg no longer waits for `en`. The ring's fastest band lost 1.3% at ss_hot (998.7 MHz before, ring runs rs-c6-ring-*), from the wider NOR pMOS on `n1`. In the scratch runs of the final cells (sc-f2-tt, sc-f2-ss_hot, sc-f2-ff_cold), `en` reaches 90% of vdd 87 to 104 ps before `n1` falls in band 0, enab falls 65 to 76 ps before it, `pa` rises 46 to 70 ps after it, and `pa` falls 3 to 18 ps before the mux's own n1 inverter in every band.

W with `acq` still misses by 0.8% of T in band 0 at tt and ss_hot, that is by 6 and 7 ps. The part of the path that is left lies in ring_mux: `pa` reaches the reference device only through rgb and refg, whose pull-up is the series pair of ce and `pa`, and the injected edge then takes 47 to 66 ps to pull `n0` down through the 1.6 and 3.2 µm window devices. A faster refg from `pa`, or a wider acq window device, would close it.
