# Ledam blocks and their timing

Ledam is built from eight analog blocks, instantiated by the top level `ledam` in spice/ledam.spice. Leaf cells are xschem schematics in cells/, netlisted by `make netlists` into build/xschem/. The ring, which joins `ring_mux`, two `ring_stage` cells and the `band_bank` cells, is hand-written SPICE in spice/ring.spice. Every block runs from `vdd` (1.71 to 1.89 V) and `vss`, and every digital signal swings rail to rail.

Buses are split into single nodes with the most significant bit first (`band3 band2 band1 band0`), so that a SPICE instance lists them in port order.

## Ports

| Block | Ports, in order |
|---|---|
| `refbuf` | ref_in ref refck vdd vss |
| `ring` | ref sel en acq vctrl band3 band2 band1 band0 ring_en vbn vbp ck fb p1 p2 won late vdd vss |
| `selcnt` | ck p1 p2 ratio1 ratio0 cnt_rst_n inj_en acq en sel win div state3 state2 state1 state0 vdd vss |
| `pd` | ref fb win trim3 trim2 trim1 trim0 pump_up pump_dn cp_en up upb dn dnb vdd vss |
| `cp` | up upb dn dnb cp_gain4 cp_gain3 cp_gain2 cp_gain1 cp_gain0 trickle preset vmid ibias vctrl vdd vss |
| `loopcap` | vctrl vss |
| `bias` | bias_en ibias vbn vbp vmid vdd vss |
| `outgate` | ck gate_en ring_en out parked vdd vss |

## Ring

The ring has three inverting stages. The injection mux drives node `n0`, the first `ring_stage` drives `n1`, and the second drives `fb`, which closes the loop at the mux. The mux passes the first rising edge of `fb` or `inj`, so `n0` falls on whichever comes first, and it passes `fb` alone while `inj` is low. `inj` is the output of the capture flip-flop, clocked by `ref` with `sel` as its data, and cleared while `sel` is low.

With stage delay d and period T = 6d, the natural edges of one period are, counted from a rising `n0`:

| Node | Rises | Falls |
|---|---|---|
| `n0` | 0 | 3d |
| `n1` | 4d | d |
| `fb` | 2d | 5d |
| `p1` | 2d less the lead | 5d less the lead |
| `p2` (buffered `n1`) | about 4d | about d |
| `ck` (buffered, inverted `fb`) | about 5d | about 2d |

The raced edge is the rising edge of `fb`, and it leaves the ring as the falling edge of `ck` and `out`. `p1` comes from a replica stage with the ring's own bias, fine control and band load, so its lead tracks process, band and `vctrl`. Its lead must be 2% to 5% of T at every corner and band.

| Signal | Rule |
|---|---|
| `vctrl` | the frequency rises with `vctrl`, and the fine range covers at least ±17% of the frequency at `vmid` between 0.45 and 1.25 V |
| `band3..0` | a high bit switches its capacitors in, so code 0 is the fastest band and code 15 the slowest. Adjacent bands are at most 12% apart |
| `ring_en` | low stops the ring with `n0` low, `n1` high, `fb` low and `ck` high. Its rising edge starts the ring, `n0` rising first |
| `won` | high when `inj` beat `fb` in the last window, held until the next window |
| `late` | high when `fb` was still low about 3% of T after `inj`, held until the next window |
| `vbn`, `vbp` | gate voltages of the bias mirrors that set the ring's fixed share of current |

## Counter and windows

`selcnt` counts rising edges of `ck`, which fall in the middle of the low half of `fb`, so its outputs never change near the raced edge. While `cnt_rst_n` is low the counter is held, statically, in its first state. After the ring starts, the `ck` edges are numbered from 1, and the counter's last state, which asserts `win`, covers the `fb` rising edges numbered N, 2N and so on. `ratio1 ratio0` of 00, 01 and 10 give N = 6, 7 and 8, and 11 is treated as 10.

| Output | Rule |
|---|---|
| `win` | high for the one `ck` period that holds every Nth rising edge of `fb`. It arms the detector |
| `en` | `win` and `inj_en`. It changes just after a rising edge of `ck` and enables the ring's window replicas, so that they rise only in the window cycle |
| `sel` | `en` and not `p2`, one NOR gate from `p2`: the wide window. It opens 44 to 56 ps after `p2` falls, about a sixth of a period before `fb` rises, and closes 40 to 69 ps after `p2` rises. It cuts the mux's pull-up in every window cycle, whatever `acq` is |

`p1` and `acq` are not connected inside `selcnt`. The ring makes its narrow window, and its wider `acq` window, from its own replicas.
| `div` | `ck` divided by N, for the controller's counts and its reference-loss detector |
| `state3..0` | the counter state in Gray code, so that a sample taken at any time is off by at most one state |

With `acq` high the window opens about a sixth of a period early. This gives the loop a wide capture range while the output is parked, and the controller returns to the narrow lead before the gate opens.

## Detector and pump

`pd` compares `ref` and `fb` through replicas of the paths that race at the mux: a copy of the capture flip-flop, armed by `win`, and a copy of the mux's `inj` input on the reference side, and a copy of the mux's `fb` input on the feedback side. Its zero is therefore the instant at which `inj` and `fb` tie at the mux. The 4-bit trim is a capacitive delay that sets the lag of the natural edge behind `inj` at balance, nominally 4 ps a code from -24 ps at code 0. `pump_up` and `pump_dn` force pumping for the whole window, and `cp_en` low stops all pumping.

`up` high sources current into `vctrl` and `dn` high sinks it, and `upb` and `dnb` are their complements. The pump current is I_unit m (17 + `cp_gain[2:0]`), where `cp_gain4` and `cp_gain3` choose m of 1, 43/29, 64/29 or 95/29. I_unit is 0.425 µA at tt (0.374 µA at ss_hot, 0.487 µA at ff_cold), so the codes span 7.2 to 33 µA at tt in steps of 4.3% to 5.9%, and the gain calibration can set g = 0.215 within 3% for K_rel from 0.9 to 1.9 /V and a detector gain from 1.0 to 1.35. A linear law cannot span that with steps under 6%. With `trickle` high the pump uses one unit alone, so that a forced window moves the frequency by 0.2% at most. `preset` ties `vctrl` to `vmid`.

## Bias and output

`bias` is a constant-gm reference with a kit poly resistor and a start-up circuit. Its `vbn` and `vbp` follow the constant-gm current, while `ibias`, the pump's unit, is a PTAT copy less the current of an nfet diode with a resistor across it, which holds it within 1.7% from -40 to 125 °C. It gives `ibias` to the pump, `vbn` and `vbp` to the ring and `vmid`, near the centre of the fine range, to the pump's preset switch. `bias_en` low turns it off.

`outgate` passes `ck` to `out` through a latch-and-AND gate that opens and closes only while `ck` is low, and drives 200 fF through a tapered buffer. `gate_en` is resynchronised to `ck` by two static flip-flops, which, with the latch, are held cleared while `ring_en` is low, so that no pulse reaches `out` while the ring starts. `parked` is high while the gate is closed.
