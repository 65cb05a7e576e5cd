# Logic sweeps

## Benches

The logic bench runs the 44 cases of benches/logic/ledam_tb.sv, each in its own `vvp` run of one Icarus image, around the behavioural plant in benches/logic/ledam_plant.sv. benches/logic/run.py compiles and runs them and prints one line a case, every failed check, `failed case NAME` for each case with a failure, and the figures `checks`, `cases`, `failed_cases` and `failures`. A missing `iverilog` or `vvp`, a compile error, a non-zero exit, output on stderr, a case without its result line or any line of no known form stops it with status 1 and no figure. Every case ends within 400 µs of simulated time, or it counts as a failure. The reset test, benches/reset/ledam_reset_tb.sv run by benches/reset/run.py, prints `unknown_outputs`. Both are command benches with `no_corners` in signoff/ledam.toml, and the controller guide (Ledam controller, Benches) lists the cases and their checks.

    signoff sim signoff/ledam.toml logic -j 1 --out RUNDIR
    signoff sim signoff/ledam.toml reset -j 1 --out RUNDIR

## Results

Final RTL and bench, runs ru-logic4 and ru-reset4 (`signoff sim` as above, on the RTL of commit a5fc86a).

| Figure | Value | Row |
|---|---|---|
| `failures` | 0 | logic_bench, at most 0: met |
| `checks` | 616 | |
| `cases`, `failed_cases` | 44, 0 | |
| `unknown_outputs` | 0 (43 output bits unknown while every input is X, none in reset once driven or after release) | reset_known, at most 0: met |
| lock from the enable write, every case that locks | 11.0 to 17.4 µs | |
| g after GAIN, every case that locks | 0.207 to 0.218 | |
| static error after TRIM from the `won` flip, lock cases | -0.80 to +0.54 ps | |
| narrowest output pulse over every case | 45.7% of the period | |
| wall time, logic | 28.4 s | 10 minutes allowed |

The lock times lie close to the specification's 20 µs. The time goes to the 1 µs bias wait, six 32-cycle band counts, two to four 128-cycle counts in each of the two FREQ passes, the two GAIN counts and three to five TRIM codes of 48 cycles each. The plan's budget of 11.7 µs assumes shorter FREQ and TRIM stages.

`yosys` with `read_slang` and `synth -top ledam_ctrl` (scratch command, not kept) reads the final RTL with no warning and maps it to 6582 generic cells with 1109 flip-flops and no latch. The first controller of this page mapped to 5040 cells with 470 flip-flops.

## Planted fault

tests/faults/ref_loss_timeout.patch narrows the reference-loss time-out counter by one bit, so it wraps before it reaches its limit. Applied by hand to a scratch copy of the worktree and run with benches/logic/run.py, it gave `failures = 70` in 17 cases: every reflost case but reflost_bias, both stuck-reference cases and every div case. On the final RTL it gives `failures = 68` in the same 17 cases (run 34). The `[[fault]]` entry has not been judged by signoff. `signoff run signoff/ledam.toml --only faults` was started once and stopped after about 3 minutes, because it first runs every row of the configuration on the clean copy, the transistor benches included, with 8 jobs.

## Runs

Runs 1 to 6 are `python3 benches/logic/run.py` in the worktree while the RTL and bench were written. Single cases run with `vvp` and `+trace` to find causes are not listed.

| # | Design | Result |
|---|---|---|
| 1 | first full run | `failures = 33` in 20 cases. Bench faults: the case table of strings never matched in Icarus, the COUNT and ratio checks read a stale STATUS, the count check kept a wrong history, a refusal test waited too long between writes, the trim check had the offset's sign wrong. Controller faults: every count ran one cycle long (33 and 129 cycles), the reference-loss time-out fired at 333 MHz before the first toggle after reset, STATUS kept locked while the reference was lost, and a loss in PHASE left the ring 7% slow, after which FREQ's single full windows could not bring it back. Plant fault: with div delayed by more than a ck period, Icarus gave a forked update the next call's arguments |
| 2 | counts of exactly 32 and 128 cycles, time-out from the first toggle change, locked hidden while ref_lost, a loss with the pump on clears FREQ, FREQ back to BAND beyond 1/16 | `failures = 1`: band_midway_n8 locked in 20.52 µs |
| 3 | TRIM settling 16 cycles | `failures = 1`: lock_n8_c lost lock 10 µs after locking, `won` missing in 8 of 16 windows with the static lag at 3.0 ps. TRIM settling went back to 32 cycles |
| 4 | band settling 4 cycles, TRIM 32 | `failures = 2`: lock_n8_a in 20.16 µs, lock_n8_c in 21.48 µs |
| 5 | trickle windows sized for 0.1% each, the tt figure (0.092%), in place of 0.15% | `failures = 1`: lock_n7_a ended FREQ on a full window that landed in range |
| 6 | FREQ takes one trickle window after a full window lands in range | `failures = 0`, 546 checks |
| 7 | as 6, `signoff sim ... logic` | `failures = 0`, 13.2 s |
| 8 | as 6, `signoff sim ... reset` | `unknown_outputs = 0`, 0.7 s |
| 9 | planted fault on a scratch copy, `python3 benches/logic/run.py` | `failures = 70`, 17 cases failed, 17.1 s |
| 10 | final bench text, `signoff sim ... logic` | `failures = 0`, 20.9 s |
| 11 | final, `signoff sim ... reset` | `unknown_outputs = 0`, 0.9 s |
| 12 | `signoff run signoff/ledam.toml --only faults` | stopped by hand after about 3 minutes in the clean copy's ring and gate benches; no verdict |

