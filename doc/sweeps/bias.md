# Bias generator sweeps

## Design

`bias` (cells/bias.sch) is a constant-gm core with K = 4. The diode MN1 (nfet_01v8 W 2, L 1) and MN2, four times its size with about 9.5 kohm of res_high_po_0p35 (L 8.9 µm) in its source, share their gate `vgn`, and a pfet_01v8_lvt mirror (W 4, L 1) closes the loop at `vpg`. The gm of MN1 is then close to 1/R, and 10 µA flows in each branch at tt. The core pfets are lvt because with the 1 V threshold of pfet_01v8 the core started only near the full supply at ff_cold (see the note on headroom).

Three more lvt pfets on `vpg` give the outputs, 10 µA each. One sources `ibias` into the pump's diode. One feeds the `vbn` diode (nfet_01v8 W 2, L 1, source at `vss`), and an nfet W 2, L 1 on `vbn` pulls 10 µA from the `vbp` diode (pfet_01v8 W 4, L 1, source at `vdd`). `vbn` carries 0.5 pF of MIM to `vss` and `vbp` 0.5 pF to `vdd`, which filter the kickback of the ring's mirrors.

`vmid` comes from a divider of 19 equal res_high_po_0p35 units (L 2.86 µm, about 4.2 kohm each), 9 below `vmid` and 10 above, with a pfet switch (about 700 ohm) at the top. It gives 0.845 V at 1.8 V and scales with the supply. Its source resistance is 20 kohm, and it draws 22 µA.

The start-up circuit pulls `vpg` towards `vgn` through MS3 while `vgn` is low. MS2 pulls the start-up node low once the core runs, against a weak pull-up (pfet W 0.42, L 16) that then draws 0.7 µA.

With `bias_en` low every branch is off and the outputs sit at their rails.

| Port | Direction | Level, load or drive |
|---|---|---|
| `bias_en` | in | one minimum inverter and two switch gates. High runs the bias |
| `ibias` | out | 10 µA sourced into the pump's diode (0.66 V). No current when off |
| `vbn` | out | gate of a diode nfet_01v8 W 2, L 1 at 10 µA, 0.78 V. `vss` when off |
| `vbp` | out | gate of a diode pfet_01v8 W 4, L 1 at 10 µA, 0.55 to 0.57 V. `vdd` when off |
| `vmid` | out | 9/19 of `vdd` less the drop of the top switch (0.845 V at 1.8 V), 20 kohm source. `vss` when off |

A ring mirror of L 1 with 0.9 V on its drain carries 10.1 µA from `vbn` and 9.6 µA from `vbp` at tt.

## Testbenches

benches/bias/bias.sp runs two copies of the bias in one transient of 3 µs. The first has a steady supply, `bias_en` rising at 200 ns through 1 kohm, and the real pump (code 11, idle) with the real `loopcap` as the load on `ibias` and `vmid`. `vctrl` starts at 0.45 V (`.ic`) and `preset` is high from 1500 to 2000 ns. A ring stand-in hangs one L 1 mirror on each of `vbn` and `vbp` into 0.9 V and 100 fF of gate load on each. The bias, the pump and the ring stand-in have separate supplies. The second copy starts from a supply ramp from 0 to `vdd` between 100 and 2100 ns, with `bias_en` tied to its supply through 1 kohm and a stand-in for the pump's diode (ten nfet W 1, L 1) on `ibias`.

benches/bias/bias_temp.sp finds the operating point of one bias, with the diode stand-in and the two ring mirrors, at -40, 0, 27, 85 and 125 °C at the corner's supply, and then at 1.71, 1.8 and 1.89 V at 27 °C.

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
| `ibias_ua_tT`, `i_ring_n_ua_tT`, `i_ring_p_ua_tT`, `vmid_v_tT` | bias_temp at temperature T (m40, 0, 27, 85, 125) |
| `ibias_ua_vV`, `vmid_v_vV` | bias_temp at supply V (171, 180, 189) and 27 °C |

The averages are needed because trap integration rings on the supply currents (see the note on that ringing).

You run them with `signoff sim build/dev/bias.toml bias --corner CORNER` and `signoff sim build/dev/bias.toml bias_temp --corner CORNER`. build/dev/bias.toml is a scratch configuration that includes signoff/ledam.limits.toml, lists `bias`, `cp` and `loopcap` in `library.cells` with the schematic netlists, and names the two decks as benches `bias` and `bias_temp`. bias takes about 4 s a corner and bias_temp about 1 s.

## Results

Final schematic, command `signoff sim build/dev/bias.toml bias --corner tt` (and ss_hot, ff_cold):

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| `ibias_ua` | 10.03 | 10.36 | 10.02 |
| `vbn_v` | 0.784 | 0.784 | 0.785 |
| `vbp_v` | 0.546 | 0.555 | 0.573 |
| `vmid_v` | 0.845 | 0.803 | 0.887 |
| `i_ring_n_ua` / `i_ring_p_ua` | 10.06 / 9.65 | 10.36 / 9.95 | 10.08 / 9.69 |
| `idd_bias_ua` | 74.5 | 71.6 | 80.1 |
| `power_bias_uw` | 134 | 122 | 151 |
| `power_cp_g11_uw` | 131 | 130 | 137 |
| `t_start_en_ns` | 33 | 44 | 24 |
| `ibias_ramp_ua` | 10.03 | 10.36 | 10.02 |
| `t_start_ramp_ns` (`vdd_at_start_v`) | 1624 (1.46 V) | 1608 (1.37 V) | 1651 (1.56 V) |
| `t_preset_ns` from 0.45 V | 65 | 85 | 50 |
| `ibias_off_na` | 0.035 | 1.35 | 0.003 |
| `idd_off_na` | 0.13 | 4.5 | 0.03 |
| `vbn_off_v`, `vmid_off_v` | under 1 µV | under 10 µV | under 1 µV |
| `vbp_off_v` | 1.8 | 1.71 | 1.89 |

