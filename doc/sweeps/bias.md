# Bias generator sweeps

## Design

`bias` (cells/bias.sch) is a constant-gm core with K = 4. The diode MN1 (nfet_01v8 W 2, L 1) and MN2, four times its size with about 9.5 kohm of res_high_po_0p35 (L 8.9 µm) in its source, share their gate `vgn`, and a pfet_01v8_lvt mirror (W 4, L 1) closes the loop at `vpg`. The gm of MN1 is then close to 1/R, and 10 µA flows in each branch at tt. The core pfets are lvt because with the 1 V threshold of pfet_01v8 the core started only near the full supply at ff_cold (see the note on headroom).

Two lvt pfets on `vpg` feed the ring's bias, 10 µA each. One feeds the `vbn` diode (nfet_01v8 W 2, L 1, source at `vss`), and an nfet W 2, L 1 on `vbn` pulls 10 µA from the `vbp` diode (pfet_01v8 W 4, L 1, source at `vdd`). `vbn` carries 0.5 pF of MIM to `vss` and `vbp` 0.5 pF to `vdd`, which filter the kickback of the ring's mirrors. These currents keep the constant-gm behaviour, rising from 0.81 to 1.24 times their 27 °C value between -40 and 125 °C.

`ibias`, which sets the pump's unit, is flat over temperature instead. It is the sum of a PTAT part and a CTAT part, made without a second loop:

- MXF (lvt, W 4) feeds 10 µA of the core's PTAT current into MX, a diode nfet_01v8 of W 4, L 1, with RX (four res_high_po_0p35 of L 25 µm in series, 114 kohm) across it. RX takes Vgs/RX, which falls with temperature, and MX takes the rest.
- MOI (lvt, W 4.25) sources 10.6 µA of PTAT current into `ibias`, and MXO, a copy of MX, takes the current of MX out again.

So `ibias` = 10.6 µA x (PTAT) - (10 µA x (PTAT) - Vgs/RX), a small PTAT part plus Vgs/RX, about 6.9 µA at tt. The width of MOI sets the balance: it was tuned for a flat pump unit rather than a flat `ibias`, since the pump's mirrors add about +2.7% from -40 to 125 °C (see the sweep record). The branch has no loop, so it needs no start-up of its own and cannot oscillate (see the note on the CTAT loop). With `bias_en` low the core stops, MXK holds `ctd` low, and `ibias` is zero.

`vmid` comes from a divider of 19 equal res_high_po_0p35 units (L 2.86 µm, about 4.2 kohm each), 9 below `vmid` and 10 above, with a pfet switch (about 700 ohm) at the top. It gives 0.845 V at 1.8 V and scales with the supply. Its source resistance is 20 kohm, and it draws 22 µA.

The start-up circuit pulls `vpg` towards `vgn` through MS3 while `vgn` is low. MS2 pulls the start-up node low once the core runs, against a weak pull-up (pfet W 0.42, L 16) that then draws 0.7 µA.

| Port | Direction | Level, load or drive |
|---|---|---|
| `bias_en` | in | one minimum inverter and three switch gates. High runs the bias |
| `ibias` | out | 6.9 µA at tt (6.1 µA at ss_hot, 8.0 µA at ff_cold), flat within 2.6% over -40 to 125 °C, sourced into the pump's diode. No current when off |
| `vbn` | out | gate of a diode nfet_01v8 W 2, L 1 at 10 µA, 0.78 V. `vss` when off |
| `vbp` | out | gate of a diode pfet_01v8 W 4, L 1 at 10 µA, 0.55 to 0.57 V. `vdd` when off |
| `vmid` | out | 9/19 of `vdd` less the drop of the top switch (0.845 V at 1.8 V), 20 kohm source. `vss` when off |

A ring mirror of L 1 with 0.9 V on its drain carries 10.1 µA from `vbn` and 9.6 µA from `vbp` at tt.

## Testbenches

benches/bias/bias.sp runs two copies of the bias in one transient of 3 µs. The first has a steady supply, `bias_en` rising at 200 ns through 1 kohm, and the real pump (code 11, idle) with the real `loopcap` as the load on `ibias` and `vmid`. `vctrl` starts at 0.45 V (`.ic`) and `preset` is high from 1500 to 2000 ns. A ring stand-in hangs one L 1 mirror on each of `vbn` and `vbp` into 0.9 V and 100 fF of gate load on each. The bias, the pump and the ring stand-in have separate supplies. The second copy starts from a supply ramp from 0 to `vdd` between 100 and 2100 ns, with `bias_en` tied to its supply through 1 kohm and a stand-in for the pump's diode (80 nfet W 1, L 4) on `ibias`.

