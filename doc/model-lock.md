# Ledam loop model

The loop model is the whole Ledam loop in ngspice, fitted at a corner to the transistor blocks and run under the controller RTL and the bring-up code. The ring is an OpenVAF phase integrator (model/ledam_ring.va), everything that switches is XSPICE logic, and the pump is a measured current into the measured loop capacitance (model/ledam_model.spice). It replaces the behavioural blocks of model/behav, which stay in the tree only for mixed decks of `ledam.loopdeck`. No bench uses them, and their ring still has the old mux's ports (no `early`, `n0d` or `nfd`).

You run it at one corner with

    make model CORNER=tt

which is `signoff sim signoff/ledam.toml model --corner tt`. The bench measures the blocks through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, fits the model, runs three scenarios under the controller and prints `bandwidth_mhz`, `lock_time_us` and `min_pulse_pct` with the fit. `LEDAM_WORKERS=1` keeps it on one core (two by default). It needs build/bringup/ledam_cosim.so, which `make cosim` builds.

## Ring

The ring's phase is the angle of a two-state oscillator that turns once in eight ring cycles, so that the phase error of the integration rule per ring cycle is 64 times smaller than at the ring's own rate. The module uses no cross, timer, transition, idtmod or absdelay, since OpenVAF compiles them and gives wrong results. The angle θ is zero at the natural fall of n0, the instant that the ring's own `fb` branch would pull it down.

| Quantity | Model |
|---|---|
| frequency | 1/(period0 + period1 b + period2 b²) at vmid for band b, times exp(r(vctrl)), with r linear between seven measured levels and held beyond them, times (1 + `drift`) |
| `ck` | high for the measured duty cycle, rising at the measured share of a cycle after n0's fall |
| start and stop | `ring_en` low turns the angle forward to a stopped state with `ck` high. Its rise starts the ring with a time constant that puts the first n0 fall at the measured time |
| `out` | `ck` times the output gate's latch, so the gate's timing carries no bridge jitter |

## Takeover and samplers

In the window cycle (`en` high) the reference is gated by a window that opens W (a share of the period) before the natural edge and closes at the hold-off's end. Without a reference the angle stands still for the hold-off H just before the natural edge, so n0 falls H late. A reference edge at s against the natural edge puts n0 at

    alpha (s + d) + (1 - alpha) H

where alpha is the measured share and d the reference's delay to n0. The reference branch alone sets the edge with the share alpha, and the ring's own edge, which the hold-off has moved to H, keeps the rest. While the gated reference rises, the angle is pulled toward the angle that puts n0 d after the gate's crossing, less the hold-off still to come, at a rate that leaves 1 − alpha of the gap at the end of the edge. The pull is linear in the angle, since inside the hold-off the gap reaches a radian. The window opens where this line gives W early, so a reference already high at the opening gives the earliest edge, and it closes where the line reaches H.

The module keeps the pull and the hold of each window cycle, and their difference is n0's advance over the natural edge (`lead`, in ps). Comparators on the advance give `won` (above the measured tie), `late` (above the late threshold) and `early` (a delay beyond the early threshold). XSPICE flops sample them when `en` falls and hold them until the next window.

## Counter, detector, pump and gate

| Block | Model |
|---|---|
| counter | XSPICE flops on `ck` holding the Gray state that the controller decodes (0000, 0010, 0110, 1110, 1100, 1000 at N = 6, and as in the controller guide at N = 7 and 8), the window state 1000, `div` as state bit 2, `en` = `win` and `inj_en`, with the measured `ck` to `win` delay |
| detector | UP follows the reference's edge while armed and `win` is high, DN follows `fbd`, the ring's `fb` as the detector sees it, which rises at the measured balance against the natural edge (balance0 + balance_step × trim). Both end on the same reset, the measured reset delay after both have risen, and the arming latch gives no UP to a reference that has not been low since the last window |
| pump | the measured up and down current of each gain code, one unit with `trickle`, times the detector's measured gain for detector pulses and not for forced windows, into the measured loop capacitance. `preset` ties `vctrl` to vmid through 1 kohm |
| output gate | two flops on `ck` and a latch open while `ck` is low, cleared while `ring_en` is low; `parked` is their NOR |

The timing that the loop measures stays analog: the reference edge, `fbd` and `ck` into `out`. Bridges into the logic are late by up to a time step, which only moves when a flop sees an edge. Every XSPICE gate, flop and bridge has its delays set, since they default to 1 ns.