The bias starts within 45 ns of `bias_en` and, on the supply ramp, reaches 90% of its current once the supply passes 1.37 to 1.56 V, below the 1.71 V minimum. Both copies settle to the same currents. The current stays within 10.0 to 10.4 µA over the three corners, because the slow corner's high resistance and its heat offset each other. With the real `vmid` the pump presets 0.5 pF to within 1 mV in 50 to 85 ns.

The bias and the pump together take 265 µW at tt and code 11 (134 µW of bias, 131 µW of pump), against 0.4 mW in the power budget. The bias draws about 20 µA in its core, 30 µA in its outputs, 22 µA in the divider and under 1 µA in the start-up circuit.

Currents against temperature, command `signoff sim build/dev/bias.toml bias_temp --corner tt`. The ss_hot and ff_cold runs hold their process, resistance and supply and move only the temperature, and are given for reference.

| Temperature (°C) | -40 | 0 | 27 | 85 | 125 |
|---|---|---|---|---|---|
| `ibias_ua`, tt | 8.10 | 9.29 | 10.03 | 11.47 | 12.41 |
| `i_ring_n_ua`, tt | 8.13 | 9.33 | 10.06 | 11.49 | 12.42 |
| `i_ring_p_ua`, tt | 7.72 | 8.91 | 9.65 | 11.10 | 12.05 |
| `vmid_v`, tt | 0.845 | 0.845 | 0.845 | 0.845 | 0.845 |
| `ibias_ua`, ss process, 1.71 V, res high | 6.75 | 7.77 | 8.39 | 9.59 | 10.36 |
| `ibias_ua`, ff process, 1.89 V, res low | 10.02 | 11.52 | 12.45 | 14.33 | 15.61 |

From -40 to 125 °C at tt the current rises from 0.81 to 1.24 times its value at 27 °C. This is the constant-gm behaviour: the current rises as the mobility falls, so the gm of devices biased by it stays nearly constant. Whether that holds a locked band within ±5% over temperature depends on the ring and has not been run. If the ring needs less rise, part of the core resistor can be made of res_xhigh_po, whose temperature coefficient is negative.

At 27 °C and tt, `ibias` is 9.77, 10.03 and 10.28 µA at 1.71, 1.8 and 1.89 V, that is ±2.5% for ±5% of supply, and `vmid` is 0.802, 0.845 and 0.888 V.

## Sweep record

### First sizing

The first netlist of the bias left the `vbn` port unconnected, because its label sat beside the diode's drain pin rather than on it. Reading the netlist caught it before any run, and the diode's drain net is now `vbn` itself.

`signoff sim build/dev/bias.toml bias --corner tt` with pfet_01v8 in the core and the output mirrors and R1 of L 10 µm gave 7.49 µA. The off-state supply current read 2.4e-05 µA, which is 24 pA (the figure was renamed to nA). R1 of L 8.56 µm gave 9.23 µA, and L 7.8 µm gave 10.50, 11.09 and 10.17 µA at tt, ss_hot and ff_cold. On the ramp, 90% of the current came at 1.69 V at tt, at 1.43 V at ss_hot, and only after the ramp had ended at ff_cold (see the note on headroom).

A scratch deck with `bias_en` low and an operating point alone (build/dev/bias_off.sp, bench `bias_off`) confirmed the off state at tt: 23 pA from the supply, `vbp` at the supply and the other outputs under 0.2 µV.

### Core in lvt

With pfet_01v8_lvt in the core and on `vpg` and R1 still of L 7.8 µm, the current rose to 11.92, 12.41 and 11.92 µA, and 90% came at 1.47, 1.39 and 1.56 V on the ramp. `signoff sim build/dev/bias.toml bias_temp --corner tt` then gave 10.48 µA at 27 °C with L 8.6 µm and 10.03 µA with L 8.9 µm. That deck first printed names with a minus sign and a decimal point (`ibias_ua_tm-40`, `ibias_ua_v1.71`), which are not figure names, and now takes its tags from a separate list.

### Divider and start-up

A divider of 8 units below `vmid` and 9 above gave 0.8395 V at tt, and 9 below and 10 above give 0.845 V. An operating-point deck (build/dev/bias_op.sp, bench `bias_op`) showed the start-up pull-up of L 8 µm drawing 1.39 µA once the core ran. At L 16 µm it draws 0.68 µA at tt, 0.47 µA at ss_hot and 0.99 µA at ff_cold, and MS3 carries under 1e-19 A.

### Supply current

After that change ff_cold read 9.99 µA of `ibias` and 147 µW, against 10.11 µA and 160 µW before, though the core had not moved. A wave dump (build/dev/bias_dbg.sp, bench `bias_dbg`) showed the supply current zig-zagging by 5 µA from one 2 ns time step to the next, and the single samples at 1400 ns had caught different phases of it. The deck now averages over 100 ns.

### Enable logic length

The enable inverter and the switches on `bias_en` went from 0.15 to 0.3 µm length. Only `t_start_en_ns` moved, by under 1 ns. The results table is from this last run.
