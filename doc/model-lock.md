# Behavioural loop model

The behavioural model is the whole Ledam loop in ngspice, built from one subcircuit for each block of the top level `ledam`. Each subcircuit in model/behav/ has exactly the name and ports of its transistor block (see "Ports" in Ledam blocks and their timing), so that any block can be replaced by its transistor netlist while the others stay behavioural. Analog behaviour is written with B-sources, and the counter, windows, detector and gate logic with XSPICE digital models and bridges. Every XSPICE gate, flip-flop and bridge has its delays set in its model card.

## Blocks

| Block | Model |
|---|---|
| `refbuf` | comparator with 100 mV of hysteresis on a state node with a 5 ps time constant, and two separate output stages that slew at 45 V/ns |
| `ring` | three slew-limited inverter stages whose current follows `speed`, so that f = 800 MHz × 1.04^(6 − band) × (1 + 0.42/V × (`vctrl` − 0.85 V)). The mux stage is driven by max(`fb`, `inj`). `p1` comes from a faster replica of the second stage, 3.5% of T ahead of `fb`, and `ck` and `p2` from fast buffers of `fb` and `n1` |
| `ring`, capture and samplers | the capture stage is armed while `sel` is high and `ref` is low, cleared while `sel` is low, and its edge is taken from the analog `ref` about 10 ps after `ref` crosses half supply. `won` samples `fb` at `inj`, `late` samples it 3.2% of T later through a replica delay, and both are passed on when `sel` falls |
| `selcnt` | counter of `ck` rising edges with table-driven next state, every output registered on `ck`. `win` covers the `fb` rising edges N, 2N and so on, `div` is high for the upper half of the count, and `state3..0` is a Johnson code (N = 7 has one two-bit step at its wrap). `sel` = `win` and `inj_en` and not `p2` and (`p1` or `acq`) |
| `pd` | replica of the capture stage armed by `win`, trim delay of 4 ps a code on the reference side, 24 ps more delay on the `fb` side than at code 0, and two windowed flip-flops with a 30 ps reset delay. `pump_up` and `pump_dn` pump for the whole window, and `cp_en` low stops every pulse |
| `cp` | I_unit (16 + `cp_gain`) into `vctrl`, with I_unit = 1 µA at 10 µA of sensed `ibias`, one unit with `trickle`, pinched off within 0.1 V of the rails. `preset` ties `vctrl` to `vmid` through 1 kohm |
| `loopcap` | 0.5 pF |
| `bias` | `vbn` 0.6 V, `vbp` 0.6 V below `vdd`, `vmid` 0.85 V and 10 µA sourced into `ibias`, all off with `bias_en` low |
| `outgate` | two flip-flops on rising `ck` and a latch open while `ck` is low, all cleared while `ring_en` is low. The AND is taken on the analog `ck`, and a driver of about 7 mA charges `out` |

Note that the model's supply current holds only the B-source stages (ring, reference buffer, output driver and pump). The XSPICE parts draw nothing, so the current of `vanalog` in a model run is not a power figure.

With these values and `cp_gain` = 10 (I_cp = 26 µA), g = T_ref K_rel I_cp / C_loop is 0.218 at `vmid`. Trim code 8 sets a lag of 8 ps at the detector.

## Loop deck

`ledam.loopdeck.loop_deck` writes the deck text of one loop run. Its bench drives `ref_in` from a 50 ohm source with 150 ps edges at 100 MHz, and every control input from its own source through 1 kohm with 50 ps edges. `out` carries 200 fF, and the top's `vdd` comes from its own source `vanalog`, whose branch current is written for the power figure. The deck starts from `.ic` of `xdut.vctrl`, releases `ring_en` and `cnt_rst_n` together at `t_start`, holds `inj_en`, `cp_en`, `gate_en` and `bias_en` high and `preset`, `trickle`, `pump_up` and `pump_dn` low, and drops `acq` after the given number of reference cycles. It runs `tran` with trap and one thread, and writes v(out), v(xdut.fb), v(xdut.ref), v(xdut.vctrl), v(won), v(late) and i(vanalog) with `wrdata`.

    loop_deck(n, phase_error_ps, t_start, transistor=(), *, netlists=(), header=None,
              band=6, trim=8, cp_gain=10, vctrl=0.85, vdd=1.8, cycles=40, acq_cycles=15,
              inj_en=True, cp_en=True, gate_en=True, ref_delay=2e-9, steps_per_cycle=200,
              output="loop.txt", vectors=VECTORS, behavioural=BEHAVIOURAL, top=TOP,
              title=None)

| Argument | Meaning |
|---|---|
| `n` | ratio N, 6, 7 or 8, which sets `ratio1 ratio0` |
| `phase_error_ps` | the reference is advanced by this much against `ref_delay`, so that a start aligned at `t_start` leaves the ring's Nth edge that much late |
| `t_start` | release of `ring_en` and `cnt_rst_n`, in s |
| `transistor` | blocks left to the transistor netlists. A name that is not a block raises `ValueError` |
| `netlists` | a path or list of paths, included in order when any block is transistor. They are required then |
| `header` | optional file included first, such as a corner's model header |
| `band`, `trim`, `cp_gain` | codes of `band3..0`, `trim3..0` and `cp_gain4..0` |
| `vctrl`, `vdd` | preset of `vctrl` and the supply, in V |
| `cycles`, `acq_cycles` | reference periods from `t_start` to the end, and with `acq` high |
| `steps_per_cycle` | largest time step as a fraction of the output period |

