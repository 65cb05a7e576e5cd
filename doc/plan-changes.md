# Where the blocks depart from the plan

The injection path and the pump were rebuilt after the review of the first blocks, the ring for speed, and the mux and the detector again for the reference's takeover of the edge. Where the plan, as written, measured worse than an alternative, the design follows the measurement. Each change below names the run that showed it.

| Plan | Design | Why |
|---|---|---|
| The mux's pull-up is cut by the wide window (`sel`, the `p2` phase enabled by `en`) in the window cycle only | The pull-up is cut by `n1` inverted in every cycle, and `sel` is not used inside the ring | Cut in the window cycle alone, the window cycle's natural `n0` fall came 19 ps early (146 ps after `fb` against 165 ps in the other cycles, band 0, tt, vmid), because nothing fought `fb`'s pull-down there. Recorded in the ring's window sweeps, exploration run 1 |
| The `p1` replica is enabled at the replica by `en`, so it switches only in the window cycle | The replica drives the window device in every cycle with no gate, and `en` gates the reference instead: `refg` is NOR(NAND(`ref`, `en`), `n1`), so the reference device conducts only in the window cycle and only while `n1` is low | An enabled replica loads `n1` differently in the window cycle (window sweeps, exploration run 4), and the pass-gate enable that followed still left the window cycle 1.3 to 1.5 ps short (window sweeps, quiet runs t0 to t13). With `en` alone on the reference path, a reference rising as the window closes moved the ring by 3 to 43 ps, so `n1` also turns `refg` off, through a NOR whose `n1` pfet sits at the rail (kick 0.9 ps at tt, window run tc-w1; note on the reference kick) |
| `won` reads which branch pulled n0 down, and flips within 3 ps of the tie of the two branches | `won` compares n0 itself with nf, the copy of n0 driven by `fb` alone, and flips where the reference starts to advance n0 | The branches add their currents into a node with slow edges, so a reference that ties with `fb` as a branch alone already advances n0 by 20 to 70 ps (window sweeps, batches 1 and K0). The spur budget counts that advance, so the tie is taken where it reaches zero |
| The `acq` window is the earlier phase enabled like `p1` | In the window cycle with `acq` high, NAND(`en`, `acq`) enables a third pull-up leg on the `p1` replica, so `p1` itself rises earlier, and there is no second window device | A window opened a fixed delay after `n1`'s fall (`pa`, a NOR on `n1`) gave 7.2% in band 0 and, once `refg` no longer waited for `n1`, swallowed an `fb` edge in band 15 (scratch probe a5). The boosted replica scales with the band like the narrow window: 8.4% to 13.3% of T at tt (window run tc-w1) |
| `ck` is `fb` inverted | `ck` is `n1` through two inverters | `en` must change while `n1` is high; from `fb` it landed about 2.5 ps into the period deviation of the window cycle (window sweeps, exploration runs 5 and 6) |
| I_cp = I_unit (16 + code) | I_cp = I_unit m (17 + code[2:0]), m of 1, 43/29, 64/29 or 95/29 from `cp_gain4..3` | A linear law with steps under 6% spans 2.8 at most, while K_rel, the detector gain and the loop capacitor's spread against the unit need 4.2 to 4.4 (pump sweeps) |
| C_loop is 0.5 pF plus the pump's 55 fF | The loop capacitor is 0.84 pF of MIM, and C_loop (1.0 to 1.2 pF over the corners) includes about 0.2 pF of the ring's starving gates on `vctrl` | Measured on `vctrl` in the whole top by the loop bench (loop sweeps, runs 9 to 16) |
| `late` is high when `fb` was still low a fixed delay after the injected edge | `late` is a second mutex like `won`'s, racing `n0` against nf sensed about 0.12 V above half supply, so its threshold is a time on nf's ramp (1.8% to 2.2% of T, 22 to 31 ps over 600 to 800 MHz) | A fixed delay after `n0` fell gave 19.8 to 22 ps at tt, 1.4 ps at ff_cold and no threshold inside the window at ss_hot (window sweeps, late mutex runs) |
| The hold-off device sits over the `fb` device, and follows NAND(`en`, nf) | The `fb` device sits next to `n0` and the hold-off under it, and the hold-off's gate is the inverse of `en` and (nf or `refg`) | Over the `fb` device the hold-off left `n0` without the branch's inner node in the window cycle, and a reference tied with the natural edge moved the next `fb` edge by 26 to 44 ps (scratch probes v5 and m3). Under it, its gate couples only into that node, which `fb` keeps from `n0` while it switches (natural shift -1.1 ps, window run w6). With nf alone ending it, the `fb` branch joined the reference on `n0`'s tail and moved the next edge by 12 to 16 ps (probe m4c) |
| The detector's copies carry the `refg` gate and the band bank (R27) | The detector compares the mux's own `n0` and nf edges (`n0d`, `nfd`) and has no copies, and `pdin` is gone | Its zero is then where `won` flips by construction, in every band and corner, and `fb` carries nothing of the detector. pd_gain gives 1.03 to 1.04 per ps at every corner (runs g3, g4 and g5) |
| The tie is taken at `n0`'s half-supply point | The window bench places the flips and the detector's balance on the reference's timing, and takes the tie at the ring's next `fb` edge | The reference's `n0` edge is steeper than the natural one, so the senses and the first stage both answer it 30 to 60 ps ahead of its half-supply point (probe m9b, note on the sense slope) |
| The transistor loop takes at most 15 minutes a corner | The loop bench's limit is 25 minutes a corner | It takes about 9 minutes a corner alone and 12.5 to 14 minutes in a whole run beside the other benches (clean-clone .ci/run on f036508), so 15 minutes left no margin for a slower machine (note on the loop bench's time-out) |
| The bank's step is 14% at most, a binary bank of ratio 3 | The step is 12.4% at ff_cold, 14.5% at tt and 16.4% at ss_hot | The MIM capacitors run about 17% high at ss_hot and 17% low at ff_cold against the gates they load, so a ratio of 3.2 at ff_cold, which the slowest band needs, becomes 4.1 at ss_hot. Half a step at ss_hot and the temperature drift together (13.2%) stay inside the least fine range (21.1%) (ring sweeps, runs rs-c6-ring) |

The ring rebuilt for speed draws its gain K_rel = 1.23 to 1.74 /V at tt, 1.09 to 1.64 /V at ss_hot and 1.29 to 1.78 /V at ff_cold over vmid ± 0.1 V, inside the 0.9 to 1.9 /V for which the pump's code range was designed, and its fastest band runs at 999 MHz at vmid at ss_hot (ring sweeps, runs rs-c6-ring).
