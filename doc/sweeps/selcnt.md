# Select counter sweeps

## Design

`selcnt` (cells/selcnt.sch) is a twisted-ring (Johnson) counter of four positive-edge TSPC flops clocked by `ck` through a two-inverter buffer. Flop k holds state bit S(k) on its inverter output `q(k)`, and its internal node `f(k)qb` holds the complement. The flops shift S0 to S1 to S2 to S3, and the ratio sets the feedback:

| ratio1 ratio0 | N | Feedback | States S3..S0 from the first |
|---|---|---|---|
| 00 | 6 | flop 0 held in reset, S1 takes not S3 | 0000 0010 0110 1110 1100 1000 |
| 01 | 7 | S0 takes not (S3 or S2) | 0000 0001 0011 0111 1110 1100 1000 |
| 10, 11 | 8 | S0 takes not S3 | 0000 0001 0011 0111 1111 1110 1100 1000 |

Flop 3 takes S2 or (S1 and S3) in every mode. The extra term never changes a counting sequence, and it returns each of the unused states to the count within five ck periods (two at N = 6, four at N = 7). A ratio write without a reset therefore cannot leave the counter in a cycle without a window. One extra window can occur on the way back.

The last state is 1000 for every N, so `win` = S3 and not S2, and `div` = S2, which is high for 3 of 6, 3 of 7 and 4 of 8 periods. `state3..0` are S3..S0 through two inverters. Every step of the count changes one bit, except the step from 0111 to 1110 at N = 7, where two bits change because an odd cycle cannot be a Gray code. The codes 1111 and 0110 never occur at N = 7, so you must decode them as one of the two neighbours (0111 or 1110) to keep a sample within one state.

While `cnt_rst_n` is low, every flop holds node x high through a pMOS, opens the x pull-down with a series nMOS and holds qb high through a second pMOS. With ck high, y is driven low and qb high, and with ck low, y is precharged high. Every storage node is therefore driven at either level of ck, and the counter rests in 0000 with `win`, `div`, `sel` and `state` low. After release, the first rising edge of ck is edge 1. `cnt_rst_n` may be released together with the ring's start, since edge 1 comes 5d later.

The select gate is two stages from `p1`: u = not((p1 or acq) and en), then sel = not(u or p2), with en = win and inj_en. The p2 pMOS sits on the supply side of the sel pull-up and is on long before p1 rises, so it adds little to the opening. A rising p2 closes sel through one nMOS, and with `acq` high a falling p2 opens it through one pMOS. en is decoded from the qb nodes (`f3qb` low and `f2qb` high) so that the end of a window needs one nMOS after f3qb. Because win and en change only after ck rises, while p2 is high, sel cannot glitch.

The nMOS of every timed gate are nfet_01v8_lvt. The pMOS are pfet_01v8 at 0.15 µm, because the kit's pfet_01v8_lvt starts at L = 0.35 µm. The ratio decode is static and uses 0.3 µm length.

| Port | Direction | Load or drive |
|---|---|---|
| `ck` | in | 8.6 fF, the first clock inverter (2 µm nMOS, 4 µm pMOS) |
| `p1` | in | 3.7 fF (3 µm nMOS, 0.6 µm pMOS) |
| `p2` | in | 11.9 fF (8 µm pMOS, 2 µm nMOS) |
| `ratio1`, `ratio0`, `cnt_rst_n`, `inj_en`, `acq` | in | static controls, under 5 fF each (gate area estimate) |
| `sel` | out | 6/8 µm pMOS stack and 2 µm nMOS, tested into 4 fF |
| `win` | out | 3/1 µm inverter, tested into 8 fF |
| `div`, `state3..0` | out | 2/1 µm inverters, tested into 20 fF each |

The input loads are the charge of one rising edge over vdd, at the pin.

## Testbench

benches/selcnt/selcnt.sp drives `ck`, `p1` and `p2` from pulse sources with 60 ps edges through 200 ohm, with the ring's phase relations for d = T/6: fb rises at 2d, p1 rises 3.5% of T before fb, and ck and p2 follow fb and n1 by a buffer delay of 30 ps. The ring starts at 3 ns with ck high, and `cnt_rst_n` is released at the same instant. The controls come through 1 kohm. The loads stand in for the next stages: 4 fF on `sel` for the capture flop's data input and its route, 8 fF on `win` for the detector's replica flop and window gating, and 20 fF on `div` and on each state bit for a controller flop and the route to the logic block.

The deck first solves the operating point in reset with ck resting high and then low. It then runs these cases, each from reset:

| Case | Purpose |
|---|---|
| N = 6, 7, 8 at 800 MHz | count, window, state, sel timing, glitches, and at N = 8 the window timing, pin loads and power |
| ratio 11 at 800 MHz | N = 8 |
| acq high, N = 8, 800 MHz | wide window |
| N = 6, ratio1 rising after ck edge 2 | recovery from the unused state 0110 at N = 8 |
| N = 6, 7, 8 at 1000, 1200, 1500, 2000, 2500 MHz | top speed |

Each case lasts 3N ck periods (32 for the recovery case). `win` is sampled at every rising edge of fb, and `state` and `div` 0.5d before every rising edge of ck.

