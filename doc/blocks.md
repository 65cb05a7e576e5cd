# Ledam blocks and their timing

Ledam is built from eight analog blocks, instantiated by the top level `ledam` in spice/ledam.spice. Leaf cells are xschem schematics in cells/, netlisted by `make netlists` into build/xschem/. The ring, which joins `ring_mux`, two `ring_stage` cells and the `band_bank` cells, is hand-written SPICE in spice/ring.spice. Every block runs from `vdd` (1.71 to 1.89 V) and `vss`, and every digital signal swings rail to rail.

Buses are split into single nodes with the most significant bit first (`band3 band2 band1 band0`), so that a SPICE instance lists them in port order.

## Ports

| Block | Ports, in order |
|---|---|
| `refbuf` | ref_in ref refck vdd vss |
| `ring` | ref sel en acq vctrl band3 band2 band1 band0 ring_en vbn vbp ck fb p1 p2 won late early n0d nfd vdd vss |
| `selcnt` | ck p1 p2 ratio1 ratio0 cnt_rst_n inj_en acq en sel win div state3 state2 state1 state0 vdd vss |
| `pd` | ref n0d nfd win trim3 trim2 trim1 trim0 pump_up pump_dn cp_en up upb dn dnb vdd vss |
| `cp` | up upb dn dnb cp_gain4 cp_gain3 cp_gain2 cp_gain1 cp_gain0 trickle preset vmid ibias vctrl vdd vss |
| `loopcap` | vctrl vss |
| `bias` | bias_en ibias vbn vbp vmid vdd vss |
| `outgate` | ck gate_en ring_en out parked vdd vss |

## Ring

The ring has three inverting stages. The injection mux drives `n0`, the first `ring_stage` drives `n1`, and the second drives `fb`, which closes the loop at the mux. `n0` falls when the `fb` branch pulls it down or, in the window cycle, when the reference branch does, and no flip-flop stands between the reference and `n0`.

With stage delay d and period T = 6d, the edges of one period, counted from a rising `n0`, are: `n1` falls at d, `fb` rises at 2d (the raced edge), `n0` falls at 3d, `n1` rises at 4d, `fb` falls at 5d. `ck` is `n1` through two inverters, so it rises a little after `n1`, a sixth of a period ahead of `fb`'s fall. `p2` is `n1` through two inverters too.

The mux's pull-up is cut in every cycle from `n1`'s fall to `n1`'s rise, so `n0` floats high for about a sixth of a period before a branch pulls it down. The two pull-down branches are stacks of the same kind. In the `fb` branch the `fb` device sits next to `n0`, the hold-off device under it and the damping resistor (and, in the tuning half, the `vctrl` tail) under that. In the reference branch the window device sits next to `n0`, the reference device under it and its own damping resistor under that. Every device and resistor from `n0` and nf to the rails is wide for the drawn `n0` (74 fF with its bank), so that band 0 reaches BAND's 650 MHz at `vmid` at ss, 1.71 V, -40 °C, and the `refg` driver and the hold-off gates are wide in proportion, so that the reference keeps its share of `n0`'s edge.

**Takeover.** In the window cycle the hold-off device is off from nf's rise until nf falls, so the reference branch alone pulls `n0` down when the reference comes between the window's opening and the hold-off's end. Once the reference gate `refg` has risen, the hold-off stays off until the window cycle ends, so the `fb` branch never joins the reference on `n0`'s tail. A window cycle without a reference edge ends when the hold-off does, 17% to 20% of T later than the others at tt. The hold-off's gate is the inverse of `en` and (nf or `refg`). It switches while `fb` is low, when the `fb` device keeps the hold-off's node away from `n0`.

**Window.** The window replica, a stage of 0.3 times the ring's width on `n1` with the ring's bias and a bank scaled with it, drives `p1` in every cycle, and `p1` drives the window devices directly. Its own bank makes its delay follow the band, and a 1.7 µm MIM on `p1` places the opening so that W is 3.2% to 3.8% of T at tt in every band that the window bench sweeps. The reference device takes `refg`, NOR(NAND(`ref`, `en`), `n1`), so the reference can pull `n0` only in the window cycle and only while `n1` is low, and `n0` sees the same load and the same charge sharing in every cycle. The NOR's `n1` pfet sits at the rail, with a small nfet holding the node under it low while `n1` is high, so a reference edge after the window couples nothing into `n1`. With `acq` high, NAND(`en`, `acq`) enables a third pull-up leg on the replica, so `p1` rises earlier in the window cycle by a share of a stage delay, and the wide window scales with the band like the narrow one. The earliest edge the reference can give leads the natural one by W.

