Design review
=============

The plan was broken on purpose before any circuit existed: concrete cases were worked through it at the worst corner, and its budgets were computed again. Each fault below came with a failing case. The plan was changed for each, and the last column names the test or run that must show the fix. Where that test is not built yet, the row says so, and the item stands in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The detector balanced ``ref`` against ``fb`` at its own flip-flops, but the mux races ``inj``, which is ``ref`` delayed by the capture flip-flop's clock-to-Q (0.1 to 0.6 ns over corners). At the detector's zero the ring's edge beat ``inj``, nothing was injected, and the pure-capacitor loop never damped. The trim could not reach.
     - Blocks the design
     - The detector compares the edges that race at the mux, through a copy of the capture flip-flop and copies of the mux inputs. The trim covers only mismatch and the intended lag.
     - Loop testbench at every corner, which prints how many of the last 16 windows ``won`` (all 16 are required). Rows lock_typical and lock_corners.
   * - 2
     - Trim and loss of lock read the detector's own output, which the loop drives to the pump's balance whatever the trim. With one sign of pump offset the trim walked the lag through zero and froze with injection lost; with the other, lock was lost every window.
     - Blocks the design
     - ``won`` and ``late`` samplers in ``ring_mux`` read the race at the mux. TRIM lowers the lag until ``fb`` wins 1 window in 16, then backs off 2 codes. Loss of lock uses ``won``, ``late`` and the count.
     - Samplers built in ``ring_mux``. The controller and its bench with both signs of pump offset are not built yet.
   * - 3
     - Frequency calibration ended with a 64-cycle count within 1, which allows 3.1% error where capture needs less than 1%, and the phase step began with the counter at a random phase to ``ref``. A fast ring is never captured, and most starts had not settled after 64 cycles.
     - Blocks the design
     - Counts gain ring-cycle resolution from the counter's Gray state. Frequency calibration ends 0.1% to 0.5% slow. PHASE stops ring and counter and restarts both on a ``ref`` edge.
     - Behavioural loop runs that lock at N = 6, 7 and 8 from an aligned start and fail to settle when started 3% early (doc/model-lock.md). The lock_time row and the controller's bench are not built yet.
   * - 4
     - A binary band search returns the band on one side of the target. At ss_hot and N = 8 it chose a band that needed -10.6% of fine range while its neighbour needed +1.9%.
     - Blocks the design
     - The band search counts the neighbour and keeps the nearer band. Band step at most 12%, design overlap 40% of a span.
     - Ring testbench rows range_low, range_high and band_overlap, which also prints the band step. The controller's case with the target between two bands is not built yet.
   * - 5
     - Gain calibration from a few forced windows and coarse counts gave g from 0.65 to 1.46 of its target, outside the 3 to 5 MHz row, and the plan's own numbers did not agree with each other.
     - Misses a row
     - Gain calibration runs after frequency calibration, pumps symmetrically around the lock point, counts with ring-cycle resolution, and sets a 5-bit ``cp_gain`` in steps of 6% at most. Target g = 0.215.
     - The pump's current per code is built and measured. The bandwidth row on the model is not built yet.
   * - 6
     - A reset while locked at ff_cold and N = 6 switched band, ``vctrl`` and bias at once while the gate still needed 2 or 3 ``ck`` cycles to park, so pulses of about 34% of the period reached ``out``.
     - Misses a row
     - Every change while the ring runs first drops ``gate_en`` and waits for ``parked``, reset included.
     - Gate testbench (gate_pulse row). The sequence_pulse row on the model with a reset while locked is not built yet.
   * - 7
     - A ``sel`` lead of 10% of T leaves 40% only at 50% duty. A ring drifting slow, or a dying reference, cut every pulse to about 37% while lock stayed set.
     - Misses a row
     - ``sel`` lead 2% to 5% of T at every corner, a ``late`` sampler that ends lock, and a bias that holds a locked band within ±5% over temperature.
     - Ring testbench prints the ``sel`` lead at every corner. The drift and dying-reference cases of the sequence_pulse row are not built yet.
   * - 8
     - The reference stopped during band search, and on its return the sequencer went on with a half-finished search and reported a calibration failure.
     - Blocks recovery
     - Each calibration stage keeps a valid bit, and on the reference's return the count in progress is discarded.
     - Not built yet (controller and its bench).
   * - 9
     - The duty-cycle shares summed to ±3.5%, past the 47% to 53% row.
     - Misses a row
     - Ring ±0.75%, gate and buffer ±0.75%, mismatch ±1%.
     - Duty bench, rows duty and duty_mismatch (schematic ring), and the drawn ring's duty bench at the sign-off corners and crossings.
   * - 10
     - The time of continuous integration came to 35 minutes against its 30-minute aim.
     - Degrades margin
     - Transistor loop at most 15 minutes a corner.
     - The loop testbench prints its CPU time at each corner.