| Figure | Meaning |
|---|---|
| `reset_hold_mv_ckhigh`, `reset_hold_mv_cklow` | largest distance from its rail of any storage node or output in reset, at the operating point |
| `count_nN`, `count_n8_r11` | div period over ck period, from div rises 1 and 3 |
| `win_errors_nN` | fb rising edges at which win differs from high at exactly edges N, 2N and 3N |
| `state_errors_nN` | samples at which state differs from the sequence above or div differs from S2 |
| `edge_errors_nN` | rising edges of sel, win, div and state beyond or short of 3 each (0 for state0 at N = 6) |
| `sel_outside_mv_nN` | largest sel voltage while win is low |
| `sel_lead_pct_nN`, `sel_lead_acq_pct` | sel rise before fb rise 2N, in % of T |
| `sel_close_pct_nN`, `sel_close_acq_pct` | sel fall after fb rise 2N, in % of T |
| `sel_delay_ps_nN`, `sel_delay_acq_ps` | p1 rise (p2 fall with acq) to sel rise, at the pins |
| `win_delay_ps` | ck rise to win rise |
| `en_margin_ps` | en rise before the p2 fall that opens the window |
| `en_close_margin_ps` | en fall before the p2 fall after the window |
| `cin_ck_ff`, `cin_p1_ff`, `cin_p2_ff` | charge of one rising edge at the pin over vdd |
| `power_uw` | supply power at N = 8, 800 MHz, over two counts |
| `recover_windows` | win pulses in 32 periods after the switch, 5 when the count recovers (see below) |
| `speed_errors_F` | state, div and their edge errors, summed over N = 6, 7, 8 at F MHz |
| `speed_win_errors_F` | the same for win and sel |
| `f_max_mhz` | highest F up to which every `speed_errors_F` is 0 |

In the recovery case the counter goes from 0110 through 1101 and 1010, where win = S3 and not S2 is high once, to 1100 and then counts normally, with windows after ck edges 6, 14, 22 and 30. Five windows therefore mean that the count recovered.

You run it with `signoff sim build/dev/selcnt.toml selcnt --corner CORNER`, where build/dev/selcnt.toml includes signoff/ledam.limits.toml, lists `selcnt` in `library.cells` with the schematic netlist `build/xschem/{cell}.spice`, and has this deck as bench `selcnt`. A corner takes 80 to 120 s.

## Results

Final schematic, `signoff sim build/dev/selcnt.toml selcnt --corner tt` (and ss_hot, ff_cold). The figures are the same for N = 6, 7 and 8 where only one column is given.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| `reset_hold_mv_ckhigh` / `_cklow` (mV) | 0.0006 / 0.0006 | 0.019 / 0.019 | 0.0001 / 0.0001 |
| `count_n6`, `count_n7`, `count_n8`, `count_n8_r11` | 6.000, 7.000, 8.000, 8.000 | 6.000, 7.000, 8.000, 8.000 | 6.000, 7.000, 8.000, 8.000 |
| `win_errors`, `state_errors`, `edge_errors`, N = 6, 7, 8 and r11 | 0 | 0 | 0 |
| `sel_outside_mv` | 33.7 | 41.3 | 27.4 |
| `sel_delay_ps` | 46.9 | 59.0 | 36.1 |
| `sel_lead_pct` (p1 lead 3.5%) | -0.35 | -1.30 | 0.51 |
| `sel_close_pct` | 38.6 | 39.5 | 37.9 |
| `sel_delay_acq_ps` | 51.2 | 53.7 | 43.9 |
| `sel_lead_acq_pct` | 9.98 | 9.78 | 10.56 |
| `sel_close_acq_pct` | 38.6 | 39.5 | 37.9 |
| `win_delay_ps` | 223 | 283 | 179 |
| `en_margin_ps` | 185 | 126 | 230 |
| `en_close_margin_ps` | 215 | 157 | 257 |
| `cin_ck_ff`, `cin_p1_ff`, `cin_p2_ff` | 8.6, 3.7, 11.8 | 8.6, 3.7, 11.9 | 8.6, 3.7, 11.8 |
| `power_uw` | 313 | 292 | 338 |
| `recover_windows` | 5 | 5 | 5 |
| `speed_errors` 1000 / 1200 / 1500 / 2000 / 2500 | 0 / 0 / 0 / 0 / 3 | 0 / 0 / 0 / 15 / 63 | 0 / 0 / 0 / 0 / 0 |
| `speed_win_errors` 1000 / 1200 / 1500 / 2000 / 2500 | 0 / 0 / 0 / 6 / 21 | 0 / 6 / 6 / 21 / 27 | 0 / 0 / 0 / 6 / 15 |
| `f_max_mhz` | 2000 | 1500 | 2500 |

The counter counts correctly at 800 MHz at every corner and up to 2000 MHz at tt, 1500 MHz at ss_hot and 2500 MHz at ff_cold, against 1500, 1200 and 2000 MHz needed. The window path (win, en and sel) is timed for the locked range. It fails from 1200 MHz at ss_hot and from 2000 MHz at tt and ff_cold, where 2d becomes shorter than the delay from ck to en (190 to 290 ps), so injection must stay off (`inj_en` low) during the band search. The power at 800 MHz is 0.31 mW at tt against the 0.8 mW aim.

## Interface notes

The select gate delay is 36 to 59 ps over the corners, which is 2.9% to 4.7% of T at 800 MHz and 2.2% to 3.5% at 600 MHz. sel opens that much after `p1`, so a `p1` lead of 3.5% gives a `sel` lead of -1.3% to 0.5%. For a sel lead of 2% to 5% at every corner and ratio, the p1 lead must exceed the wanted sel lead by this delay, which is absolute and does not scale with T. The spread of 23 ps over the corners is 1.8% of T at 800 MHz.

sel closes 2.2% to 3.7% of T (28 to 47 ps) after `p2` rises, 37.9% to 39.5% of T after fb rises. This leaves 10.5% to 12% of T (130 to 150 ps at 800 MHz) for the capture flop to clear `inj` before fb falls.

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
| 14 | `signoff sim build/dev/selcnt.toml selcnt --corner tt` (and ss_hot, ff_cold), final | the results above |
