# Ledam controller

The controller `ledam_ctrl` (rtl/) is synthesisable SystemVerilog with one module a file. It starts the loop, calibrates the band, the frequency, the pump gain and the detector trim, watches the lock and the reference, and holds a small register block on a synchronous bus. It runs on three clocks:

| Clock | Period | Logic |
|---|---|---|
| `refck` | 10 ns | sequencer, calibrations, lock detection, count sampling (`ledam_seq`, `ledam_count`) |
| `div` | ck / N, up to 333 MHz | Gray counters of div edges, reference-loss time-out, forced pump windows (`ledam_divcount`, `ledam_refloss`, `ledam_pumper`) |
| `bus_clk` | 20 ns | register block (`ledam_regs`), so the bus keeps working without a reference |

| Module | Contents |
|---|---|
| `ledam_ctrl` | top, resets, crossings, output gating |
| `ledam_seq` | sequencer and calibrations |
| `ledam_count` | synchronised state and div counts joined into one ring-cycle count |
| `ledam_divcount` | 8-bit Gray counters of div's rising and falling edges |
| `ledam_refloss` | reference toggle and its time-out |
| `ledam_pumper` | an exact number of forced pump windows, one per div cycle |
| `ledam_regs` | registers, refusals |
| `ledam_sync`, `ledam_reset_sync`, `ledam_hs_tx`, `ledam_hs_rx` | two-flop synchroniser, reset synchroniser, handshake sender and receiver |

## Ports

The analog controls carry the names of the block guide (Ledam blocks and their timing, Ports), one bit a port.

| Port | Direction | Meaning |
|---|---|---|
| `rst_n` | in | asynchronous reset, low active |
| `refck` | in | reference clock from `refbuf` |
| `div`, `state3..0` | in | `selcnt`'s divided clock and Gray state |
| `won`, `late`, `early` | in | race samplers of `ring_mux`, held from window to window: the reference set n0 before the natural edge, more than a threshold before it, more than a threshold after it |
| `parked` | in | `outgate` reports a closed gate |
| `bus_clk`, `bus_sel`, `bus_we`, `bus_addr[2:0]`, `bus_wdata[15:0]` | in | register bus |
| `bus_rdata[15:0]`, `bus_err` | out | read data and refusal, valid the cycle after the access |
| `bias_en`, `ring_en`, `cnt_rst_n`, `inj_en`, `acq`, `cp_en`, `preset`, `trickle`, `pump_up`, `pump_dn`, `gate_en` | out | analog controls |
| `ratio1 ratio0`, `band3..0`, `trim3..0`, `cp_gain4..0` | out | codes |

## Registers

An access is one `bus_clk` cycle with `bus_sel` high. `bus_rdata` and `bus_err` follow on the next cycle.

| Address | Register | Bits | Access |
|---|---|---|---|
| 0 | CTRL | 0 enable, 1 oe, 3:2 ratio (0, 1, 2 give N = 6, 7, 8), 4 manual, 5 restart (reads 0) | read, write |
| 1 | STATUS | 0 locked, 1 ref_lost, 2 cal_fail, 3 trim_fail, 4 busy, 5 bad_write (cleared by the read) | read |
| 2 | BAND | 3:0 band in use; a write sets the band that manual forces | read, write |
| 3 | TRIM | 3:0 the preset before start, the trim result after | read, write |
| 4 | GAIN | 4:0 cp_gain in use | read |
| 5 | COUNT | 11:0 last 128-cycle count while locked, 128 N in lock | read |

After reset CTRL holds enable 0, oe 1, ratio 2 (N = 8) and manual 0, and TRIM holds the preset 8, the middle of the span. To start the loop, write the trim preset from the trim bench to TRIM, wait until STATUS.busy is low, then write CTRL with enable set. Poll STATUS until locked is set with busy clear. A ratio write while locked parks the gate and calibrates again at the new ratio.

These writes are refused with `bus_err` for one cycle, set STATUS.bad_write and change nothing:

- a CTRL write of ratio code 3;
- any write while an earlier write is still crossing to the reference domain (STATUS.busy);
- BAND and TRIM writes, and CTRL writes that change ratio or manual, while the sequencer calibrates (STATUS.busy);
- writes to STATUS, GAIN and COUNT, and any access to addresses 6 and 7.

CTRL writes that change only enable, oe or restart are accepted while calibrating, so that you can always stop or restart the loop.

