# Ledam blocks and their timing

Ledam is built from nine analog blocks, instantiated by the top level `ledam` in spice/ledam.spice. Leaf cells are xschem schematics in cells/, netlisted by `make netlists` into build/xschem/. The ring, which joins `ring_mux`, two `ring_stage` cells and the `band_bank` cells, is hand-written SPICE in spice/ring.spice. Every block runs from `vdd` (1.71 to 1.89 V) and `vss`, and every digital signal swings rail to rail.

Buses are split into single nodes with the most significant bit first (`band3 band2 band1 band0`), so that a SPICE instance lists them in port order.

## Ports

| Block | Ports, in order |
|---|---|
| `refbuf` | ref_in ref refck vdd vss |
| `ring` | ref sel en acq vctrl band3 band2 band1 band0 ring_en vbn vbp ck fb p1 p2 won late vdd vss |
| `selcnt` | ck p1 p2 ratio1 ratio0 cnt_rst_n inj_en acq en sel win div state3 state2 state1 state0 vdd vss |
| `pdin` | ref fb refd fbd vdd vss |
| `pd` | ref fb win trim3 trim2 trim1 trim0 pump_up pump_dn cp_en up upb dn dnb vdd vss |
| `cp` | up upb dn dnb cp_gain4 cp_gain3 cp_gain2 cp_gain1 cp_gain0 trickle preset vmid ibias vctrl vdd vss |
| `loopcap` | vctrl vss |
| `bias` | bias_en ibias vbn vbp vmid vdd vss |
| `outgate` | ck gate_en ring_en out parked vdd vss |

## Ring

The ring has three inverting stages. The injection mux drives `n0`, the first `ring_stage` drives `n1`, and the second drives `fb`, which closes the loop at the mux. `n0` falls when `fb` rises, or earlier when `ref` rises while the window is open, and no flip-flop stands between the reference and the race.

With stage delay d and period T = 6d, the edges of one period, counted from a rising `n0`, are: `n1` falls at d, `fb` rises at 2d (the raced edge), `n0` falls at 3d, `n1` rises at 4d, `fb` falls at 5d. `ck` is `n1` through two inverters, so it rises a little after `n1`, a sixth of a period ahead of `fb`'s fall. `p2` is `n1` through two inverters too.

The mux's pull-up is cut in every cycle from `n1`'s fall to `n1`'s rise, so `n0` floats high for about a sixth of a period before `fb` or the reference pulls it down. The window replica, a stage of 0.3 times the ring's width on `n1` with the ring's bias and a bank scaled with it, drives `p1`, the gate of the window device that sits between `n0` and the reference device, in every cycle. The reference device takes `refg`, which is `ref` and `en` while `n1` is low (or while the `acq` window is open), so the reference can pull `n0` only in the window cycle, and `n0` sees the same load and the same charge sharing in every cycle. With `acq` high a second window device, driven by `pa` from `n1`'s fall, opens about a sixth of a period earlier in the window cycle. The earliest edge the reference can give leads the natural one by W, 2% to 6% of T with `acq` low and at least 8% with `acq` high.

Each `ring_stage` has a main half straight to the rails (nfet_01v8_lvt 6/0.3 µm, pfet_01v8 9.6/0.15 µm) and a tuning half 1.5 times as wide, starved by vctrl and vpc beside a fixed share from `vbn` and `vbp`, with a damping resistor in each source. The pfets are standard Vt at minimum length, which gives more current per fF of gate than lvt and spreads less over the corners. The bank is binary in units of 23 fF, so the slowest band runs at about a third of the fastest, and vctrl moves the frequency by about -21% to -27% and +23% to +26% about `vmid` in every band. The table gives the ring bench's figures at the bias block's `vmid` (0.803 V at ss_hot, 0.845 V at tt, 0.887 V at ff_cold).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| fastest band at vmid (MHz) | 1277 | 999 | 1690 |
| slowest band at vmid (MHz) | 347 | 243 | 522 |
| largest band step (%) | 14.5 | 16.4 | 12.4 |
| fine range about vmid, down and up (%) | 23.6, 26.2 | 21.1, 25.7 | 27.0, 23.3 |
| K_rel within 0.1 V of vmid (/V) | 1.23 to 1.74 | 1.09 to 1.64 | 1.29 to 1.78 |
| ring power in the band nearest 800 MHz (mW) | 3.13 | 2.49 | 4.24 |

The fastest band keeps about 8% at ss_hot above the 920 MHz that leaves 15% for the drawn ring's wiring. The taps on `n1` cost about 11% of that band's speed and `pdin`'s copy of the mux's fb devices on `fb` about 12%.

| Signal | Rule |
|---|---|
| `ring_en` | low stops the ring with `n0` low, `n1` high, `fb` low and `ck` high. Its rising edge starts the ring, `n0` rising first |
| `en` | high for the window cycle; gates the reference (`refg`) and the `won` clock inside the mux; must change while `n1` is high, which the counter does when it follows `ck` |
| `acq` | static; high widens the window of the cycles that `en` selects |
| `sel` | not used inside the ring |
| `p1` | window device gate, the replica output, high in every cycle from a little before `fb` rises until `n1` rises |
| `won` | high when `n0` fell before nf, the mux's copy driven by `fb` alone, in the last window, so the reference advanced `n0`; held until the next window |
| `late` | high when `n0` fell ahead of nf's crossing of a level about 0.12 V above half supply, in the last window, so the reference advanced `n0` by more than a threshold that follows nf's ramp (1.8% to 2.2% of T in the 800 MHz band, 22 to 31 ps over 600 to 800 MHz and the corners); held until the next window |
| `vbn`, `vbp` | gate voltages of the bias mirrors that set the ring's fixed share of current |