**nf and the samplers.** nf is the mux's copy of `n0` driven by `fb` alone: the same pull-up with its header and starving, the same `fb` devices and hold-off devices (held on through a copy of the hold-off gate on `n0`), the same window devices and their nodes (nf's held on, as `n0`'s are whenever `n0` falls), and in the ring the same band bank and a copy of the first stage, loaded by a band bank and a capacitor. Three NAND mutexes race `n0` against nf in the window cycle, each through sense inverters of equal load on both nodes, and master-slave latches clocked by NAND(`p1`, `en`) hold their verdicts until the next window. The clock gate is 1.5 µm wide so that it swings fully in band 0, where `n0` and nf stop short of the rails.

Each `ring_stage` has a main half straight to the rails (nfet_01v8_lvt 6/0.3 µm, pfet_01v8 9.6/0.15 µm) and a tuning half 1.5 times as wide, starved by vctrl and vpc beside a fixed share from `vbn` and `vbp`, with a damping resistor in each source. The pfets are standard Vt at minimum length, which gives more current per fF of gate than lvt and spreads less over the corners. The bank is binary in units of 25 fF (3.4 µm MIM), so the slowest band runs at about a third of the fastest, and vctrl moves the frequency by about -21% to -27% and +23% to +26% about `vmid` in every band. The table gives the ring's figures at the bias block's `vmid` (0.803 V at ss_hot, 0.845 V at tt, 0.887 V at ff_cold). The schematic rows are the schematic ring with its estimated wire loads of 10 to 14 fF a node, from the ring bench of the whole run ci-final for the bands at `vmid` and of the ring sweeps (run rs-c6, before the window came from `p1`) for the rest. The drawn ring that ships is slower, because its wiring puts 56 to 88 fF on a ring node (Ring layout): its rows come from the band bench on its extraction (runs co-m-band-tt, co-m-band-ss_hot, co-m-band-ff_cold). If you force a band by hand (CTRL manual, BAND), choose it from the drawn ring's rows. The table is from the draw before the mux's drive stacks were widened and the bank's unit grew from 23 to 25 fF; the present draw's band 0 and band 15 at every crossing are in Corner crossings.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| fastest band at vmid, schematic (MHz) | 1257 | 992.9 | 1664 |
| fastest band at vmid, drawn (MHz) | 941.6 | 737.2 | 1263 |
| slowest band at vmid, schematic (MHz) | 343.7 | 240.9 | 518.5 |
| slowest band at vmid, drawn (MHz) | 309.1 | 218.8 | 465.8 |
| largest band step (%) | 14.5 | 16.4 | 12.4 |
| fine range about vmid, down and up (%) | 23.6, 26.2 | 21.1, 25.7 | 27.0, 23.3 |
| K_rel within 0.1 V of vmid (/V) | 1.23 to 1.74 | 1.09 to 1.64 | 1.29 to 1.78 |
| ring power in the band nearest 800 MHz (mW) | 3.13 | 2.49 | 4.24 |

The schematic's fastest band keeps 7.9% at ss_hot above the 920 MHz that leaves 15% for the drawn ring's wiring, but the drawn ring loses 24% to 26% in that band and 9% to 10% in the slowest. The takeover mux of this table loaded `n1` with the `acq` NOR and `ce` and `fb` with nf's copy of the mux; the figures of the mux with the window from `p1` itself are in the ring sweeps.

