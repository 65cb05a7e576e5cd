# Ledam bring-up code

The bring-up code in sw/ starts the loop from reset and reports what the controller calibrated. It is plain C (C11), built by gcc, and reaches the controller only through two functions, so that the same file runs on the part and under cosimulation with the controller RTL and the behavioural loop.

| Function | Returns |
|---|---|
| `int ledam_write(unsigned address, uint16_t data)` | the refusal flag (`bus_err`) of the write |
| `int ledam_read(unsigned address, uint16_t *data)` | the refusal flag of the read, with the register in `*data` |
| `enum ledam_outcome ledam_bringup(unsigned n, unsigned trim_preset, struct ledam_result *result)` | the outcome, with STATUS, band, gain, trim, count and the number of STATUS polls in `*result` |

On the part you supply `ledam_write` and `ledam_read` for the bus that holds the register block (see Ledam controller, Registers). Every access is one register, and a read must return the data of the bus cycle after the access.

## Sequence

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

## Cosimulation

Under test the controller is verilated and loaded by ngspice's `d_cosim` code model, together with the bring-up code. Verilator's port list does not keep the order of the Verilog ports, so the wrapper `ledam_cosim` (sw/ledam_cosim.sv) has exactly one input vector and one output vector. The first bit of each vector in the deck is its most significant bit.

| Vector | Bits, most significant first |
|---|---|
| `sense[10:0]` | `rst_n`, `refck`, `div`, `won`, `late`, `parked`, `state3..0`, `bus_clk` |
| `drive[26:0]` | `bias_en`, `ring_en`, `cnt_rst_n`, `inj_en`, `acq`, `cp_en`, `preset`, `trickle`, `pump_up`, `pump_dn`, `gate_en`, `ratio1 ratio0`, `band3..0`, `trim3..0`, `cp_gain4..0`, `done` |

The wrapper calls the DPI-C function `ledam_bus_edge` on every falling edge of `bus_clk` and registers the bus signals it returns, so the controller samples them on the next rising edge. sw/cosim_bus.c runs `ledam_bringup` as a coroutine (POSIX `ucontext`). Each call of `ledam_write` or `ledam_read` hands the access to the wrapper and resumes one `bus_clk` cycle later with `bus_rdata` and `bus_err`, so every access takes one bus cycle, as in the logic bench. The coroutine starts on the fifth falling edge after `rst_n` rises, once the bus domain's reset synchroniser has let go. When `ledam_bringup` returns, `done` rises and the deck stops.

The wrapper also hands the sequencer's stage and the band, gain and trim codes to the C side, which prints a `cosim:` line with the bus cycle and the time after reset release whenever one of them changes. This trace is for the run's report only, and the bring-up code never sees it.

The build follows ngspice's `vlnggen` script but links the bring-up objects into the library:

| Step | Output |
|---|---|
| Verilator `--cc --build` of the wrapper and rtl/ with prefix `Vlng` | `Vlng__ALL.a`, `libverilated.a` |
| `sed` over `Vlng.h` for the two vectors | `inputs.h`, `outputs.h` for the shim |
| g++ on ngspice's `verilator_shim.cpp` | the `Cosim_setup` entry of `d_cosim` |
| gcc `-std=c11 -Wall -Wextra -Werror` on sw/bringup.c and sw/cosim_bus.c, the latter against Verilator's `Vlng__Dpi.h` | the bring-up objects |
| g++ `-shared` | build/bringup/ledam_cosim.so |

`make cosim` builds the library, and `make bringup` builds it and runs the deck. The trim preset under test is 8 (`BRINGUP_TRIM` in the Makefile), two codes above the behavioural detector's balance at code 6, so that the trim search walks down a few codes. On the part the preset comes from the trim bench.

## Bring-up deck

`ledam.bringup.bringup_deck` writes the deck, and `python -m ledam.bringup` runs it in build/run/bringup/ and prints every line of the bring-up code as it comes. The loop is the behavioural model of Behavioural loop model, every block from model/behav/ around the top of spice/, with these differences from the model's lock decks:

| Item | Model lock decks | Bring-up deck |
|---|---|---|
| Controls and codes | bench sources through 1 kohm | `d_cosim` outputs through `dac_bridge` (0 to 1.8 V, 50 ps edges) and 1 kohm |
| Controller delay | none | 100 ps from an input event to the outputs (`delay` of `d_cosim`) |
| Plant inputs | not used | `adc_bridge` at 0.9 V with 1 ps delays |
| Reset and bus | none | `rst_n` pulsed high at 2 ns, low from 4 ns to 200 ns; `bus_clk` 50 MHz |
| Largest time step | 1 ps | 2.5 ps |
| Start | aligned `t_start` and `vctrl` preset | the controller's own sequence from reset, `vctrl` at 0.85 V |
| End | fixed number of cycles | `done`, or 32 µs |
| Saved vectors | seven, with `wrdata` | `v(done)` and `v(xdut.vctrl)`, the latter written on a 1 ns grid to vctrl.txt |

The 2.5 ps step is there for run time. A 1 ps step would take about 4 minutes of CPU time a microsecond of a running ring, or over an hour for the sequence. At 2.5 ps a 200 ns lock run from a 40 ps late start gave a mean period within 0.02 ps of the 1 ps run and a static error within 2 ps of it, while a 4 ps step moved the static error by about 10 ps. Note that at 2.5 ps a bridge still moves an edge by up to one step, so detector pulses and trim balances are good to a few ps only (see the note on bridges and the time step).

The short `rst_n` pulse at 2 ns is there because a verilated model is two-state and starts with every signal at 0. The pulse gives every reset synchroniser a falling edge, so the flops reset as in silicon rather than by the accident of their initial value.

## Results

`make bringup` at tt and N = 8 took 27.8 minutes on one thread and did not lock. The sequence ran from reset release through BAND (band 6), FREQ, GAIN (code 8) and PHASE as the controller guide describes, but the detector gave no pulses from PHASE on, so TRIM walked from 8 to 0 and the bring-up code stopped on `trim_fail` 16.66 µs after reset release. The printed report and the diagnosis are in Bring-up runs.
