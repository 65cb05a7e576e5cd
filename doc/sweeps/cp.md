# Charge pump and loop capacitor sweeps

## Design

`cp` (cells/cp.sch) builds both the up and the down current from the same unit of 1 µA. The 10 µA of `ibias` flows into a diode of ten nfet units (W 1, L 1), a copy of it sets `vbp` through ten pfet units (W 2, L 1), and one pfet unit on `vbp` then carries 1 µA. The up source is an array of such units in legs of 16 (always on), 16, 8, 4, 2 and 1 (switched by `cp_gain4` to `cp_gain0`) and a single trickle unit. The down sink is the same array of nfet units (W 0.5, L 0.5) on the gate `vng`. Each leg has a code switch and a trickle switch at its drain, sized with the leg weight, so I_cp = I_unit (16 + `cp_gain`) on both sides, and with `trickle` high only the trickle unit conducts on each side. Because the code switches sit at the drains and both sides switch together, a change of `cp_gain` or `trickle` moves no bias node far and the pump settles in about 50 ns.

The up current leaves the array at `pm`, and current-steering switches pass it to `vctrl` (MSU, gate `upb`) or to the idle node `vx` (MSUI, gate `up`). The down current is steered the same way from `nm` by `dn` and `dnb`. A unity-gain buffer with a pfet_01v8_lvt input pair and an 8 µA tail holds `vx` at `vctrl`, so the steered nodes do not jump when a window opens, and 0.5 pF of MIM on `vx` absorbs the current of a one-sided window.

Up and down currents are matched by a replica branch. A copy of both arrays, on the same code but without the trickle legs, carries the pump current through always-on copies of the steering switches into `vrep`. The matching amplifier, a pfet_01v8_lvt pair with a 0.5 µA tail, compares `vrep` with `vctrl` and drives `vng`, the gate of every nfet unit, so the down unit current equals the up unit current at the voltage of `vctrl`. It is a two-stage loop, compensated by 0.5 pF of MIM between `vng` and `vrep`. Its gain is 62 to 68 dB, its unity-gain frequency 1.4 to 2.9 MHz and its phase margin about 87 degrees, at every corner, at codes 0 and 31 and at 0.45 and 1.25 V.