## Sequence

| Stage | Action | Leaves when |
|---|---|---|
| IDLE | everything off, vctrl preset | enable |
| BIAS | `bias_en` high, 100 refck cycles | timer |
| START | `ring_en` and `cnt_rst_n` released on one refck edge, `preset` high | 4 cycles |
| BAND | `inj_en` low, vctrl at vmid. Counts of 32 cycles: band 0, then a binary search for the slowest band still at or above the target, then its slower neighbour; the nearer of the two is kept | band found. A target beyond an end of the bank keeps the end band while it lies within 3/16 of it, which the fine range reaches. `cal_fail` beyond that |
| FREQ | `preset` released. 128-cycle counts aim at 0.3% slow (counts 765 to 767, 892 to 895, 1019 to 1022 at N = 6, 7, 8). Beyond 3% full windows, one and one more for every 6% beyond the first 6% (at most 6), below 3% trickle windows, sized for 0.1% each until a trickle step has shown how far a window moves the count, and the last step always with `trickle` | in range. Back to BAND beyond 1/16 of the target, except when the band is the end of the bank on the side of the error. `cal_fail` after 12 steps or when PHASE has sent it back 4 times |
| GAIN | 2 full windows down, count, 4 up, count, choose the cp_gain for g = 0.20 from the difference, 2 windows down at the old code | code set, then FREQ again with trickle. `cal_fail` when the difference is under 8 counts or the best code misses by over 1/16 |
| PHASE | ring and counter stopped for 4 cycles, released together with `acq`, `inj_en` and `cp_en` high | after the first 32 cycles, a 16-cycle count of exactly 16 N with `late` and `early` each the same in 16 of 16 windows, whichever level they read. `acq` falls as PHASE ends. Back to FREQ after 256 cycles |
| TRIM | `acq` low. From the preset, 32 cycles to settle and 16 windows to watch at each code. More than 8 wins of the reference take the code down, fewer take it up, until the count passes 8; the nearer of the last two codes is kept, after one more look when it is the earlier one | frozen with neither `late` nor `early` in the last 16 windows. `trim_fail` when either is seen there or the walk reaches code 0 or 15, keeping the preset |
| LOCKED | `acq` low, 4 cycles later `gate_en` follows oe. 128-cycle counts go to COUNT | `late` or `early` in 2 of 16 windows, a count off by 2, a ratio write, restart, cleared enable, reset or reference loss |
| FAIL | ring stopped, gate closed, STATUS.cal_fail | restart or cleared enable |

The gain code follows from the two counts because N cancels. With Δ the count difference over the 4 windows and I(c) the pump law of the block guide, g(c) = Δ G_pd I(c) / (512 I(c0)), where c0 is the code during GAIN (11) and G_pd the detector gain, taken as 1. The code that brings Δ I(c) nearest to 102 I(c0) is taken. A detector gain within 0.96 to 1.04 keeps g within 4% of 0.20.

Each calibration stage keeps a valid bit. A loss of lock clears FREQ's, a ratio write, restart or cleared enable clears them all, and the sequencer resumes at the first stage that is not valid, with PHASE always run before LOCKED.

## Rules that the blocks rely on

- Parking. Every change of band, ratio, cp_gain, trim, bias, preset, trickle or forced pumping, and every stop of ring or counter while the ring runs, is made with `gate_en` low and `parked` high. The gate is closed through all of calibration. To leave LOCKED the sequencer drops `gate_en` and waits 6 refck cycles and until `parked` is high. Reset, restart, a cleared enable, a ratio write and a loss of lock take this path.
- Restart. `ring_en` and `cnt_rst_n` rise on the same refck edge. The ring starts 418 to 800 ps later, and the loop captures from either side of that spread with `acq` high. The release is not centred per ratio.
- Capture and the gate. `acq` is high from the start of PHASE until PHASE ends and is raised again whenever the gate has parked. It is low through TRIM, because its window device strengthens the reference branch and moves the tie, and low at least 4 refck cycles before `gate_en` may rise, because the wide window would cut output pulses below 40% of the period.
- Trim. A higher code delays the detector's copy of `fb`, so the loop settles with the natural edge later and the reference wins more windows. TRIM walks toward the code where the reference wins about 8 of 16 windows, the `won` flip.
- Forced pumping. `pump_up` and `pump_dn` come from the div domain and change on div's rise, so each lasts exactly one window. `cp_en` is raised with them, so no detector pulse falls between forced windows. FREQ and the return from GAIN end with `trickle` high.
- Band search. `inj_en` is low throughout BAND, with vctrl preset to vmid.
- Frequency counts. A count is N times the div count plus the position of the sampled `state`. Two div counts are kept, one on each edge of div, half a div cycle apart. The sampled state picks the one whose edge lies further in the past, at least three ck periods, so a div edge late by up to about three ck periods against `state` still gives the right count. At N = 7 the codes 1111 and 0110, which a sample can catch between 0111 and 1110, are read as those neighbours.