benches/bias/bias_temp.sp finds the operating point of one bias with the real pump on `ibias` and the two ring mirrors, at -40, 0, 27, 85 and 125 °C at the corner's supply, and then at 1.71, 1.8 and 1.89 V at 27 °C. The pump holds `vctrl` at 0.85 V and gives its trickle unit (the mean of up and down with `trickle` high) and its up current at codes 0 and 31.

| Figure | Meaning |
|---|---|
| `ibias_off_na`, `idd_off_na` | `ibias` and the bias supply current before `bias_en` rises |
| `vbn_off_v`, `vbp_off_v`, `vmid_off_v` | outputs before `bias_en` rises |
| `ibias_ua`, `vbn_v`, `vbp_v`, `vmid_v` | outputs, averaged from 1300 to 1400 ns |
| `i_ring_n_ua`, `i_ring_p_ua` | currents of the two ring mirrors |
| `idd_bias_ua`, `power_bias_uw` | bias supply current and power, `ibias` included |
| `idd_cp_ua`, `power_cp_g11_uw` | pump supply current and power at code 11 |
| `t_start_en_ns` | from `bias_en` to 90% of the settled `ibias` |
| `ibias_ramp_ua`, `t_start_ramp_ns`, `vdd_at_start_v` | the ramped copy: settled `ibias`, time from the start of the ramp to 90% of it, and the supply at that time |
| `v_before`, `t_preset_ns` | `vctrl` before the preset, and the time to come within 1 mV of its final value |
| `ibias_ua_tT`, `i_unit_ua_tT`, `i_g0_ua_tT`, `i_g31_ua_tT` | bias_temp at temperature T (m40, 0, 27, 85, 125): `ibias`, the pump's unit, and its up current at codes 0 and 31 |
| `i_ring_n_ua_tT`, `i_ring_p_ua_tT`, `vmid_v_tT` | the ring mirrors and `vmid` at temperature T |
| `ibias_ua_vV`, `i_unit_up_ua_vV`, `vmid_v_vV` | bias_temp at supply V (171, 180, 189) and 27 °C, with the up trickle unit |

The averages are needed because trap integration rings on the supply currents (see the note on that ringing).

You run them with `signoff sim signoff/ledam.toml bias --corner CORNER` and `signoff sim signoff/ledam.toml bias_temp --corner CORNER`. bias takes about 5 s a corner and bias_temp about 2 s.

## Results

The pump's unit against temperature, command `signoff sim signoff/ledam.toml bias_temp --corner tt` (and ss_hot, ff_cold). Each run holds its corner's process, resistance, capacitance and supply and moves only the temperature.

| Temperature (°C) | -40 | 0 | 27 | 85 | 125 |
|---|---|---|---|---|---|
| `i_unit_ua`, tt (1.8 V) | 0.4203 | 0.4244 | 0.4246 | 0.4221 | 0.4195 |
| `i_unit_ua`, ss, res and cap high (1.71 V) | 0.3730 | 0.3790 | 0.3795 | 0.3769 | 0.3737 |
| `i_unit_ua`, ff, res and cap low (1.89 V) | 0.4868 | 0.4908 | 0.4915 | 0.4907 | 0.4902 |
| `ibias_ua`, tt | 6.973 | 6.977 | 6.944 | 6.841 | 6.764 |
| `ibias_ua`, ss | 6.252 | 6.287 | 6.260 | 6.155 | 6.069 |
| `ibias_ua`, ff | 7.989 | 7.991 | 7.967 | 7.893 | 7.850 |
| `i_g0_ua` / `i_g31_ua`, tt | 7.13 / 32.72 | 7.20 / 33.05 | 7.20 / 33.07 | 7.16 / 32.89 | 7.12 / 32.70 |
| `i_ring_n_ua`, tt | 8.13 | 9.33 | 10.06 | 11.49 | 12.42 |

The unit stays within 1.2% of its 27 °C value at tt, 1.7% at ss and 1.0% at ff, where the constant-gm current it replaces moved from 0.81 to 1.24 times. It is highest near 0 to 27 °C and falls by up to 1.7% towards both ends, so a loop calibrated at any temperature sees its pump move by at most 1.7%. The process spread at 27 °C is 0.894 to 1.157 of tt, which the gain code covers (see Charge pump and loop capacitor sweeps, Loop gain).

