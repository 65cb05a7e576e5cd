# Output gate sweeps

## Design

`outgate` (cells/outgate.sch) resynchronises `gate_en` to ck in two rising-edge flip-flops, passes the result through a latch that is open while ck is low, and gates ck with it in a NAND followed by three inverters into 200 fF. The flops and the latch are static, built of pass gates and keepers, and a NAND with `rn` (the buffered `ring_en`) sits in each master and latch forward path and in each slave keeper. While `ring_en` is low every storage node is forced to the closed state, whatever it held, and `parked` is high. The latch takes its clock from ck and its first inverter, one stage ahead of the flops, so it has closed before the second flop can change.

Every stage of the AND gate and buffer has about equal rise and fall delay, which keeps the duty cycle of out close to that of ck at every corner (see the note on the AND gate's pull-up).

| Port | Direction | Load or drive |
|---|---|---|
| `ck` | in | NAND, one inverter and two latch gates (8.1 µm of gate) plus 3 fF of wire, about 13 fF in all at tt |
| `gate_en` | in | one pass gate (0.42/0.84 µm) |
| `ring_en` | in | one inverter (0.42/0.84 µm) |
| `out` | out | last stage 16/46 µm, into 200 fF |
| `parked` | out | unit inverter, static |

`gate_en` reaches out after two to three ck periods, both when the gate opens and when it closes, and out then carries whole ck pulses only. The ck-to-out delay is about 200 ps at tt, 260 ps at ss_hot and 165 ps at ff_cold.

## Testbench

benches/gate/gate.sp runs five copies of outgate in one transient of 280 ns. ck comes from a source with 50 ps edges (40 ps at 2 GHz) behind 100 ohm, standing in for the ring's ck buffer. It rests high until the ring starts and then falls first, 0.2 ns after `ring_en` rises. `gate_en` and `ring_en` come through 1 kohm with 50 ps edges. Each out carries 200 fF and each `parked` 5 fF.

| Case | ck | Stimulus |
|---|---|---|
| a | 800 MHz | 20 windows of 4 periods, each 0.05 periods later against ck than the one before |
| b | 600 MHz | as a |
| s | 800 MHz | every flop and latch node starts in the open state (.ic) with `ring_en` low, the ring starts at 22 ns, and one window of 16 periods opens at 42 ns |
| f | 2 GHz, 100 periods | as s, with `gate_en` held low |
| u | 2 GHz, 100 periods | every storage node of the flops and the latch starts high (.ic), true and complement alike, with `ring_en` and `gate_en` low. The ring starts at 2 ns, and `gate_en` stays low |

The deck finds every crossing of vdd/2 after the first nanosecond and counts the out pulses from one `gate_en` rise to the next. A window must hold as many pulses as `gate_en` held ck periods, within one, no pulse may come before the first window, and out must stay below 10% of vdd and `parked` above 90% until then. Each broken rule is printed as an error and counted in `gate_errors`, and `min_pulse_pct` is then printed as 0. The deck also checks that every storage node of case u was at least 90% of vdd at the first time point, so that the case cannot pass on an initial state that was not applied. A gate that stays flat, passes pulses while closed or cuts a pulse therefore fails the row.

| Figure | Meaning |
|---|---|
| `min_pulse_pct` | narrowest high or low pulse of out at vdd/2, over all cases, as a share of that case's ck period |
| `narrow_800_pct`, `narrow_600_pct`, `narrow_start_pct` | the same for cases a, b and s |
| `duty_shift_800_pct`, `duty_shift_600_pct` | duty cycle of out less that of ck, over every pulse of cases a and b |
| `rise_800_ps`, `fall_800_ps`, `rise_600_ps`, `fall_600_ps` | out edges, 10 to 90% |
| `power_800_mw` | supply power of case s over 8 open periods, 200 fF load included |
| `closed_peak_pct`, `parked_low_pct` | highest out and lowest `parked` before the first window, in % of vdd |
| `startup_pulses`, `startup_open_pulses` | out pulses in cases u and f, which must be 0 |
| `startup_forced_pct` | lowest storage node of case u at the first time point, in % of vdd |
| `gate_errors` | broken rules, as above |

You run it with `signoff sim signoff/ledam.toml gate --corner CORNER`. It takes 65 to 80 s a corner.

## Results

Final schematic, command `signoff sim signoff/ledam.toml gate --corner tt` (and ss_hot, ff_cold):

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| `min_pulse_pct` | 49.84 | 49.72 | 49.82 |
| `narrow_800_pct` | 49.84 | 49.72 | 49.82 |
| `narrow_600_pct` | 49.88 | 49.78 | 49.85 |
| `narrow_start_pct` | 49.84 | 49.72 | 49.91 |
| `duty_shift_800_pct` | -0.07 | -0.22 | +0.09 |
| `duty_shift_600_pct` | -0.06 | -0.16 | +0.08 |
| `rise_800_ps` | 75.7 | 93.4 | 65.1 |
| `fall_800_ps` | 69.0 | 90.6 | 53.1 |
| `power_800_mw` | 1.03 | 0.94 | 1.12 |
| `closed_peak_pct` | 0.001 | 0.002 | 0.001 |
| `parked_low_pct` | 99.96 | 99.95 | 99.96 |
| `startup_forced_pct` | 100 | 100 | 100 |
| `startup_pulses`, `startup_open_pulses` | 0, 0 | 0, 0 | 0, 0 |
| `gate_errors` | 0 | 0 | 0 |

The 600 MHz edges are within 3 ps of the 800 MHz ones. Every window held its pulses, and the cold starts let no pulse through at any corner, at 800 MHz and at 2 GHz, from the open state and from every storage node high. The clear holds every flop and latch node while `ring_en` is low, whatever it held at power-up, so the ring may start at 2 GHz without a pulse at out. The rise time is over the 80 ps aim at ss_hot (93 ps), which the aim allows because it is set at tt. The sf and fs crossings were not run.

## Sweep record

### First testbench, first sizing

`signoff sim build/dev/gate.toml gate --corner tt`, with windows of 8 periods, a run of 418 ns, every node saved and the figures in picoseconds computed in `.meas param` lines. Buffer NAND 1/1 µm, inverters 0.9/2, 2.7/6 and 8/18 µm.

The run took 8 min 42 s. `min_pulse_pct` was 48.83 with no error, the duty shift +1.10% at 800 MHz and +0.84% at 600 MHz, and out rose in 156 ps and fell in 114 ps. The `param` measures all failed (see the note on param measures), and so did the power figure. The sizing misses the duty and edge aims (see the note on the AND gate's pull-up), and the run time led to the note on the pulse walk.

### Buffer sizing

`python3 build/dev/size_gate.py KEY=VALUE ...`, a scratch script (not in the repository) that writes the schematic with the given sizes, netlists it and runs one outgate held open at 800 MHz, ck with 50 ps edges behind 100 ohm, 200 fF, at the three corners. Sizes are W in µm, n/p, and the shift is out duty less ck duty.

| NAND | B1 | B2 | B3 | Shift tt / ss_hot / ff_cold (%) | Rise / fall at tt (ps) | Power at tt (mW) |
|---|---|---|---|---|---|---|
| 1/1 | 0.9/2 | 2.7/6 | 8/18 | +1.15 / +1.71 / +1.11 | 155 / 113 | 0.78 |
| 1.5/1.5 | 1.1/3 | 3.3/9 | 10/30 | +2.51 / +3.35 / +2.06 | 101 / 94 | 0.87 |
| 2/1.6 | 1.4/3.4 | 4/10 | 12/30 | +2.36 / +3.09 / +2.01 | 100 / 81 | 0.90 |
| 2/3 | 1.4/3.4 | 4/10 | 12/30 | +0.12 / +0.29 / +0.11 | 101 / 81 | 0.90 |
| 2/4 | 1.4/3.4 | 4/10 | 12/30 | -0.70 / -0.78 / -0.60 | 100 / 81 | 0.91 |
| 2/3 | 1.5/4 | 4.5/12 | 14/42 | +0.99 / +1.20 / +0.92 | 79 / 74 | 0.98 |
| 2.2/3.3 | 1.6/4.2 | 5/13 | 16/44 | +0.68 / +0.81 / +0.65 | 76 / 67 | 1.01 |
| 2/3.6 | 1.5/4.4 | 4.5/13.5 | 16/42 | -0.19 / -0.33 / -0.03 | 79 / 66 | 1.00 |
| 2/3.6 | 1.5/4.4 | 4.5/13.5 | 16/44 | -0.04 / -0.16 / +0.09 | 77 / 66 | 1.01 |
| 2/3.6 | 1.5/4.4 | 4.5/14 | 16/46 | -0.07 / -0.21 / +0.06 | 75 / 66 | 1.02 |

The stage delays printed by the script showed the NAND's rising output 24 ps slower than its falling one at tt in the third row, and the later rows balance each stage in turn. The last row is the design. With ck edges of 100 ps instead of 50 ps (same script with slower ck edges) the shift was +0.10 / -0.11 / +0.30%.

### Second testbench

`signoff sim build/dev/gate.toml gate --corner tt`, with the deck as it is now except that power was averaged over four periods of case a, and with the sizes of the eighth row above. `min_pulse_pct` 49.73, no error, shift -0.18% and -0.15%, out edges 80.5 and 69.4 ps. The power read 0.55 mW because the window closed during the average (see the note on param measures). The run took 1 min 29 s.

### Three corners, final sizing

`signoff sim build/dev/gate.toml gate --corner tt` (and ss_hot, ff_cold), run three times with the deck as it is now: before the error messages printed the pulse counts, after the ring_en nodes were renamed, and after the comments were last edited. All three gave the figures in the results table.

### Deliberately broken gates

To show that the deck fails, three altered copies of the netlist were run at tt with plain ngspice on the deck that signoff wrote (build/run/gate, `SPICE_USERINIT_DIR=. ngspice -b neg_NAME.sp`).

| Change | Result |
|---|---|
| NAND `en` input tied so that out stays low | 44 errors (every window of a, b and s empty), `min_pulse_pct` 0 |
| no clear (`rn` input of the five clearing NANDs tied high) | 10 errors: a and b came out of the operating point open, s and f passed pulses before their window, out rose to 104% of vdd and `parked` fell to 0, `min_pulse_pct` 0 |
| latch clocks swapped (open while ck is high) | 2 errors, narrowest pulse 13% of the period, `min_pulse_pct` 0 |

### ck input capacitance

A scratch deck (build/run/gate/cin.sp, `SPICE_USERINIT_DIR=. ngspice -b cin.sp`) drove ck from an ideal source with 50 ps ramps, with the gate open and 200 fF on out, and integrated the source current over one rising edge at tt. The charge gives 12.9 fF.

### Start-up from every storage node high

Case u was added, in which every storage node of the two flops and the latch (m, mx, mf, s, q and sf of each flop, and l, lx and lf) starts high, with `ring_en` and `gate_en` low, and the ring then starts at 2 GHz. `signoff sim signoff/ledam.toml gate --corner tt` (and ss_hot, ff_cold) gave `startup_pulses` 0 at every corner, and out stayed below 0.002% of vdd. A first run at the three corners, before the deck checked the forced start, gave the same figures. The edge figures moved by up to 2 ps from the earlier runs, because the fifth copy changes the time steps of the shared transient. The runs took 71, 66 and 74 s.

To show that the case can fail, the deck that signoff wrote at tt was run with plain ngspice (build/scratch/neg_gate, `SPICE_USERINIT_DIR=. ngspice -b run.sp`) on a netlist whose ten clearing devices had `vdd` in place of `rn`. Cases f and u then passed 2 out pulses each after the ring started, `startup_pulses` was 2, `gate_errors` 13 and `min_pulse_pct` 0.


## First buffer pfet widened for the ring's duty cycle

On the ring with the reference takeover, out's duty cycle missed the duty row at ss_hot (46.15%, duty sweeps), because the ring's own duty fell by about 1.3%. XMPB1, the pfet of the first buffer inverter, went from 4.4 to 7 µm, which raises that inverter's threshold on nb and lengthens out's high time, more at ss_hot, where nb's edges are slowest, than at ff_cold. The gate bench was rerun at the three corners as `signoff sim signoff/ledam.toml gate --corner CORNER -j 1 --out /work/dev/runs/ny-gate-rc2-CORNER`.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| `min_pulse_pct` (gate_pulse, at least 40) | 47.93 | 47.74 | 48.17 |
| `narrow_800_pct`, `narrow_600_pct`, `narrow_start_pct` | 47.93, 48.50, 48.10 | 47.74, 48.27, 47.82 | 48.17, 48.57, 48.19 |
| `duty_shift_800_pct`, `duty_shift_600_pct` | +1.96, +1.47 | +2.21, +1.67 | +1.79, +1.35 |
| `rise_800_ps`, `fall_800_ps` | 75.9, 68.1 | 90.7, 91.4 | 63.7, 53.2 |
| `power_800_mw` | 1.04 | 0.95 | 1.13 |
| `gate_errors` | 0 | 0 | 0 |
| wall time | 89 s | 80 s | 80 s |

gate_pulse stays met with no error. The duty shift is now well outside the ±0.75% that the plan gives the gate and buffer. That is on purpose, because the buffer makes up for the ring and the duty row is judged at out (duty sweeps, ring with the reference takeover). The narrowest pulse fell from about 49.8% to 47.7% to 48.2%, as the shift suggests for the low pulse next to a longer high time.