## Clock-domain crossings

| Signal | From | To | Scheme |
|---|---|---|---|
| `won`, `late`, `early`, `parked` | plant | refck | two-flop synchroniser each |
| `state3..0` | ck | refck | two-flop synchroniser, Gray code |
| div rise and fall counts | div | refck | 8-bit Gray counters, two-flop synchronisers |
| reference toggle | refck | div | two-flop synchroniser |
| `ref_lost` | div | refck and bus_clk | two-flop synchroniser |
| lost acknowledge | refck | div | two-flop synchroniser, held until `ref_lost` falls |
| forced pump request (direction, windows) | refck | div | request and acknowledge toggles, data held until acknowledged |
| settings (enable, oe, ratio, manual, BAND, TRIM, restart) | bus_clk | refck | request and acknowledge toggles, data held until acknowledged |
| status (locked, cal_fail, trim_fail, busy, band, trim, cp_gain, count) | refck | bus_clk | request and acknowledge toggles, sent whenever it changes |

The status carries the settings acknowledge two refck cycles late, and STATUS.busy stays high until that copy matches the last accepted write. The bus therefore never reads a setting as taken while the sequencer has not yet acted on it.

## Reference loss

The reference domain flips a toggle every 4 refck cycles. The div domain declares `ref_lost` after 16 div cycles without a change of the synchronised toggle, which holds for div from 35 to 333 MHz. The count starts at the first change after reset, because at 333 MHz the first flip comes later than 16 div cycles.

`ref_lost` turns `gate_en`, `inj_en`, `cp_en`, `pump_up` and `pump_dn` off in the div domain alone, since the reference domain has stopped. STATUS reads ref_lost through its own synchroniser and never shows locked while it is set. When the reference returns, the sequencer drops whatever it was doing, waits for `parked`, acknowledges, and resumes once `ref_lost` has fallen. A count that spans the loss is discarded, since every count is used only three cycles after it ends, by which time the loss has reached the reference domain. The detector pumps down from the loss until it is declared, so a loss with the pump on clears FREQ's valid bit. A loss while the ring is stopped (IDLE, BIAS, the first cycles of PHASE, FAIL) cannot be seen, and the sequencer simply waits for the reference.

## Reset

`rst_n` clears `gate_en` at once. Every code, the bias and the ring hold until `parked` is high, which `outgate` also reports while the ring is stopped, and only then does the rest of the controller reset. Each domain releases its reset on its own clock through two flops. The div domain's counters are reset by `cnt_rst_n`, which changes only while the ring is stopped.

## Benches

The logic bench (`make logic`, or `signoff sim signoff/ledam.toml logic`) runs every case of benches/logic/ledam_tb.sv in Icarus around the behavioural plant in benches/logic/ledam_plant.sv and prints `failures`, `cases`, `checks` and every failed case by name. The plant uses the measured tt figures: the band frequencies at vmid (797 to 389 MHz), the fine tuning with K_rel 1.9 /V at vmid, the pump law with I_unit 0.425 µA into 1.09 pF, trickle one unit, the detector gain 1.09 and trim lag -19.6 to +22.0 ps, W of 4.2% to 3.4% of T (11.4% with acq), and 1 ps rms of period jitter. Its mux follows the takeover with the plan's figures, since the takeover mux has no bench figures yet: in the window cycle a reference from the window's opening to 60 ps after the natural edge (the hold-off) sets n0 with the share alpha = 0.9, and without one n0 falls when the hold-off ends. `won` is high when n0 fell before the natural edge, `late` and `early` when it fell more than 20 ps before or after it. You can run some cases alone with `.venv/bin/python benches/logic/run.py CASE ...`, and add `+trace` to a `vvp` run of build/logic/ledam_tb.vvp to follow the stages.