A count check on run 6's RTL with the state always joined to the rising-edge count (scratch copy) failed count_delay_n7 (68 of 1148 counts off by N) and count_delay_n8 (108 of 1220), so the swept div delay does reach the hazard that the second count removes.

## Controller on the takeover

The controller was changed for the takeover mux: an `early` input beside `won` and `late`, PHASE leaving on an exact count with `late` and `early` settled and dropping `acq`, TRIM walking to the `won` flip and keeping the nearer code, LOCKED leaving on `late` or `early` in 2 of 16, BAND keeping an end band for a target within 3/16 beyond it, FREQ pumping several full windows for a large error, and GAIN aiming at g = 0.20. The plant gained the takeover's race (alpha 0.9, hold-off 60 ps, `early` at 20 ps), and the bench gained band_fine_n8, trim_offset_late and trim_offset_early. The reset preset of TRIM moved from 12 to 8.

| # | Command | Design | Result |
|---|---|---|---|
| 13 | `.venv/bin/python benches/logic/run.py` | first cut, TRIM and BAND as above, offset cases at 23.2 ps late (preset 14, offset -4 ps) and 21.8 ps early (preset 1, offset +5 ps) | `failures = 3`: lock_n6_a locked in 20.40 µs, because the register block still reset the preset to 12 and TRIM walked five codes; in both offset cases PHASE never left, since the balance lay within the loop's noise of the 20 ps threshold and `late` (`early`) toggled from window to window (16-window readings such as 0111111010011001) |
| 14 | as 13, offset cases moved to 30 ps late (preset 15, offset -8 ps) and 29.6 ps early (preset 0, offset +10 ps) | | `failures = 1`, lock_n6_a as in 13 |
| 15 | as 14, register block resets the preset to 8 | | `failures = 0`, 599 checks in 43 cases, 19.6 s |
| 16 | `signoff sim signoff/ledam.toml logic -j 1 --out /work/dev/runs/md-logicA` | as 15 | `failures = 0`, `checks = 599`, `cases = 43`, logic_bench met, 17.5 s |
| 17 | `signoff sim signoff/ledam.toml reset -j 1 --out /work/dev/runs/md-resetA` | as 15 | `unknown_outputs = 0`, reset_known met |

| 18 | `.venv/bin/python benches/logic/run.py freq_trickle_strong`, a new case with the plant's trickle window 1.7 times the 0.1% that FREQ sizes its steps for | the model runs at ff_cold had shown FREQ swinging about its target for ever | `failures = 1`: the counts went 769, 762, 771, 759, 774, 756, 778, 751, 784 and the case did not lock |
| 19 | FREQ halves its trickle steps after each overshoot | as 18 | `failures = 0`, counts 769, 762, 766, lock in 14.28 µs |
| 20 | `signoff sim signoff/ledam.toml logic -j 1 --out /work/dev/runs/md-logicB` | as 19, every case | `failures = 0`, 616 checks in 44 cases, locks 10.7 to 16.9 µs. The tt model run md-model2-tt then locked N = 6 in 20.70 µs, against 17.80 µs before, because the halved steps needed more counts after each overshoot of the model's 0.12% trickle window |
| 21 | trickle steps sized for 0.15% | every case | `failures = 0`, 617 checks, but lock_n8_c took 19.92 µs, since each step now fell short at tt |
| 22 | after its first trickle step FREQ sizes the next from what that step moved the count (windows = error × last windows / counts moved) | every case | `failures = 0`, 616 checks, locks 10.7 to 17.4 µs; freq_trickle_strong counts 769, 762, 766 |
| 23 | `signoff sim signoff/ledam.toml logic -j 1 --out /work/dev/runs/md-logicC` | as 22 | `failures = 0`, `checks = 616`, `cases = 44`, logic_bench met |
| 24 | `signoff sim signoff/ledam.toml reset -j 1 --out /work/dev/runs/md-resetC` | as 22 | `unknown_outputs = 0`, reset_known met |