Second review
-------------

A second reading of the plan found six more cases. Each was run, where a block existed to run it, with the shortest simulation that could show it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The output gate's flip-flops had no reset and stored only charge, so at power-up they could wake high with the latch open, and the first ``ck`` pulses of a starting ring reached ``out`` as runts.
     - Misses a row
     - Static flip-flops and latch, all held cleared while ``ring_en`` is low.
     - Gate testbench case that starts a 2 GHz ``ck`` with every storage node of the flip-flops and latch initially high: no pulse at ``out`` at tt, ss_hot and ff_cold (``signoff sim signoff/ledam.toml gate``). The gate needed no change.
   * - 2
     - A ring left 0.4% slow by frequency calibration is 40 ps late one reference period after an aligned restart, beyond a 25 ps ``sel`` lead, so nothing is injected and the error grows into the undamped charge-pump loop.
     - Blocks the design
     - While the gate is parked, ``acq`` opens ``sel`` a sixth of a period early. The controller returns to the narrow lead before the gate opens.
     - Window testbench row window_acq: 8.85% at tt and 9.93% at ff_cold, but 7.89% at ss_hot in band 0, which is listed as missed. The controller's use of ``acq`` is not built yet.
   * - 3
     - One forced pump window moved the frequency by 1.3% to 3.6%, more than the whole 0.4% target of frequency calibration, which could then never finish.
     - Blocks the design
     - A ``trickle`` input runs the pump on one unit current, so that one window moves the frequency by 0.2% at most.
     - Pump testbench cp_window: one ``trickle`` window of a full 800 MHz period moves the frequency by 0.074% to 0.116% over the corners with the ring's load on ``vctrl``, against 0.2%.
   * - 4
     - Band selection error (up to 6%) plus the temperature drift of a locked band (5%) exceeded the ±10% fine range.
     - Misses a row
     - Fine range of at least ±17% about ``vmid``.
     - Ring testbench fine range about ``vmid``: -28.9% to +40.4% at tt, -32.3% to +30.3% at ss_hot, -26.1% to +50.6% at ff_cold. The model run that locks at one temperature extreme and drifts to the other is not built yet.
   * - 5
     - A reference-loss detector that samples a toggle flipping every reference cycle with ``div`` sees the same value for many cycles when ``div`` runs near 50 MHz during band search, and can read a good reference as lost when locked at a fixed phase.
     - Blocks recovery
     - Flip the toggle every 4 reference cycles and time out after 16 ``div`` cycles.
     - Not built yet (controller).
   * - 6
     - A frequency count that joins the ``div`` count and ``state``, sampled separately, is wrong by N when a sample falls between the two updates.
     - Misses a row
     - Keep a second ``div`` count that updates half a ``div`` cycle later and let ``state`` choose the stable one. Test with a swept ``div`` clock delay.
     - Not built yet (controller).

Review of the first blocks
--------------------------