| Cases | What each checks besides the monitors |
|---|---|
| lock_n6, n7, n8 (a, b, c) | ring 3% fast with a start delay of 418 ps, 3% slow with 800 ps, and a seeded start delay and small error; lock within 20 µs, band within one count of the nearest at vmid, COUNT, g within 0.172 to 0.228, static error within 4 ps of the `won` flip, output period, lock held for 10 µs |
| band_midway_n8, n6 | target midway between two bands |
| band_fine_n8 | band 0 at vmid 10% below the target, inside its fine range |
| freq_trickle_strong | a trickle window 1.7 times the 0.1% that FREQ sizes its steps for, as at ff_cold |
| trim_offset_pos, neg | detector offset of +6 and -6 ps from the `won` flip: balance within 4 ps of the flip after TRIM |
| trim_offset_late, early | preset 15 with an offset of -8 ps, and preset 0 with +10 ps: the loop balances 30 ps late (past `late`) and 29.6 ps early (past `early`) through PHASE, and TRIM walks the span |
| cal_fail_band, cal_fail_gain | bank 40% slow, tuning gain a tenth: STATUS.cal_fail, gate never opened, ring stopped |
| reflost_bias to reflost_locked | reference stopped for 2 µs in each stage: `ref_lost`, outputs off within 16 div cycles, STATUS.ref_lost, no pumping on a count that spans the loss, lock again |
| ref_stuck_high, ref_stuck_low | reference stopped for good while locked: gate parked, div still running, STATUS |
| ratio_8_to_6, ratio_6_to_7 | ratio write while locked, lock at the new ratio |
| reset_locked | `gate_en` low at once, codes held until parked, lock again |
| div_35 to div_333 | div driven at 35 to 333 MHz in step with the reference: no false loss over 2000 div cycles, then loss within 16 cycles of the last toggle |
| count_delay_n6, n7, n8 | div delayed against `state` from 0 to 2 ns in 100 ps steps: every 16-cycle count within one of the plant's ck edges |
| bus_refusals | every refused write, with every register compared before and after |

Monitors run in every case: no change of a code or control while the gate is not parked, `acq` low whenever the gate opens and throughout TRIM, no `gate_en` while `ref_lost`, bias on before the ring, `inj_en` low in BAND, the last FREQ step with trickle, every locked COUNT within one of 128 N, and no output pulse under 40% of the period.

The reset test (`make reset`) drives every input to X, then drives them with reset asserted, releases it and prints `unknown_outputs`, the largest number of X or Z output bits seen from reset onward. Results and every run are in the logic sweeps (Logic bench runs).

## Layout

The flow bench (`make flow`, or `signoff sim signoff/ledam.toml flow`) takes rtl/ through the stock OpenROAD flow on sky130_fd_sc_hd, from `read_slang` to a routed and filled layout. It times refck at 10 ns, bus_clk at 20 ns and div at 3.0 ns at the slow (ss, 1.60 V, 100 °C) and fast (ff, 1.95 V, -40 °C) Liberty corners with a 5% derate, treats the three clocks as asynchronous, and bounds every crossing and asynchronous input to the faster clock's period with no hold check. The constraints, the figures and every run are in the flow sweeps.

| Figure | Value | Run |
|---|---|---|
| setup slack, slow / fast | 0.373 / 1.717 ns | ru-B |
| hold slack, slow / fast | 0.248 / 0.087 ns | ru-B |
| routing violations | 0 (no antenna violation) | ru-B |
| cell area, tap cells included | 66611 µm² in a core of 144180 µm² | ru-B |
| cells, without tap and fill cells | 6289 | ru-B |
| flow time | 622 s on two cores | ru-B |

The long calculations of the refck domain are spread over several cycles. The gain search takes a code's pump current from a table, reduces the twelve partial products of the span and that current to two carry-save rows over two cycles, adds the rows in 12-bit halves, forms the miss in halves and compares it in 6-bit chunks, nine stages in all. FREQ keeps its trickle count and the learned step's dividend as carry-save rows for a cycle before adding them, and divides one quotient bit a cycle. In the div domain `ledam_pumper` counts the forced windows in a 5-bit LFSR, so each step is one XOR.

The least setup slack lies in the div domain, 0.37 ns into the falling-edge Gray count of `ledam_divcount`, whose flip-flop (`dfrtn`) comes in one weak size only. The worst refck path has 0.68 ns.