| Signal | Rule |
|---|---|
| `ring_en` | low stops the ring with `n0` low, `n1` high, `fb` low and `ck` high. Its rising edge starts the ring, `n0` rising first |
| `en` | high for the window cycle; gates the reference (`refg`), the hold-off and the samplers' clock inside the mux; must change while `n1` is high, which the counter does when it follows `ck` |
| `acq` | static; high widens the window of the cycles that `en` selects |
| `sel` | not used inside the ring |
| `p1` | the window replica's output, high in every cycle from a little before `fb` rises until `n1` rises |
| `won` | high when `n0` fell before nf in the last window (its half-supply sense against nf's), held until the next window |
| `late` | high when `n0` fell ahead of nf's crossing of a level about 0.12 V above half supply, in the last window, so the reference led by more than a threshold on nf's ramp; held until the next window |
| `early` | high when nf fell ahead of `n0`'s crossing of the same high level, so the reference came later than the tie by more than the mirror threshold, or not at all; held until the next window |
| `n0d`, `nfd` | `n0` and nf through three inverters each, rising as they fall: the detector's edges |
| `vbn`, `vbp` | gate voltages of the bias mirrors that set the ring's fixed share of current |

The window bench measures the takeover, the samplers and the detector at bands 0 and 15 and at the target bands of N = 6, 7 and 8 (see the window sweeps for the figures). Because the reference's `n0` edge is steeper than the natural one, the senses and the first stage both answer it earlier than its half-supply point says, so the bench places every flip on the reference's timing and takes the tie at the ring's next `fb` edge.

## Counter and windows

`selcnt` counts rising edges of `ck`, which fall in the middle of the low half of `fb`, so its outputs never change near the raced edge. While `cnt_rst_n` is low the counter is held, statically, in its first state. After the ring starts, the `ck` edges are numbered from 1, and the counter's last state, which asserts `win`, covers the `fb` rising edges numbered N, 2N and so on. `ratio1 ratio0` of 00, 01 and 10 give N = 6, 7 and 8, and 11 is treated as 10.

| Output | Rule |
|---|---|
| `win` | high for the one `ck` period that holds every Nth rising edge of `fb`. It arms the detector |
| `en` | `win` and `inj_en`, from a flop of its own that samples the state before the last and `inj_en` at each rising edge of `ck`. It follows `ck` by 57 to 92 ps, so it changes while `n1` is high and settles 87 to 104 ps before `n1` falls in band 0. It gates the reference (`refg`) and the replica's `acq` leg in the ring |
| `sel` | `en` and not `p2`, one NOR gate from `p2`: the wide window. It opens 44 to 56 ps after `p2` falls and closes 40 to 69 ps after `p2` rises. The ring does not use it |
| `div` | `ck` divided by N, for the controller's counts and its reference-loss detector |
| `state3..0` | the counter state in Gray code, so that a sample taken at any time is off by at most one state |

`p1` and `acq` are not connected inside `selcnt`. The ring makes both windows from its `p1` replica, the wide one by enabling a third pull-up leg of the replica with `en` and `acq`.

With `acq` high the window opens 8% to 14% of T ahead of the natural edge. This gives the loop a wide capture range while the output is parked, and the controller returns to the narrow lead before the gate opens.

## Detector and pump

`pd` is a phase-frequency detector on the mux's own edges: `n0d` sets the up flop and `nfd` the down flop, so its zero is the tie of `n0` with nf, the place where `won` flips, in every band and corner. It loads neither `fb` nor `ref` beyond one gate. An arming latch, set while `ref` is low and cleared by a short pulse after the detector's window ends, decides which edge clocks the up flop: `n0d` when armed, `nfd` otherwise, through equal gates on both sides. A reference that has not been low since the last window therefore gives no UP (about 15 ps of DN, from the slower inputs of the unarmed path), and a ring later than `win`'s lead, whose reference came before the window opened, still gets UP from the early `n0` edge. Each edge passes a matched buffer whose bank node carries MOS-gate units: the trim bank on the nf side (1, 2, 4 and 8 units for `trim0..3`, a high bit taking its units out) and a fixed copy held at code 7 on the `n0` side, so code 7 balances with `n0` and nf together and each code moves the balance by 1.7 to 2.2 ps of `n0`'s lead over the corners (pd_gain). The flops are cleared by their own delayed reset once both have set, so the net pulse is the lead times 1.03 to 1.04, and are held clear while winx is low. winx is `win` held high about 800 ps longer at tt, since the edges reach the flops about 450 ps after `n0` falls. It must end before the next cycle's edges reach the flops, because the flops re-arm once their reset has cleared them. `pump_up` and `pump_dn` force pumping for the whole `win`, and `cp_en` low stops all pumping.

`up` high sources current into `vctrl` and `dn` high sinks it. The pump times each side from `up` or `dn` alone, through local make-before-break gates, so the skew of `upb` and `dnb`, which it only loads, does not reach the charge (see the note on the pump's switch timing). The pump current is I_unit m (17 + `cp_gain[2:0]`), where `cp_gain4` and `cp_gain3` choose m of 1, 43/29, 64/29 or 95/29. I_unit is 0.425 µA at tt (0.374 µA at ss_hot, 0.487 µA at ff_cold), so the codes span 7.2 to 33 µA at tt in steps of 4.3% to 5.9%, and the gain calibration can set g = 0.215 within 3% for K_rel from 0.9 to 1.9 /V and a detector gain from 1.0 to 1.35. A linear law cannot span that with steps under 6%. With `trickle` high the pump uses one unit alone, on its own small steering switches while the big ones rest, so that a forced window moves the frequency by 0.2% at most. `preset` ties `vctrl` to `vmid`.

## Bias and output

`bias` is a constant-gm reference with a kit poly resistor and a start-up circuit. Its `vbn` and `vbp` follow the constant-gm current, while `ibias`, the pump's unit, is a PTAT copy less the current of an nfet diode with a resistor across it, which holds it within 1.7% from -40 to 125 °C. It gives `ibias` to the pump, `vbn` and `vbp` to the ring and `vmid`, near the centre of the fine range, to the pump's preset switch. `bias_en` low turns it off.

`outgate` passes `ck` to `out` through a latch-and-AND gate that opens and closes only while `ck` is low, and drives 200 fF through a tapered buffer. `gate_en` is resynchronised to `ck` by two static flip-flops, which, with the latch, are held cleared while `ring_en` is low, so that no pulse reaches `out` while the ring starts. `parked` is high while the gate is closed.
