# Ledam controller

The controller `ledam_ctrl` is not built yet. This page holds the rules that its design must follow, so that the analog blocks already built serve it. Its clocks are `refck` (10 ns) for the sequencer, calibrations and lock detection, `div` for the ring-cycle counts and the reference-loss detector, and `bus_clk` (20 ns) for the register block.

## Sequence

| State | Action | Leaves when |
|---|---|---|
| BIAS | bias on, wait 1 µs, ring on | timer |
| BAND | `inj_en` low, binary search at `vmid` with 32-cycle counts, then the neighbour, keeping the band nearer the target | band found, or `cal_fail` if the target lies outside the bank |
| FREQ | pump whole windows by the count error with 128-cycle counts, the last steps with `trickle` high | the ring is 0.1% to 0.5% slow, or `cal_fail` after 4 tries |
| GAIN | pump down and up by about 6% around this point, count both ends, set `cp_gain` for g = 0.215, then return to the slow side | code set, or `cal_fail` |
| PHASE | stop ring and counter, restart both together just after a `ref` edge, with `acq` high | `won` in 16 of 16 windows and an exact count, or back to FREQ after 256 cycles |
| TRIM | from the preset, lower the lag until `fb` wins in 1 of 16 windows, then raise it by one code | frozen, or `trim_fail` keeps the preset |
| LOCKED | `acq` low, then the gate follows `oe` | `won` missing in 8 of 16, `late` in 2 of 16, a count off by 2, a ratio write, reset or reference loss |

Every action that changes band, ratio, `vctrl`, bias, ring or counter while the ring runs first drops `gate_en` and waits for `parked`.

## Rules that the blocks rely on

- Restart. `selcnt` has no reference input. The controller releases `ring_en` and `cnt_rst_n` together, just after a `ref` edge, so that the ring's Nth rising edge of `fb` falls near the next one. The ring starts 418 to 800 ps after `ring_en` rises, so the first error is spread over about 0.4 ns. The loop captures from either side, because a reference that comes before the window opens is injected at the opening and the detector's arming latch gives UP to a ring that is later than `win`'s lead. The release may be centred with a delay per ratio where the model shows that it helps.
- Capture range. A ring left up to 0.5% slow by FREQ is up to 50 ps late one reference period after an aligned restart at N = 8, more than the narrow window of 2% to 6% of T. While the gate is parked, `acq` must be high, which widens the window at the mux to at least 8% of T. `acq` is dropped only after `won` has been high in 16 of 16 windows, and before the gate opens, because the wide window would cut output pulses below 40% of the period.
- Trim. TRIM reads `won`, which flips within 3 ps of the tie at `n0`, and steps the detector's trim by at most 3 ps a code. After `fb` wins 1 window in 16 it backs off one code. `late` sits at least 15 ps beyond the trimmed lag.
- Forced pumping. One forced window at the full pump current moves the frequency by more than FREQ's whole 0.4% target. FREQ and the return to the slow side after GAIN must take their last steps with `trickle` high, where one window moves the frequency by 0.2% at most.
- Reference loss. The reference domain flips a toggle every 4 reference cycles, and the detector in the `div` domain asserts `ref_lost` after 16 `div` cycles without a change of the synchronised toggle. This holds for `div` from about 35 to 333 MHz and avoids sampling at the same rate as the toggle, which in lock could read a good reference as constant.
- Frequency counts. A count is N times the sampled `div` count plus the sampled `state`. The two are sampled apart, and `state` wraps about a nanosecond before the `div` count changes, so a joined sample can be short by N. A second `div` count, updated half a `div` cycle later, is kept, and the sampled `state` chooses whichever count is stable. Its test sweeps the delay of the `div` clock.