The replica ignores `trickle` and always carries at least 16 units. At trickle the main branch runs one unit while the replica runs 16 + `cp_gain`, so the steering switches drop less in the main branch and the match is 1.5 to 1.8% where it is under 0.1% on every code (see the note on the replica's slew). With trickle the windows are one-sided, so this mismatch only scales the forced steps.

`preset` ties `vctrl` to `vmid` through a transmission gate (W 4, L 0.3 on each side) of about 1 kohm.

`loopcap` (cells/loopcap.sch) is one cap_mim_m3_1 of W = L = 15.66 µm (245 µm² drawn) from `vctrl` to `vss`, with its bottom plate on `vss`. It measures 0.500 pF at tt, 0.564 pF at ss_hot (cap high) and 0.440 pF at ff_cold (cap low).

| Port | Direction | Load or drive |
|---|---|---|
| `up`, `upb` | in | one pfet switch gate each (W 4, L 0.15), 2 to 3.5 fF small signal |
| `dn`, `dnb` | in | one nfet switch gate each (W 2, L 0.15), 1.5 to 3 fF small signal |
| `cp_gain4` ... `cp_gain0` | in, static | an inverter and the code switches, 12 fF for `cp_gain4` |
| `trickle` | in, static | an inverter and the trickle switches, 16 fF (26 fF at ss_hot) |
| `preset` | in | an inverter and the nfet of the transmission gate, 7 fF |
| `vmid` | in | the transmission gate, no DC current |
| `ibias` | in | 10 µA sourced into the diode of ten nfet W 1, L 1 (0.66 V at tt) |
| `vctrl` | inout | 47 to 61 fF of pump capacitance at idle, 10 fF of wire included |

Note that the pump adds about 55 fF to the 0.5 pF of `loopcap`, so the loop sees about 0.555 pF at tt. After a preset step of 0.4 V, `vrep` needs about 500 ns to follow `vctrl` (it slews at about 1 mV/ns), so you should hold `preset` for at least 0.5 µs before pumping.

## Testbenches

Both decks feed the pump from a bench stand-in for `bias`: an ideal 10 µA current into `ibias`, taken from its own supply so that the pump's supply current excludes it, and `vmid` from 0.85 V through 20 kohm, the source resistance of the bias divider. Every control comes through 1 kohm.

benches/cp/cp_current.sp holds `vctrl` with a bench source at 0.45, 0.65, 0.85, 1.05 and 1.25 V and finds the operating point with `up` alone and with `dn` alone, at `cp_gain` 0, 11 and 31 and with `trickle` high (over code 31, which it must ignore). It then reads the pump's supply power at 0.85 V with both low.

| Figure | Meaning |
|---|---|
| `i_up_CODE_vVVV`, `i_dn_CODE_vVVV` | current into and out of `vctrl` (µA). CODE is g0, g11, g31 or t (trickle), VVV is 045 ... 125 |
| `mismatch_pct_CODE_vVVV` | 200 (up - down) / (up + down) |
| `mismatch_max_pct` | largest magnitude of the mismatch figures |
| `i_unit_ua` | mean of up and down at trickle and 0.85 V |
| `power_uw_CODE` | pump supply power at idle and 0.85 V, `ibias` excluded |

benches/cp/cp_window.sp drives the pump into the real `loopcap`. It presets `vctrl` from 0.45 V (set by `.ic`) for 700 ns, and then sends windows of 0.625 ns with 50 ps edges, 100 ns apart: both `up` and `dn`, `up` alone, `dn` alone, at code 11, then at code 31, then with `trickle`, which adds one `up` and one `dn` window of 1.25 ns. Each step is `vctrl` 99 ns after the window less `vctrl` 1 ns before it.

| Figure | Meaning |
|---|---|
| `t_preset_ns` | time for `vctrl` to come within 1 mV of 0.85 V |
| `drift_CODE_uv_10ns` | drift of `vctrl` at idle, over 70 or 80 ns, scaled to 10 ns |
| `step_both_CODE_mv`, `step_up_CODE_mv`, `step_dn_CODE_mv` | steps of 0.625 ns windows (CODE is g11, g31 or t) |
| `step_up_t_full_mv`, `step_dn_t_full_mv` | steps of 1.25 ns windows with `trickle` |

You run them with `signoff sim build/dev/cp.toml cp_current --corner CORNER` and `signoff sim build/dev/cp.toml cp_window --corner CORNER`. build/dev/cp.toml is a scratch configuration that includes signoff/ledam.limits.toml, lists `cp` and `loopcap` in `library.cells` with the schematic netlists, and names the two decks as benches `cp_current` and `cp_window`. cp_current takes about 6 s a corner and cp_window about 70 s.

A loop testbench that needs the pump current at its own corner can copy the setup of cp_current.sp and print the same figure names.

## Results

Final schematic, commands `signoff sim build/dev/cp.toml cp_current --corner tt` and `signoff sim build/dev/cp.toml cp_window --corner tt` (and ss_hot, ff_cold).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| `i_unit_ua` | 1.001 | 1.016 | 0.994 |
| up current at code 0, 0.45 to 1.25 V (µA) | 15.80 to 15.89 | 15.91 to 16.11 | 15.78 to 15.83 |
| up current at code 11 (µA) | 26.62 to 26.80 | 26.79 to 27.15 | 26.60 to 26.69 |
| up current at code 31 (µA) | 46.23 to 46.61 | 46.48 to 47.18 | 46.23 to 46.43 |
| I at 0.85 V over `i_unit_ua`, codes 0, 11, 31 | 15.9, 26.8, 46.5 | 15.8, 26.7, 46.4 | 15.9, 26.9, 46.7 |
| largest mismatch on codes 0, 11, 31 (%) | 0.056 | 0.085 | 0.039 |
| largest mismatch with trickle (%) | 1.63 | 1.81 | 1.50 |
| `power_uw_g0` / `g11` / `g31` / `t` | 91 / 130 / 201 / 119 | 87 / 125 / 193 / 115 | 95 / 136 / 211 / 125 |
| `t_preset_ns` | 71 | 87 | 61 |
| drift at idle, code 11 / 31 / trickle (µV per 10 ns) | -2.0 / -1.2 / -1.3 | -2.2 / -1.7 / -2.1 | -1.9 / -0.9 / -0.9 |
| step, code 11, up / down / both (mV) | 29.79 / -28.93 / -0.33 | 26.30 / -26.69 / -0.36 | 33.67 / -31.50 / -0.36 |
| step, code 31, up / down / both (mV) | 51.39 / -50.12 / -0.43 | 45.40 / -46.24 / -0.48 | 58.30 / -54.01 / -0.33 |
| step, trickle 0.625 ns, up / down / both (mV) | 1.08 / -1.24 / -0.16 | 0.97 / -1.13 / -0.17 | 1.22 / -1.38 / -0.17 |
| step, trickle 1.25 ns, up / down (mV) | 2.22 / -2.34 | 1.97 / -2.14 | 2.51 / -2.62 |

The up and down currents agree within 0.1% on every code and within 1.8% with trickle, over 0.45 to 1.25 V at every corner. The pump current falls by at most 1.5% from 0.45 to 1.25 V, and it follows the 16 + `cp_gain` law within 1.4%, so 16 to 47 µA are reached with a unit of 0.99 to 1.02 µA. With the real bias the unit scales with `ibias`, which is 10.0 to 10.4 µA, so it is 1.00 to 1.05 µA (see Bias generator sweeps, Results).

A trickle window moves `vctrl` by 0.97 to 1.38 mV (half a ck period) or 1.97 to 2.62 mV (a whole one). At K_rel 0.4 to 0.7/V that is 0.04% to 0.18% of the frequency, inside the 0.2% allowed.

A single window at full current moves `vctrl` by 98% to 99% (up) and 96% (down) of I t / 0.555 pF at tt, and the down window falls up to 8% short of the up window at ff_cold. The cause is the switching of the steering pairs: the two switches of a pair are both nearly off for some picoseconds around the crossing of their gates, and `pm` and `nm` spike by about 40 mV. These edges also leave a net step of -0.33 to -0.48 mV when up and down open together, which is 0.2 to 0.3 fC, or 5 to 9 ps of the pump current. The loop settles with a static offset of that size, which the detector's trim must cover.

The idle drift of 0.5 pF is at most 2.2 µV per 10 ns at ss_hot, about 0.1 nA onto `vctrl`. It includes the residual settling of the replica loop, so the leakage is at most that.

The pump's supply power at tt, 0.85 V and idle is 91 µW at code 0, 130 µW at code 11 and 201 µW at code 31. The bias adds 134 µW (see Bias generator sweeps).

## Sweep record

### Device check

`ngspice -b vt_tt.sp` (and vt_ss.sp, vt_ff.sp, with the temperature of ss_hot and ff_cold) in build/run/cp, a DC sweep of single devices at L 1 with the kit's `.lib`. At 1 µA, nfet_01v8 W 2 needs 0.58 to 0.65 V of Vgs, nfet_01v8_lvt 0.48 to 0.53 V, pfet_01v8 W 4 0.90 to 1.14 V of Vsg, and pfet_01v8_lvt W 4 0.43 to 0.55 V. The high pfet_01v8 threshold ruled out a pfet_01v8 amplifier input for `vctrl` up to 1.25 V, and no amplifier input of one type covers 0.45 to 1.25 V at 1.71 V with room to spare. The lvt pfet pair was chosen, wide and in weak inversion, because its limit lies at the top, where the pump's own headroom limits anyway.

### Loop capacitor

`signoff sim build/dev/probe.toml capprobe --corner tt` (and ss_hot, ff_cold), a scratch configuration with `loopcap` alone and a deck (build/dev/capprobe.sp) that charges it with 1 µA for 10 ns. It gave 0.4999, 0.5642 and 0.4396 pF.

### First design: one up device, amplifier on the down device

The first pump mirrored the up current from a code-switched nfet reference through a pfet diode (`vpd`) into one pfet of W 16, L 0.5, and the matching amplifier drove one nfet of W 8, L 0.5. `signoff sim build/dev/cp.toml cp_current --corner tt` first failed with "bit equals what?": an `if $code eq g0` string test in the deck never matched and vectors made with `let` after an `op` were gone at the next one (see the note on control loops). With both fixed it ran at all three corners. The match was 0.09% at tt, 0.28% at ss_hot and 0.08% at ff_cold, but the current did not follow the code: at 0.85 V and tt, codes 0, 11 and 31 gave 15.6, 26.0 and 44.7 µA against a trickle current of 1.03 µA, 5% to 8% short of the law, because the single up device worked at a different drain voltage from its diode.

`signoff sim build/dev/cp.toml cp_window --corner tt` on that design (windows at 300 ns and later, preset released at 200 ns) gave steps of 31.1 and -30.3 mV at code 11. Switching `trickle` on moved `vctrl` by 20 mV, and the trickle down window moved `vctrl` up by 2.2 mV (see the note on the trickle slew). This design was dropped.

### Code arrays on both sides

Both sides were made unit arrays with the switches at the drains, the amplifier driving the gate of all nfet units, with a replica that followed `trickle`, a 1 µA tail, a 1 pF Miller cap and about 60 kohm of res_xhigh_po in series with it. cp_current at tt gave a unit of 0.996 µA, 15.89, 26.79 and 46.58 µA at the three codes, and at most 0.046% mismatch. cp_window at tt gave 29.9 and -28.9 mV at code 11 and 1.06 and -1.31 mV with trickle, but the replica rang at about 160 MHz for 30 ns after the code changed (see the note on the nulling resistor).

Without the resistor, with a 0.25 µA tail and 1 pF, cp_window at tt gave 29.9 and -28.9 mV at code 11, 51.5 and -50.2 mV at code 31 and 1.05 and -1.35 mV with trickle, with no ringing. A wave dump (a copy of the deck with `wrdata`, build/dev/cp_window_dbg.sp, bench `cp_window_dbg`) showed the replica loop recovering within 200 ns after `trickle` changed.

### Preset and replica tracking

The bench was extended to start from 0.45 V under a preset of 200 ns and to measure `t_preset_ns`, with the code-11 windows in the order up, down, both from 100 ns after the preset. With a preset gate of W 1 the preset took 94 ns at tt, and W 4 brought it to 71 ns at tt, 87 ns at ss_hot and 61 ns at ff_cold. The dump at ss_hot showed `vrep` moving at under 0.5 mV/ns and still about 40 mV from `vctrl` 1 µs after the preset began. A second small transmission gate that preset `vrep` to `vmid` as well stopped `vctrl` at 0.71 V (see the note on presetting the replica) and was removed.

The speed of the matching loop was then varied, every run of cp_window at each corner given. The both step at code 11 is the figure that moved.

| Replica | Tail, Miller cap | Idle buffer pair | Bench | Both step at code 11, tt / ss_hot / ff_cold (mV) |
|---|---|---|---|---|
| follows trickle | 0.25 µA, 1 pF | W 10 | both window last, 200 ns after the preset | +0.004 / -0.16 / +0.25 |
| follows trickle | 0.5 µA, 0.5 pF | W 20 | as above | -0.27 / -0.03 / -0.45 |
| follows trickle | 1 µA, 1 pF | W 20 | as above | +0.66 / +1.05 / +0.28 |
| follows trickle | 0.25 µA, 1 pF | W 20 | as above | -0.03 / not run / +0.19 |
| ignores trickle | 0.25 µA, 1 pF | W 20 | as above | -0.03 / -0.21 / +0.19 |
| ignores trickle | 0.5 µA, 0.25 pF | W 20 | as above | -0.42 / -0.40 / -0.47 |
| ignores trickle | 1 µA, 0.25 pF | W 20 | as above | -0.43 / -0.43 / -0.47 |
| ignores trickle | 0.25 µA, 1 pF | W 10 | as above | +0.003 / not run / +0.25 |
| ignores trickle | 1 µA, 0.25 pF | W 10 | as above | -0.44 / not run / -0.49 |
| ignores trickle | 0.25 µA, 1 pF | W 10 | both window first, 100 ns after the preset | -0.48 / -0.66 / -0.26 |
| ignores trickle | 0.5 µA, 0.5 pF | W 10 | as above | +0.27 / +0.67 / -0.04 |
| ignores trickle | 0.25 µA, 1 pF | W 10 | both window first, 100 ns after a preset of 700 ns | -0.03 / +0.23 / -0.27 |
| ignores trickle | 0.5 µA, 0.5 pF | W 10 | as above | -0.35 / -0.37 / -0.39 |

The idle buffer's pair at W 20 (set by mistake in several runs) made every step about 3% smaller, since the wider pair adds to the capacitance of `vctrl`, and it went back to W 10. The spread of the both step with the slow loop, and with any loop soon after the preset, is the replica still catching up, during which the down current differs from the up current by about the tail current. The replica that ignores trickle, with a 0.5 µA tail and 0.5 pF, gives the same step at every corner once it has settled, and it was kept (see the note on the replica's slew). `vrep` then comes within 3.4 mV of `vctrl` 500 ns after a preset from 0.45 V begins at ss_hot, and a change of `trickle` moves `vctrl` by at most 0.77 mV for a few nanoseconds and leaves it within 0.02 mV.