The run uses the Gear rule, because the trapezoidal rule rings on the module's derivative of the gated reference, which then keeps pulling the phase long after the edge (see the model notes).

## Fit at a corner

| Parameter | Measurement |
|---|---|
| band law | free-running ring, counter, detector and gate at vmid in bands 0 and 15 and the 800 MHz band (a period linear in the code picks it) |
| tuning | the 800 MHz band at 0.45, 0.65, 0.75, vmid, 0.95, 1.05 and 1.25 V |
| duty cycle, `ck` rise, counter delay, first n0 fall, reference edge | the same free run at vmid, at `out`, `ck`, `win`, n0 and `ref` |
| W, W with `acq`, alpha, reference delay, hold-off, `won` tie, `late` and `early` thresholds | single reference edges at ten skews from 400 ps before to 30 ps after the window cycle's natural n0 edge, three more between the window's edge and the first skew that no longer advances n0, one run without a reference and one with `acq` high, in the 800 MHz band at the vctrl that gives 800 MHz there |
| detector balance, gain, trim step, reset delay | the detector's net pulse in the same runs, and at trim codes 4 and 12 at the skew nearest its balance |
| pump currents, vmid | the bias and pump at DC, every gain code |
| loop capacitance | small-signal capacitance of `vctrl` in the whole top |

The hold-off is the stretch of the window cycle in the run without a reference, and a hold-off under 1 ps is taken as none. Alpha and d come from a line through the four skews nearest the `won` flip whose n0 lies between half of W early and 80% of the hold-off late, since the loop settles at that flip. The trim preset is the code whose balance lies nearest the reference time of the `won` flip, as the window bench would preset it. A ring without an `early` sampler gets `late`'s threshold for it, a `late` that never fires gets W, and a `won` that never falls gets its flip at the tie; the bench prints a line for each.

## Runs under the controller

Each run starts from reset release with the bring-up code (TRIM preset, then CTRL) and follows a test script of the cosimulation harness (sw/cosim_bus.c) and events of the reference. The reference steps 30 ps earlier at 22 µs in every run.

| Run | N | Then |
|---|---|---|
| n6 | 6 | ratio write to 8 at 24 µs, reference stopped from 50 to 52 µs |
| n7 | 7 | reset while locked at 24 µs and the bring-up again, a dying reference from 43 µs (each edge 20 ps later than the last, for 10 edges, then none) |
| n8 | 8 | the ring's frequency drifting up by 5% from 24 to 32 µs, ratio write to 6 at 34 µs, reference stuck high from 64 µs |

| Figure | Definition |
|---|---|
| `lock_time_us` | from reset release to the first STATUS read with locked set and busy clear, the slowest of the three runs |
| `bandwidth_mhz` | f_ref ln(1/\|p\|)/2π of the slower pole, from a fit of two real modes or one ringing mode to n0's advance in the 23 windows after the phase step's own window, one figure a run |
| `min_pulse_pct` | the narrowest high or low pulse of `out` over the whole of every run, as a share of the median period of its burst (a burst ends where `out` stays low for more than 1.5 periods) |

A run whose bring-up code ends without lock is a result, not a failure of the bench. A row's figure is printed only where every run gives it, so such a run leaves the row unmeasured, as does a settling that does not decay.

The bring-up runs (`make bringup`, bench `bringup`) fit the model the same way and run the bring-up code alone at N = 6, 7 and 8 (see Ledam bring-up code). The drift run (bench `drift`) fits the model at -40 °C and at 125 °C on the corner's models, locks it cold at N = 8 and drifts the band's frequency to its hot value and back.

## Fit per corner

Figures of the fit are printed by the bench as `fit_*` lines and recorded in the model sweeps (Model bench runs) with the run that made them.

## What the model leaves out

- The ring's tuning curve is measured on one band and scaled to the others, and W and the takeover figures on the 800 MHz band alone.
- It has no noise, and the pump's currents are taken at vmid with no dependence on `vctrl` but the pinch-off at the rails.
- Temperature enters only the drift run, as a frequency drift of the band; the pump's unit and the tuning gain stay at their cold values there, and g at the hot end is computed from the hot fit.
- The output gate's flop delay is set, not measured, since it only decides which `ck` edge opens the gate.