The first transistor blocks were read and their benches run, with the ring and loop testbenches at tt and a whole sign-off run. Fifteen faults came out of that reading and of two further passes over the revised injection path. Each changed the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The capture flip-flop in ``ring_mux`` needed ``sel`` 223 to 314 ps before the ring's own edge, while ``sel`` opened between 1.3% of T after and 0.5% of T before it. No reference edge could be injected at any corner.
     - Blocks the design
     - The flip-flop is gone. ``ref`` sits in the mux's pull-down in series with a window device next to ``n0``. The window is measured at the mux.
     - Window testbench at three corners: W of 2.51% to 5.97% with ``acq`` low (rows window_narrow_min and window_narrow_max met), at least 7.89% with ``acq`` (row window_acq missed at ss_hot).
   * - R2
     - The ring's gain K_rel is 1.1 to 1.7 /V at ``vmid``, not 0.25 /V, so the pump's smallest current of 16 µA gave g = 0.45 (9.5 MHz) and no code could bring it down to the 3 to 5 MHz row.
     - Misses a row
     - A smaller pump unit, so that codes 0 to 31 reach g = 0.215 for K_rel from 0.9 to 1.9 /V over the loop capacitor's spread.
     - Pump testbenches cp_current and cp_window at three corners: 7.2 to 33.1 µA at tt, and codes for g = 0.215 within 3% at every corner. The loop testbench prints the g of its presets (0.213 at tt). The bandwidth row waits for the model.
   * - R3
     - The loop testbench altered sources that its pump deck did not define, so it stopped at its first deck at every corner.
     - Blocks the work
     - The deck names the sources it defines.
     - A unit test that every ``alter`` and ``alterparam`` of every generated deck names a source or parameter of that deck. The loop testbench at tt now runs to its printed figures.
   * - R4
     - The behavioural loop captured the reference in an ideal 10 ps, so its lock said nothing about the transistors.
     - Degrades verification
     - The model takes the window and branch delays from the block testbenches at the corner.
     - Not built yet (model, row model_agreement).
   * - R5
     - The duty cycle of ``ck`` at ss_hot is 51.9% to 54.1% over the bands, past 53% before the gate and mismatch add theirs.
     - Misses a row
     - Judge the duty cycle at the locked operating points and re-centre ring and ``ck`` buffer by sizing at each corner.
     - Duty bench, rows duty and duty_mismatch (schematic ring), and the drawn ring's duty bench at the sign-off corners and crossings.
   * - R6
     - The schematic's fastest band reaches only 880 MHz at ss_hot, and extraction costs a SKY130 ring 20% to 55% of its speed.
     - Misses a row after layout
     - The layout step regains the margin and the loop is designed again from the extracted ring's gain.
     - Not built yet (drawn ring and its own configuration).
   * - R7
     - The open-items list named rows that passed everywhere, and called an erroring testbench missing.
     - Misleads the reader
     - Remove a row once nothing fails under it, and give each row its true reason and figure.
     - The open-items list as CI prints it.
   * - R8
     - With the select gate behind the ``p1`` replica, W ran from -2.0% to +2.3% of T over corners and ratios, because a gate delay is absolute while the window is a share of T.
     - Blocks the design
     - The window device is driven by the ``p1`` replica's own output with no gate. The design drives it in every cycle and gates the reference with ``en`` instead (R16).
     - Window testbench rows window_narrow_min and window_narrow_max: 3.28% to 3.99% at tt, 2.42% to 2.81% at ss_hot, 4.65% to 5.64% at ff_cold; window_acq 9.96% to 12.91%.
   * - R9
     - A pull-up of ``fb`` in series with parallel ``ref`` and window devices is weaker while ``ref`` is high, so every natural edge moved at the reference rate.
     - Misses a row (spur)
     - The pull-up depends on no reference device.
     - Window testbench row ref_kick: 0.046 ps at tt, 0.056 ps at ss_hot, 0.070 ps at ff_cold, against 1 ps.
   * - R10
     - A detector that fired on a reference already high when ``win`` opened pumped UP from every window while a stuck-high reference waited to be declared lost, driving the ring about 13% fast.
     - Harms the user
     - The reference replica gives no UP to a reference that has not been low since the last window.
     - pd_func case with ``ref`` high before ``win`` opens: no UP at any corner.
   * - R11
     - A pull-up cut by ``sel`` through a gate stayed on while the reference pulled down, and the fight pushed the real window back to about zero.
     - Blocks the design
     - The pull-up's series device is cut a sixth of a period before the ring's edge, before any reference can pull down. The design cuts it with ``n1`` inverted in every cycle rather than with the wide window, because a cut in the window cycle alone moved that cycle's natural edge by 19 ps.
     - Window testbench rows. The window is measured with a reference already high when it opens.
   * - R12
     - A detector armed only while ``ref`` is low inside ``win`` gave a ring 350 ps late a DN pulse and no UP, so the slip grew every cycle. The ring's start delay makes such starts likely.
     - Blocks lock
     - An arming latch set whenever ``ref`` has been low since the last window and cleared at the window's end.
     - pd_func case with the ring 350 ps late: net UP of 143 ps at tt, 79 ps at ss_hot and 197 ps at ff_cold. The lock_time row waits for the model.
   * - R13
     - ``won`` flipped 15 ps from the tie at ``n0`` at ss_hot, so with the trim's coarse steps the lag reached 30 to 46 ps, a spur of -32 to -29 dBc.
     - Misses a row
     - ``won`` flips within 3 ps of the tie, trim steps of 3 ps at most, TRIM backs off one code, ``late`` at least 15 ps beyond the trimmed lag.
     - Window testbench row won_tie: -0.06 ps at tt, +0.02 ps at ss_hot, +0.10 ps at ff_cold, with the tie read as the reference timing at which n0 stops moving (R17). ``late`` is still open. The spur row at every corner.
   * - R14
     - The detector's own gain of 1.34 at ss_hot multiplies g, and a pump unit that follows a constant-gm bias rises by half over temperature, so the bandwidth left its row hot.
     - Misses a row
     - Pulses end with the detector's reset, the gain target includes what remains, and the pump unit comes from a current flat over temperature.
     - pd_gain at three corners: gain 1.03 at tt and ff_cold, 0.84 to 1.00 at ss_hot. bias_temp: the pump's unit moves by 1.7% at most from -40 to 125 °C. The bandwidth row and the drift run wait for the model.
   * - R15
     - A pull-up device on the narrow window's own node would still be half on at ``n0``'s next rising edge, because that node falls slowly, and would delay it in every window cycle.
     - Misses a row (spur)
     - The pull-up device is restored by a sharp edge a sixth of a period before ``fb`` falls. In the design that edge is ``n1`` inverted, in every cycle.
     - Window testbench row natural_shift: 0.118 ps at tt, 0.092 ps at ss_hot, 0.073 ps at ff_cold.
   * - R16
     - Enabling the ``p1`` replica through pass gates into ``p1`` or an equal dummy still left the window cycle 1.3 to 1.5 ps short: the replica rose 9 ps earlier whenever ``en`` was high, and the counter's load on ``p2`` moved the resets of the window nodes.
     - Misses a row
     - The replica drives the window device in every cycle, and the reference device takes ``refg``, ``ref`` and ``en`` while ``n1`` is low or the ``acq`` window is open. The resets of the window nodes take ``n1``.
     - Window testbench rows natural_shift and ref_kick at three corners (above).
   * - R17
     - The two branches add their currents into a node with slow edges, so a reference that ties with ``fb`` as a branch alone already advances ``n0`` by 20 to 70 ps. A ``won`` or a detector balanced on the branches alone holds that advance as a static error.
     - Misses a row (spur)
     - ``won`` compares ``n0`` itself with the fb-only copy nf, and the detector's reference copy carries both branches, so both balance where the reference starts to move ``n0``.
     - Window testbench row won_tie; the detector's lag bench and the loop bench's lock_typical and spur rows.

   * - R18
     - Both detector replicas took ``fb`` directly, and their load changed while ``win`` opened their tails, so the ring's periods around every window moved by 126 ps a reference cycle with no reference at all, and the closed loop lost the reference.
     - Blocks lock
     - ``pdin`` buffers ``fb`` and ``ref`` into the detector through equal chains, and ``fb`` carries a fixed copy of the mux's fb devices, the load the window was set for.
     - A whole-ring run with the real detector (periods around the window within the start-up drift); window testbench at three corners with the buffer's load; the loop testbench at tt.
   * - R19
     - Near the detector's balance the reference helps pull only the tail of the falling ``n0``, so the next edge moves by 0.2 to 0.45 ps per ps of reference timing, not 1. The loop is then second order, and its error decays by the square root of one less that share per reference cycle, whatever the pump gain.
     - Degrades lock time and jitter
     - The loop testbench measures the share (alpha) and sets the pump on the gain per ps of the ring's advance, and runs 32 reference cycles. A mux whose reference branch takes over the edge near the tie is still open.
     - Loop testbench figure injection_alpha at tt; rows lock_time and jitter when their benches exist.
   * - R20
     - With the detector's real output edges the pump adds about +0.33 fC a window (about +20 ps of the pump current), more than the detector's DN range on the early side at its centre trim code, so the loop ran away early.
     - Blocks lock
     - Each side of the pump now runs from ``up`` or ``dn`` alone, through local make-before-break gates, so its switch timing no longer depends on the skew of the complements. Real and ideal drive agree within 3.3 ps of the pump current. The loop testbench balances on the pump's charge, and the trim takes up what static offset is left.
     - Pump testbench cp_window with a both window that carries the detector's skewed complements, at three corners; loop testbench figures balance_advance_ps and detector_balance_advance_ps.
   * - R21
     - ``late`` sampled nf a fixed gate delay after ``n0`` fell. On slow ramps that delay and the sense offsets gave a threshold of 19.8 to 22 ps of ``n0`` advance at tt, 1.4 ps at ff_cold, and none inside the window at ss_hot.
     - Degrades lock detection
     - ``late`` comes from a second mutex like ``won``'s, racing ``n0``'s sense against a sense of nf that switches about 0.12 V above half supply, so its threshold is a time on nf's own ramp and follows the period within a band.
     - Window testbench rows late_threshold and late_inside at three corners (22.2, 30.8 and 27.5 ps, 1.8% to 2.2% of T).
   * - R22
     - nf is trimmed against ``n0`` by a fixed capacitor set in the 800 MHz band, and its place against ``n0`` moves with the band: 10 ps ahead at 800 MHz and 1.6 ps behind at 600 MHz at tt, 10.6 ps behind at 600 MHz at ff_cold. ``won`` then stays high at every skew at 600 MHz at ff_cold.
     - Blocks TRIM at 600 MHz at ff_cold
     - Open: a trim of nf that follows the band.
     - Scratch races in the window sweeps (S13 to S19); the window testbench measures the 800 MHz band only.