### Trickle mismatch

cp_current at every corner then gave 1.63%, 1.81% and 1.50% of mismatch with trickle at tt, ss_hot and ff_cold, the codes staying under 0.1%. nfet units of W 1, L 1 brought it only to 1.56%, 1.51% and 1.59%. Steering nfets of W 4 brought it to 1.18% at ss_hot and 1.08% at ff_cold, but doubled the both step to -0.69 mV at tt and -0.83 mV at ff_cold, so both stayed as they were.

### Window lengths

Every cp_window run above had its 0.625 ns windows that start at 1000 ns or later only 0.620 ns long, because the scratch script that writes the deck's PWL sources printed their end times with six significant digits. In the final version of the bench this affected the down window at code 11 and all windows at code 31 and with trickle. With the times printed exactly, the one-sided steps grew by about 0.8% and the both steps moved by under 0.01 mV. The results table is from the corrected deck.

### Control inverters

The control inverters of the pump and the enable logic of the bias went from 0.15 to 0.3 µm length, since none of them switches in a window. cp_current did not change, and in cp_window the both steps moved by up to 0.03 mV and the one-sided steps by under 0.3%. The results table and the checks below are from this last schematic.

### Checks on the final schematic

Scratch decks, each a copy of cp_current.sp with its own `.control` block, added as benches to build/dev/cp.toml and run with `signoff sim build/dev/cp.toml BENCH --corner tt` (and ss_hot, ff_cold):

| Bench | What it did | What it showed |
|---|---|---|
| `cp_loop` | AC loop gain of the matching loop, opened at the gate of MA1A by 1 MH and closed for AC through 1 F, in a copy of the pump netlist (build/dev/cpbrk.spice), codes 0 and 31, 0.45 and 1.25 V | 62 to 68 dB, 1.37 to 2.90 MHz, phase at unity gain -92 to -94 degrees |
| `cp_vng` | DC sweep of `vctrl` at code 11 | `vng` moves 4.4 to 5.1 mV from 0.45 to 1.25 V, `vrep` sits 1.8 to 4.2 mV above `vctrl`, `vx` within +8.6 and -11.9 mV of it |
| `cp_op` | operating point at code 31 with `up` on, 0.45 and 1.25 V | the up steering switch drops 84 mV at 1.25 V, the up units keep 0.32 V at ss_hot, the matching amplifier's tail keeps 0.13 V at ss_hot |
| `cp_cin` | AC current into `vctrl` at idle, code 11 | 47 to 59 fF at tt, 48 to 61 fF at ss_hot, 46 to 55 fF at ff_cold |
| `cp_cgate` | AC current into each control at idle, all driven in phase | the input loads in the port table |

The final runs are those of the results table.