In run 16 every lock came 10.7 to 17.4 µs after the enable write, g after GAIN lay at 0.206 to 0.220, the static error after TRIM within 1 ps of the `won` flip (trim 7 in the lock cases, 4 and 11 in the offset cases past the thresholds), and the narrowest output pulse of any case was 45.7% of the period. In run 23 the locks came 10.7 to 17.4 µs after the enable write. Note that a balance within a few ps of the `late` or `early` threshold holds PHASE until its time-out, as run 13 showed. The window bench's detector_offset row, which keeps the preset's balance inside the late threshold, is what prevents that.

## Controller pipelined for timing

The RTL was changed so that the routed controller meets setup at the slow Liberty corner (flow sweeps). Each change keeps what the controller does, apart from the cycles that a pipeline adds: the gain search takes 9 stages in place of 7 after commit ed0ef1b, and FREQ judges a count 11 cycles after taking it from commit a599bb7 on, in place of 3. Runs 25 to 34 are `signoff sim signoff/ledam.toml logic` or `reset` with `-j 1 --out /work/dev/runs/RUN` in the worktree.

| # | Run | RTL | Result |
|---|---|---|---|
| 25 | rt-logic0 to rt-logic6 | working states while commits a599bb7 to 3871df5 were made | every run `failures = 0`, 616 or 617 checks in 44 cases |
| 26 | rt-reset1 to rt-reset7 (no rt-reset4) | as 25 | every run `unknown_outputs = 0` |
| 27 | rt-fault | the planted fault on a scratch copy with the RTL of 15a6996, `python3 benches/logic/run.py` | `failures = 68` in 17 cases |
| 28 | ru-logic1 | commit ed0ef1b | `failures = 0`, `checks = 616`, `cases = 44` |
| 29 | ru-reset1 | ed0ef1b | `unknown_outputs = 0` |
| 30 | ru-logic2, ru-reset2 | a5fc86a | `failures = 0` with 616 checks, `unknown_outputs = 0` |
| 31 | ru-logic3, ru-reset3 | 3c63244, later reverted | `failures = 0` with 616 checks, `unknown_outputs = 0` |
| 32 | ru-logic4 | final, the RTL of a5fc86a | `failures = 0`, `checks = 616`, `cases = 44`, `failed_cases = 0`, logic_bench met, 28.4 s |
| 33 | ru-reset4 | final | `unknown_outputs = 0` (43 output bits unknown while every input is X, none in reset or after release), reset_known met |
| 34 | ru-fault | final, the planted fault applied to a `git archive` of the worktree and run with `SIGNOFF_DIR=/work/dev/runs/ru-fault/out .venv/bin/python benches/logic/run.py` | `failures = 68` in 17 cases, `checks = 605` |

In run 32 every case that locks did so 11.0 to 17.4 µs after the enable write, against 10.7 to 17.4 µs in run 23. Band, trim, gain code and g after lock (0.207 to 0.218) are the same in every case as in rt-logic6, the last run on commit 3871df5, and the lock times differ from that run by up to 1.1 µs either way.

Scratch checks beside the bench, none of them kept in the tree:

| Check | Result |
|---|---|
| the elapsed count by carry select against the subtraction and wrap it replaces, a yosys SAT proof over every total, mark and N | equal for every input |
| `ledam_count` against its form in 3871df5, `equiv_make`, `equiv_simple -seq 2` and `equiv_induct` in yosys | 84 of 84 signals proven, the 11 bits of `total` among them |
| the gain search against a brute-force search of the 32 codes, 2914 searches over spans of 8 to 4047 and start codes of 0 to 31, `ledam_seq` alone in Icarus | no difference in the best code or in the far flag. With the pipeline depth set one short, 416 searches differ |
| every logic case with a block in `ledam_seq` that recomputes FREQ's error, trickle count and step size, PHASE's exact count and the gain search's best code in single-cycle form at each use | no mismatch in 44 cases, every check passed |
| `ledam_pumper` against its form in 3871df5, 3000 random requests of 0 to 31 windows as the sequencer makes them | the same outputs on every div edge; a `last` compare planted one count off gives 6419 differences |
| `ledam_divcount` of 3c63244 against its form in a5fc86a, 21000 edges with 20 resets | the same Gray counts on every edge |
