# Bringing up Ledam

Ledam starts itself. Once the supply is up, the reference runs and reset is released, one write of CTRL with enable set starts the sequencer, which powers the bias, starts the ring, searches the band, sets the frequency and the pump gain, captures the reference, trims the detector and opens the output gate. You only choose the ratio, preset the trim and watch STATUS. Every register is described in the controller guide (Ledam controller, Registers) and every stage in its Sequence table.

## Power-up

1. Hold `rst_n` low while the 1.8 V supply ramps. `rst_n` clears `gate_en` at once, so `out` stays low and `parked` reports the closed gate from the first edge of the supply.
2. Start the 100 MHz reference and `bus_clk` (50 MHz). The bus works without the reference, so you can program the part before the reference runs.
3. Release `rst_n`. Each clock domain leaves reset on its own clock two cycles later. Leave at least five `bus_clk` cycles before the first access.

After reset the part is idle: bias, ring and pump off, `vctrl` preset to `vmid`, CTRL at enable 0, oe 1, ratio code 2 (N = 8), TRIM at the preset 8.

## Starting the loop

| Step | Access | Value | Why |
|---|---|---|---|
| 1 | read STATUS until busy is 0 | | a write made while busy is refused |
| 2 | write TRIM | the trim preset of your part (the trim bench's code, see below) | TRIM starts its walk from here |
| 3 | read STATUS until busy is 0 | | the preset must reach the reference domain first |
| 4 | write CTRL | enable (bit 0), oe (bit 1), ratio code N - 6 in bits 3:2 | starts the sequencer |
| 5 | read STATUS until locked is 1 and busy is 0 | | the model of the current mux locked N = 8 in 21.24 µs at tt (model run mt-tt3), over the 20 µs that the specification allows, so the lock-time row is unmet |
| 6 | read COUNT until it is not 0 | 128 N | the first 128-cycle count in LOCKED confirms the ratio |

The output gate opens four reference cycles after LOCKED is reached when oe is set, and only while `ck` is low, so the first pulse at `out` is a whole one. Write oe as 0 to calibrate and lock with the output held low, and set it later; the gate then opens on the next low phase of `ck`.

The trim preset is the detector code whose balance lies nearest the `won` flip at your part's corner. The reset value 8 lies in the middle of the span and serves when nothing better is known, since TRIM walks from it to the flip in steps of one code.

## Status bits

| Bit | Name | Meaning | What to do |
|---|---|---|---|
| 0 | locked | the sequencer is in LOCKED and the gate may be open | nothing |
| 1 | ref_lost | no reference edge for 16 `div` cycles; the gate is parked and the codes are frozen | restore the reference; the loop resumes by itself |
| 2 | cal_fail | BAND found no band within the fine range of the target, FREQ took more than 12 steps, or GAIN saw too small a frequency step; the ring is stopped and the gate closed | check the reference frequency and the ratio, then write CTRL with restart (bit 5) or clear and set enable |
| 3 | trim_fail | TRIM reached code 0 or 15 without a flip, or `late` or `early` still fired once the code froze; the code goes back to the preset and the loop goes on to LOCKED with it | the output runs, with a static error that TRIM could not null: write a preset nearer the flip (TRIM), then restart |
| 4 | busy | a write is still crossing to the reference domain, or the sequencer calibrates | wait before writing BAND, TRIM or a new ratio |
| 5 | bad_write | a write was refused since the last STATUS read (cleared by the read) | see the refusals in the controller guide |

locked is never shown while ref_lost or cal_fail is set. It can be shown with trim_fail, which the bring-up code treats as a failure.

## Reading COUNT

COUNT holds the last 128-reference-cycle count of ring cycles taken in LOCKED, 768, 896 or 1024 at N = 6, 7 or 8. It reads 0 from enable until the first count in LOCKED. A count off by 2 or more from 128 N takes the loop out of LOCKED, parks the gate and runs FREQ and PHASE again, so a COUNT that you read while locked is within one of 128 N. Use it to confirm the ratio after a change.

## Changing the ratio

Write CTRL with the new ratio code while locked. The sequencer drops `gate_en`, waits until `parked` is high, calibrates again at the new ratio from BAND on and reopens the gate in LOCKED. STATUS shows busy and not locked in between. `out` stays low from the last whole pulse at the old ratio to the first whole pulse at the new one, so the PHY sees no short pulse.

## Recovering

**Reference loss.** `div` keeps clocking the loss detector when the reference stops at either level, since the ring runs on by itself. After 16 `div` cycles without a reference edge, `ref_lost` parks the gate, turns injection and the pump off and freezes every code. When the reference returns and ref_lost has fallen, the sequencer resumes with the band and gain it had found: it runs FREQ again, because the detector pumped down until the loss was declared, then PHASE, TRIM and LOCKED. A loss during BIAS, START or BAND resumes that stage. You need not write anything.

**Calibration failure.** cal_fail stops the ring. Write CTRL with restart set (or clear enable, then set it) to run the whole sequence again. A second failure at the same ratio means that the target lies outside the bank at your part's corner, or that the reference is not 100 MHz.

**Trim failure.** trim_fail means that the `won` flip lies outside the trim span reached from the preset, or that the loop still sees `late` or `early` at the code TRIM found. TRIM reads back the preset. Write a preset two or three codes nearer the end that the walk ran into, and restart.

**Lock loss.** When `late` or `early` fires in 2 of 16 windows, or a count is off by 2, the sequencer parks the gate and runs FREQ and PHASE again, then TRIM and LOCKED. STATUS clears locked meanwhile. A lock loss that repeats points to a reference with more jitter than the window holds.

## The bring-up code

The bring-up code in sw/ starts the loop from reset and reports what the controller calibrated. It is plain C (C11), built by gcc, and reaches the controller only through two functions, so that the same file runs on the part and under cosimulation with the controller RTL and the loop model.

| Function | Returns |
|---|---|
| `int ledam_write(unsigned address, uint16_t data)` | the refusal flag (`bus_err`) of the write |
| `int ledam_read(unsigned address, uint16_t *data)` | the refusal flag of the read, with the register in `*data` |
| `enum ledam_outcome ledam_bringup(unsigned n, unsigned trim_preset, struct ledam_result *result)` | the outcome, with STATUS, band, gain, trim, count and the number of STATUS polls in `*result` |

On the part you supply `ledam_write` and `ledam_read` for the bus that holds the register block (see Ledam controller, Registers). Every access is one register, and a read must return the data of the bus cycle after the access.

### Sequence

`ledam_bringup` runs these steps and prints a line at each:

1. It polls STATUS until busy is low, then writes the trim preset to TRIM.
2. It polls STATUS until busy is low again, then writes CTRL with enable and oe set and the ratio code N − 6.
3. It polls STATUS until locked is set with busy clear, printing STATUS whenever it changes.
4. It reads BAND, GAIN, TRIM and COUNT until COUNT is no longer 0, which it stays until the first 128-cycle count in LOCKED.
5. It reads STATUS `LEDAM_HOLD_POLLS` more times (50 by default), all of which must show locked, and prints the band, gain, trim and count.

It gives up with a line that begins `bringup: FAILED` in these cases:

| Outcome | Value | Cause |
|---|---|---|
| `LEDAM_LOCKED` | 0 | none, the loop is locked |
| `LEDAM_CAL_FAIL` | 1 | STATUS.cal_fail while waiting for lock |
| `LEDAM_TRIM_FAIL` | 2 | STATUS.trim_fail while waiting for lock |
| `LEDAM_TIMEOUT` | 3 | `LEDAM_POLL_LIMIT` polls (1500 by default) without the awaited STATUS or count |
| `LEDAM_REFUSED` | 4 | the TRIM or CTRL write was refused |
| `LEDAM_LOCK_LOST` | 5 | locked cleared after lock was first seen |
| `LEDAM_BAD_ARGUMENT` | 6 | N outside 6 to 8 or a preset above 15 |

The time-out is a count of polls, not a time. At one read a 20 ns bus cycle, 1500 polls cover 30 µs, well beyond the 20 µs lock time of the specification. On a part whose bus is slower, you can lower the limit with `-DLEDAM_POLL_LIMIT=...`. STATUS.ref_lost alone does not end the wait, because the controller resumes by itself once the reference is back.

### Cosimulation

Under test the controller is verilated and loaded by ngspice's `d_cosim` code model, together with the bring-up code. Verilator's port list does not keep the order of the Verilog ports, so the wrapper `ledam_cosim` (sw/ledam_cosim.sv) has exactly one input vector and one output vector. The first bit of each vector in the deck is its most significant bit.

| Vector | Bits, most significant first |
|---|---|
| `sense[11:0]` | `rst_n`, `refck`, `div`, `won`, `late`, `early`, `parked`, `state3..0`, `bus_clk` |
| `drive[27:0]` | `bias_en`, `ring_en`, `cnt_rst_n`, `inj_en`, `acq`, `cp_en`, `preset`, `trickle`, `pump_up`, `pump_dn`, `gate_en`, `ratio1 ratio0`, `band3..0`, `trim3..0`, `cp_gain4..0`, `reset_hold`, `done` |

The wrapper calls the DPI-C function `ledam_bus_edge` on every falling edge of `bus_clk` and registers the bus signals it returns, so the controller samples them on the next rising edge. sw/cosim_bus.c runs `ledam_bringup` as a coroutine (POSIX `ucontext`). Each call of `ledam_write` or `ledam_read` hands the access to the wrapper and resumes one `bus_clk` cycle later with `bus_rdata` and `bus_err`, so every access takes one bus cycle, as in the logic bench. The coroutine starts on the fifth falling edge after `rst_n` rises, once the bus domain's reset synchroniser has let go. When `ledam_bringup` returns, `done` rises and the deck stops.

The wrapper also hands the sequencer's stage and the band, gain and trim codes to the C side, which prints a `cosim:` line with the bus cycle and the time after reset release whenever one of them changes, and a `cosim: locked at` or `unlocked at` line whenever a STATUS read changes between locked with busy clear and anything else. This trace is for the run's report only, and the bring-up code never sees it.

The harness takes its settings from the environment of the ngspice run:

| Variable | Meaning |
|---|---|
| `LEDAM_RATIO` | N, 6 to 8 (8 when unset) |
| `LEDAM_TRIM` | the trim preset (the library's `LEDAM_TRIM_PRESET`, 8, when unset) |
| `LEDAM_SCRIPT` | steps after the first lock, `TIME:ACTION` joined by `;`, with TIME in µs after reset release and ACTION `ratio=N` (a CTRL write, then polling until locked), `reset` (the wrapper holds the controller's `rst_n` low for 10 bus cycles, then `ledam_bringup` runs again) or `end` |

A step that comes after its time is reported with `cosim: step ... comes ... late`, and the model bench fails on it.

The build follows ngspice's `vlnggen` script but links the bring-up objects into the library:

| Step | Output |
|---|---|
| Verilator `--cc --build` of the wrapper and rtl/ with prefix `Vlng` | `Vlng__ALL.a`, `libverilated.a` |
| `sed` over `Vlng.h` for the two vectors | `inputs.h`, `outputs.h` for the shim |
| g++ on ngspice's `verilator_shim.cpp` | the `Cosim_setup` entry of `d_cosim` |
| gcc `-std=c11 -Wall -Wextra -Werror` on sw/bringup.c and sw/cosim_bus.c, the latter against Verilator's `Vlng__Dpi.h` | the bring-up objects |
| g++ `-shared` | build/bringup/ledam_cosim.so |

`make cosim` builds the library, and `make bringup` builds it and runs the bring-up bench. The library's own preset is 8 (`BRINGUP_TRIM` in the Makefile), the middle of the span; the model runs pass the preset of the fitted detector in `LEDAM_TRIM`. On the part the preset comes from the trim bench.

### Bring-up runs

`make bringup` runs `signoff sim signoff/ledam.toml bringup --corner tt` (`CORNER=` for another). The bench `ledam.bringup` fits the loop model at the corner as the model bench does (see Ledam loop model), then runs the bring-up code alone at N = 6, 7 and 8, each from reset release with `LEDAM_TRIM` set to the fitted preset, until the code returns or 40 µs have passed. It prints every line of the bring-up code that is not a repeated poll, the outcome and the lock time of each ratio, and exits non-zero unless all three locked. The decks are those of the model bench, from `ledam.modeldeck.cosim_deck`: the controls are the `d_cosim` outputs themselves, since the model's ports are digital, and `rst_n` and `bus_clk` come from sources through `adc_bridge`. The short `rst_n` pulse at 2 ns is there because a verilated model is two-state and starts with every signal at 0. The pulse gives every reset synchroniser a falling edge, so the flops reset as in silicon rather than by the accident of their initial value.

### Results

The bring-up code has not yet been run on the model of the current mux. `make bringup` at tt on the model of the old mux (run md-bringupA) locked the model at every ratio: N = 6 in 17.80 µs from reset release (band 4, gain 9, trim 13, COUNT 768), N = 7 in 14.74 µs (band 2, gain 10, trim 13, COUNT 896) and N = 8 in 14.12 µs (band 0, gain 10, trim 13, COUNT 1024). The printed reports are in Bring-up runs, with the earlier runs on the behavioural loop, which ended in `trim_fail`.