## Counter and windows

`selcnt` counts rising edges of `ck`, which fall in the middle of the low half of `fb`, so its outputs never change near the raced edge. While `cnt_rst_n` is low the counter is held, statically, in its first state. After the ring starts, the `ck` edges are numbered from 1, and the counter's last state, which asserts `win`, covers the `fb` rising edges numbered N, 2N and so on. `ratio1 ratio0` of 00, 01 and 10 give N = 6, 7 and 8, and 11 is treated as 10.

| Output | Rule |
|---|---|
| `win` | high for the one `ck` period that holds every Nth rising edge of `fb`. It arms the detector |
| `en` | `win` and `inj_en`, from a flop of its own that samples the state before the last and `inj_en` at each rising edge of `ck`. It follows `ck` by 57 to 92 ps, so it changes while `n1` is high and settles 87 to 104 ps before `n1` falls in band 0. It gates the reference (`refg`) and the `acq` window in the ring |
| `sel` | `en` and not `p2`, one NOR gate from `p2`: the wide window. It opens 44 to 56 ps after `p2` falls and closes 40 to 69 ps after `p2` rises. The ring does not use it |
| `div` | `ck` divided by N, for the controller's counts and its reference-loss detector |
| `state3..0` | the counter state in Gray code, so that a sample taken at any time is off by at most one state |

`p1` and `acq` are not connected inside `selcnt`. The ring makes its narrow window from its `p1` replica, and its `acq` window from `n1`'s fall, enabled by `en` and `acq`.

With `acq` high the window opens on `n1`'s fall, about a sixth of a period before the natural edge. This gives the loop a wide capture range while the output is parked, and the controller returns to the narrow lead before the gate opens. The `acq` window closes 3 to 18 ps before the mux's own `n1` inverter ends the narrow one, so a reference that is still high does not hold `n0` low into the next cycle. W with `acq` is 10.35% to 18.80% of T in band 15 and the target bands at every corner, 8.04% in band 0 at ff_cold, and 7.21% and 7.25% in band 0 at tt and ss_hot, short of the 8% of the window_acq row.

## Detector and pump

`pd` takes `fb` and `ref` through `pdin`, two equal chains of two inverters (0.75/1.5 µm, then 3/6 µm), in the top as `xpd refd fbd ...`. The ring's `fb` then carries the same load in every cycle: the first inverter and a fixed copy of the mux's four fb devices wired as an inverter, which is the load the window replica and the nf trim were set for. Without the buffers the replicas' load on `fb` changed with `win` and moved the ring's edges by 126 ps a reference cycle (see the note on the detector load that changed with the window). The `ref` chain drives a dummy of the replicas' fb gates, so both chains carry equal loads and their delays cancel in the detector.

`pd` compares `ref` and `fb` through two copies of the mux stage, so that its balance sits where the mux's two branches would pull `n0` down together. The reference copy holds its `fb` input low and opens its window devices on `en_r`, which an arming latch gives only to a reference that has been low since the last window, so a reference stuck high gives no UP and a ring later than `win`'s lead still gets UP. The feedback copy holds its reference input low. Each copy drives a matched buffer into a precharge flop, and the flops are cleared by their own reset once both have set, so the gain is 1.03 at tt and ff_cold and 0.84 to 1.00 at ss_hot. The 4-bit trim is a bank of MOS-gate units on the feedback buffer, about 2.4 ps a code at tt (2.0 to 3.3 ps over the corners), which sets the lag of the natural edge behind the `n0` tie from -19.6 ps at code 0 to +22.0 ps at code 15 at tt. `pump_up` and `pump_dn` force pumping for the whole window, and `cp_en` low stops all pumping.

`up` high sources current into `vctrl` and `dn` high sinks it. The pump times each side from `up` or `dn` alone, through local make-before-break gates, so the skew of `upb` and `dnb`, which it only loads, does not reach the charge (see the note on the pump's switch timing). The pump current is I_unit m (17 + `cp_gain[2:0]`), where `cp_gain4` and `cp_gain3` choose m of 1, 43/29, 64/29 or 95/29. I_unit is 0.425 µA at tt (0.374 µA at ss_hot, 0.487 µA at ff_cold), so the codes span 7.2 to 33 µA at tt in steps of 4.3% to 5.9%, and the gain calibration can set g = 0.215 within 3% for K_rel from 0.9 to 1.9 /V and a detector gain from 1.0 to 1.35. A linear law cannot span that with steps under 6%. With `trickle` high the pump uses one unit alone, on its own small steering switches while the big ones rest, so that a forced window moves the frequency by 0.2% at most. `preset` ties `vctrl` to `vmid`.

## Bias and output

`bias` is a constant-gm reference with a kit poly resistor and a start-up circuit. Its `vbn` and `vbp` follow the constant-gm current, while `ibias`, the pump's unit, is a PTAT copy less the current of an nfet diode with a resistor across it, which holds it within 1.7% from -40 to 125 °C. It gives `ibias` to the pump, `vbn` and `vbp` to the ring and `vmid`, near the centre of the fine range, to the pump's preset switch. `bias_en` low turns it off.

`outgate` passes `ck` to `out` through a latch-and-AND gate that opens and closes only while `ck` is low, and drives 200 fF through a tapered buffer. `gate_en` is resynchronised to `ck` by two static flip-flops, which, with the latch, are held cleared while `ring_en` is low, so that no pulse reaches `out` while the ring starts. `parked` is high while the gate is closed.