At 27 °C and tt the up unit is 0.4176, 0.4244 and 0.4310 µA at 1.71, 1.8 and 1.89 V (±1.6% for ±5% of supply), and `ibias` 6.888, 6.944 and 6.998 µA.

Command `signoff sim signoff/ledam.toml bias --corner tt` (and ss_hot, ff_cold):

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| `ibias_ua` | 6.944 | 6.069 | 7.989 |
| `vbn_v` | 0.784 | 0.784 | 0.785 |
| `vbp_v` | 0.546 | 0.555 | 0.573 |
| `vmid_v` | 0.845 | 0.803 | 0.888 |
| `i_ring_n_ua` / `i_ring_p_ua` | 10.06 / 9.65 | 10.36 / 9.95 | 10.08 / 9.69 |
| `idd_bias_ua` | 85.2 | 82.6 | 90.7 |
| `power_bias_uw` | 153 | 141 | 172 |
| `power_cp_g11_uw` | 64 | 53 | 77 |
| `t_start_en_ns` | 28 | 36 | 20 |
| `ibias_ramp_ua` | 6.944 | 6.069 | 7.989 |
| `t_start_ramp_ns` (`vdd_at_start_v`) | 1398 (1.26 V) | 1368 (1.17 V) | 1403 (1.33 V) |
| `t_preset_ns` from 0.45 V | 107 | 140 | 81 |
| `ibias_off_na` | 0.034 | 1.34 | 0.003 |
| `idd_off_na` | 0.16 | 5.9 | 0.03 |
| `vbn_off_v`, `vmid_off_v` | under 1 µV | under 10 µV | under 1 µV |
| `vbp_off_v` | 1.8 | 1.71 | 1.89 |

The bias starts within 36 ns of `bias_en` and, on the supply ramp, reaches 90% of its current once the supply passes 1.17 to 1.33 V, below the 1.71 V minimum. Both copies settle to the same currents. With the real `vmid` the pump presets `loopcap` to within 1 mV in 81 to 140 ns.

The bias draws about 20 µA in its core, 20 µA for `vbn` and `vbp`, 22 µA in the divider, 10 µA in the feed of MX, 10.6 µA through MOI (of which `ibias` is what MXO leaves) and under 1 µA in the start-up circuit. With the pump at code 11 the two take 217 µW at tt (153 µW of bias, 64 µW of pump), against 270 µW in the power budget.

## Sweep record

### Flat unit for the pump

Every run below used `signoff sim signoff/ledam.toml bias_temp --corner CORNER`, the deck of that time, and the schematic written by a scratch script (build/dev/gen_bias.py) with the sizes given.

#### Self-biased Vgs-over-R loop

A scratch copy of the bias with a CTAT loop added (build/dev/biasx.spice, bench `bx_temp` of build/dev/dev.toml, operating points at -40, 27 and 125 °C) was run with the loop's nfet at W 8 L 4, W 8 L 1, W 20 L 1, W 40 L 1 and W 80 L 1 and 100 or 200 µm of resistor. With W 80, 200 µm and output copies of 1 (PTAT) and 5 (CTAT) it gave 10.30, 10.25 and 10.32 µA at tt, 9.16 to 9.03 µA at ss_hot and 11.85 to 12.24 µA at ff_cold. These figures are void: the scratch loop used the net name `d1`, which the divider also uses (see the note on the net clash).

In the schematic (cells/bias.sch, resistor as eight of L 25 µm) and the first bias_temp deck, with a diode stand-in on `ibias`, the same loop gave at tt 10.03, 10.00, 10.00, 10.04 and 10.10 µA over the five temperatures, with the same clash. After renaming the nets, and with the real pump on `ibias` in bias_temp from then on, copies of 5 and 1 gave 8.61 down to 7.61 µA at tt, 4 and 2 gave 9.50 up to 10.04 µA, 3.5 and 2.2 gave 9.33 to 10.26 µA, 4.4 and 1.7 gave 9.36, 9.42, 9.44, 9.43 and 9.41 µA (8.31 to 8.15 at ss_hot, 10.89 to 11.42 at ff_cold), and 4.2 and 1.8 gave 9.33 to 9.58 µA. The pump then showed `vbp` wandering at idle, and a transient of the bias (build/dev/bdbg.sp) showed the loop oscillating (see the note on the CTAT loop). The loop was dropped.

#### Open-loop CTAT branch

With MXF W 4, MX W 4, RX of four L 25 µm and MXO one copy, the width of MOI gave:

| MOI W | `ibias_ua` at -40 / 27 / 125 °C, tt | `i_unit_ua` at -40 / 27 / 125 °C, tt | `i_unit_ua`, ss | `i_unit_ua`, ff |
|---|---|---|---|---|
| 6 | 10.14 / 10.72 / 11.37 | not read | not read | not read |
| 8 (MXO two copies) | 12.22 / 11.48 / 10.37 | not read | not read | not read |
| 4.9 | 8.134 / 8.327 / 8.482 | 0.4894 / 0.5079 / 0.5240 | 0.4347 / 0.4529 / 0.4650 | 0.5668 / 0.5899 / 0.6166 |
| 4.8 | 7.956 / 8.114 / 8.219 | 0.4788 / 0.4951 / 0.5081 | 0.4252 / 0.4416 / 0.4511 | 0.5545 / 0.5749 / 0.5973 |
| 4.65 | 7.688 / 7.796 / 7.824 | 0.4628 / 0.4759 / 0.4840 | 0.4110 / 0.4247 / 0.4301 | 0.5361 / 0.5522 / 0.5682 |
| 4.25 | 6.973 / 6.944 / 6.764 | 0.4203 / 0.4247 / 0.4195 | 0.3730 / 0.3795 / 0.3737 | 0.4868 / 0.4915 / 0.4902 |

The unit, read from MOI W 4.9 on, rises about 2.7% more than `ibias` over the range. W 4.25 flattens the unit and was kept. The bias transient (build/dev/bdbg.sp) then settled within 100 ns of `bias_en` and stayed within 0.2%.

#### Final runs

`signoff sim signoff/ledam.toml bias --corner tt` (and ss_hot, ff_cold), with the stand-in of the pump's diode changed to 80 nfet W 1, L 4, and bias_temp at the three corners gave the results tables.

### First cut

#### First sizing

The first netlist of the bias left the `vbn` port unconnected, because its label sat beside the diode's drain pin rather than on it. Reading the netlist caught it before any run, and the diode's drain net is now `vbn` itself.

`signoff sim build/dev/bias.toml bias --corner tt` with pfet_01v8 in the core and the output mirrors and R1 of L 10 µm gave 7.49 µA. The off-state supply current read 2.4e-05 µA, which is 24 pA (the figure was renamed to nA). R1 of L 8.56 µm gave 9.23 µA, and L 7.8 µm gave 10.50, 11.09 and 10.17 µA at tt, ss_hot and ff_cold. On the ramp, 90% of the current came at 1.69 V at tt, at 1.43 V at ss_hot, and only after the ramp had ended at ff_cold (see the note on headroom).

A scratch deck with `bias_en` low and an operating point alone (build/dev/bias_off.sp, bench `bias_off`) confirmed the off state at tt: 23 pA from the supply, `vbp` at the supply and the other outputs under 0.2 µV.

#### Core in lvt

With pfet_01v8_lvt in the core and on `vpg` and R1 still of L 7.8 µm, the current rose to 11.92, 12.41 and 11.92 µA, and 90% came at 1.47, 1.39 and 1.56 V on the ramp. `signoff sim build/dev/bias.toml bias_temp --corner tt` then gave 10.48 µA at 27 °C with L 8.6 µm and 10.03 µA with L 8.9 µm. That deck first printed names with a minus sign and a decimal point (`ibias_ua_tm-40`, `ibias_ua_v1.71`), which are not figure names, and now takes its tags from a separate list.

#### Divider and start-up

A divider of 8 units below `vmid` and 9 above gave 0.8395 V at tt, and 9 below and 10 above give 0.845 V. An operating-point deck (build/dev/bias_op.sp, bench `bias_op`) showed the start-up pull-up of L 8 µm drawing 1.39 µA once the core ran. At L 16 µm it draws 0.68 µA at tt, 0.47 µA at ss_hot and 0.99 µA at ff_cold, and MS3 carries under 1e-19 A.

#### Supply current

After that change ff_cold read 9.99 µA of `ibias` and 147 µW, against 10.11 µA and 160 µW before, though the core had not moved. A wave dump (build/dev/bias_dbg.sp, bench `bias_dbg`) showed the supply current zig-zagging by 5 µA from one 2 ns time step to the next, and the single samples at 1400 ns had caught different phases of it. The deck now averages over 100 ns.

#### Enable logic length

The enable inverter and the switches on `bias_en` went from 0.15 to 0.3 µm length. Only `t_start_en_ns` moved, by under 1 ns. The results table is from this last run.