You should know that ngspice keeps the first definition of a subcircuit name. The deck therefore includes the behavioural blocks ahead of the netlists, so that a netlist holding every cell does not replace a block that was meant to stay behavioural. For the transistor loop you pass `transistor=BLOCKS`, the signoff netlist and the hand-written ring in `netlists`, the corner's header in `header`, the corner's supply in `vdd`, the preset codes and `vctrl` from the block benches, and a `t_start` found as below.

## Running the model

You run every case from the repository root with

    .venv/bin/python -m ledam.model

which takes about 12 minutes and writes each run into its own folder under build/run/model/. `--case NAME` runs one case and leaves the figure as it is. The script exits non-zero when a simulation or a measurement fails, or when a case does not end as expected.

Each case is aligned before it is run. A free run with `inj_en` and `cp_en` low gives the time from the release of `ring_en` to the Nth rising edge of `fb` and the ring's static error, N T − T_ref, from a line fitted through its edges. `vctrl` is preset so that this error equals the wanted phase error, and is corrected from the free run when it misses by 1 ps or more. The lock run then starts so that the Nth edge falls on a reference edge, and the reference is advanced by the phase error. The ring's natural edge is therefore as late against the reference (v(xdut.ref) at half supply) in the first window as in every later cycle until the pump acts.

The figures come from the falling edges of `out`, which carry the raced edge, and the rising edges of v(xdut.ref), through `ledam.measure` (see "Static error and lock error" and "Reference spur" in Measurements). `lock_error_ps` and `spur_dbc` are taken over the last 10 of 39 complete reference cycles. `won` and `late` are read half a reference period after each reference edge. A case has settled when `lock_error_ps` is under 20 ps and `won` is high in all of the last 16 windows. The largest step is 1 ps in every run (see the note on bridges and the time step).

## Results

Command `.venv/bin/python -m ledam.model`, trim code 8, `cp_gain` 10, 40 reference cycles. The bandwidth is f_ref ln(1/(1 − g))/2π with g fitted to the decay of the static error after its peak.

| Case | N | Band | `vctrl` preset (V) | Start | `acq` cycles | `lock_error_ps` | `spur_dbc` | `won`, last 16 | g (bandwidth) | Outcome |
|---|---|---|---|---|---|---|---|---|---|---|
| n6_late | 6 | 13 | 0.80956 | 40 ps late | 15 | 5.09 | −49.9 | 16 | 0.231 (4.18 MHz) | settled |
| n7_late | 7 | 9 | 0.80318 | 40 ps late | 15 | 5.45 | −48.1 | 16 | 0.235 (4.26 MHz) | settled |
| n8_late | 8 | 6 | 0.84051 | 40 ps late | 15 | 5.50 | −47.0 | 16 | 0.220 (3.95 MHz) | settled |
| n8_early | 8 | 6 | 0.85896 | 37.5 ps early | 15 | 5.91 | −46.3 | 16 | 0.230 (4.16 MHz) | settled after one swing |
| n8_early_narrow | 8 | 6 | 0.85896 | 37.5 ps early | 0 | 44.02 | not meaningful | 2 | | rings, never settles |

![Static error per reference cycle and vctrl against time](lock-model.png)

From an aligned late start, every ratio settles as a first-order loop. The static error falls from 35 ps in the first complete cycle to within 1 ps of its final value in about 15 cycles, and `won` is high in every window from the first. `late` was low in all of the last 16 windows. The error settles at 5.1 to 5.5 ps, about 3 ps below the 8 ps lag at the detector, because the mux stage answers the fast `inj` edge about 3 ps later than the ring's own slower edge (see the note on the mux stage). The fitted g is 1% to 8% above the 0.218 of the design values, which lies within the ±12% of the gain budget.

## Early start

Started 3% of T early (37.5 ps at N = 8, with the ring as fast), nothing is injected, and the loop acts as a charge-pump loop with a pure capacitor. The static error swings through zero to the late side. With `acq` low throughout (n8_early_narrow) the loop rings without damping between −43 and +44 ps, with a period of about 13 reference cycles, for the whole run. `won` is high in 3 of 39 windows only, each in a cycle where the ring runs fast (static error near −40 ps), so the next edge is early again and no injection is followed by a second. This is the failure that the aligned late start avoids.

With `acq` high for the first 15 cycles, as in the late starts (n8_early), the model does not fail. The first swing turns the static error to +41.5 ps in cycle 6 and brings the phase to the late side inside the wide window. `won` is high from the seventh window on, and the loop settles like a late start. The statement that a ring started early is never captured therefore holds in the model only for the narrow window. It is listed as a miss of that case, and the script exits with status 1 for it. A start further off, or one that reaches the late side beyond the wide window, was not run.

## What the model leaves out

- It runs at nominal values only. Its gain, band step, window lead and delays are set by hand, not fitted to the transistor block benches at each corner.
- It has no noise, no pump mismatch or leakage, and up and down currents that match exactly.
- The capture stage answers in about 10 ps. `sel` opens 35 ps (2.8% of T) before the natural edge at N = 8, so the capture delay plus the lag must stay below that for the reference to win in the narrow window. A capture flip-flop with a clock-to-Q of 100 ps or more would not fit.
- The controller is not in the model runs. `acq`, the codes and the start time come from the bench. The bring-up run drives the same blocks from the controller RTL and the bring-up code instead (see Ledam bring-up code, Bring-up deck).