Review of the first closed loop
-------------------------------

The loop closed at tt with the reference racing the ``fb`` branch into ``n0``. The findings below came from that loop, a whole run of every bench, and a pass by reading of the plan and the block records. Each names the run that now covers it; the runs are recorded in the window, detector and loop sweeps.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R23
     - The ``fb`` branch pulled ``n0`` down alongside the reference, so a reference 1 ps earlier moved the next edge by only 0.17 ps at tt and 0.41 ps at ff_cold. The loop's two poles then multiply to one less that share, so the bandwidth stays near 1.5 MHz at tt whatever the pump gain, the response rings, and the ring's noise is only pulled back a little each cycle.
     - Misses a row (bandwidth, jitter)
     - In the window cycle the ``fb`` branch waits for nf, the mux's fb-only copy of ``n0``, through a hold-off device under the ``fb`` device, and stays held off once the reference gate has risen, so the reference alone sets ``n0``. The window device takes a buffered ``p1`` (``p1s``) so that it is fully on when a reference near the tie arrives.
     - Window testbench row injection_share (alpha 0.96 to 1.0 about the won flip at tt, run w6) at three corners; loop testbench figure injection_alpha.
   * - R24
     - The fastest band reaches 800 MHz at ss_hot only near the top of ``vctrl``, where the fine gain falls to a third, and the taps on ``n1`` and ``fb`` hold the ring back.
     - Misses rows (lock_corners, spur)
     - Worked on with the ring's taps. The takeover adds the hold-off devices and nf's ``fb`` pull-up devices to the ring's load, and removes the detector's copy of the mux's ``fb`` devices and the reference replica nr.
     - Ring testbench row ring_vmid_fast (992.9 MHz at ss_hot with the window from the replica, run tc-r1); the loop testbench at ss_hot, which now finds band 2 at 0.836 V (run tc-L3).
   * - R25
     - The detector's replicas carried no band bank, so its zero moved with the band: 61.6 ps of advance at ff_cold in band 6 and 70 ps at tt in band 4, beyond the trim.
     - Misses rows (lock_corners, spur)
     - The detector has no replicas. It compares the mux's own ``n0`` and nf edges, so its zero is where ``won`` flips in every band and corner, and the trim takes up only the senses' mismatch.
     - Window testbench row detector_offset at bands 0 and 15 and the target bands of N = 6, 7 and 8, three corners.
   * - R26
     - The behavioural detector still copied the removed capture flip-flop, so it gave no pulse from PHASE on in the bring-up run.
     - Blocks the bring-up run
     - The model is rebuilt on the takeover mux with the figures of the window testbench.
     - Bring-up run and model_agreement row (not in this change).
   * - R27
     - With the takeover the detector's whole offset from the tie becomes static error, and copies of the branches on equal buffers copy neither the reference gate nor ``fb``'s band-dependent slope.
     - Blocks lock
     - As R25: the detector's edges are ``n0`` and nf themselves. The arming latch picks the up flop's edge, ``n0`` when the reference has been low since the last window and nf otherwise.
     - Window testbench row detector_offset; pd_func cases with the reference stuck high (net -14 to -16 ps) and the ring late past the window's lead (+63 to +67 ps) at three corners (runs f1, f2b and f3b).
   * - R28
     - GAIN never sees the detector, whose gain ranged from 0.84 to 1.00 at ss_hot.
     - Misses a row (bandwidth)
     - A phase-frequency detector on two edges through equal paths: its net pulse is the lead times 1.03 to 1.04 at every corner (pd_gain runs g3, g4 and g5).
     - Loop testbench row detector_gain at tt; pd_gain at three corners.
   * - R29
     - ``acq`` stayed high through TRIM, and its window device conducts at the natural edge, so the tie TRIM found would move when ``acq`` fell.
     - Misses a row (spur)
     - ``acq`` drops when PHASE ends (the controller's part). The window testbench races with ``acq`` low. ``acq`` now only enables a third pull-up leg of the ``p1`` replica, so in the narrow window no extra device conducts at the natural edge.
     - Window testbench row won_tie with ``acq`` low; the logic testbench.
   * - R30
     - A hold-off that followed ``en`` would switch as ``ck`` rises, inside ``n0``'s rising edge at the start of the window cycle.
     - Misses a row (spur)
     - The hold-off device sits under the ``fb`` device, which keeps it from ``n0`` while ``fb`` is low, and its gate switches at nf's rise.
     - Window testbench row natural_shift (edges of the window cycle before ``n0``'s fall, and the next ``fb`` edge after a window tied at the won flip).
   * - R31
     - A drawn ring 20% slower than the schematic would leave BAND judging the target against ``vmid`` alone.
     - Misses a row after layout
     - BAND judges against the fine range (the controller's part).
     - Logic testbench case (not in this change).
   * - R32
     - Band 0 of the drawn ring gave 604 MHz at ss_cold, under BAND's 650 MHz.
     - Blocks the clock
     - Mux drive stacks, ``refg`` driver and hold-off gates 1.5 times as wide, bank unit 25 fF: 654.7 MHz.
     - Band bench row band_fast_reach at ss_cold (Corner crossings).
   * - R33
     - The drawn mux's 0.6/1.5 µm senses stalled on 63 and 30 fF of wiring, so ``n0d`` never fell and the loop ran away.
     - Blocks lock
     - 1.8/4.5 µm senses, loads mirrored at the axis.
     - Drawn-ring rows detector_edges_min and detector_edges_max.
