# Flow sweeps

## Bench

The flow bench (`flow` in signoff/ledam.toml, `make flow`) takes the controller from rtl/ to a routed layout on sky130_fd_sc_hd with the installed OpenROAD-flow-scripts. `python -m ledam.flowbench` empties its folder, runs `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk finish` there with NUM_CORES from the environment or else every core, and reads the flow's own reports. It works in signoff's run folder, or in build/flow when run by hand, and nothing of the flow is copied into the repository.

| File | Contents |
|---|---|
| flow/config.mk | design, RTL through `read_slang`, Kogge-Stone adders, both Liberty corners, setup and hold margins, the hooks below, floorplan and one site of cell padding |
| flow/ledam_ctrl.sdc | clocks, derates, port delays and the crossings |
| flow/post_cts.tcl | reads the SDC again once the tree is built, then repairs timing and legalises |
| flow/final_timing.tcl | writes `check_setup` and each corner's worst setup and hold slack into the final reports |

The constraints are these.

| Item | Value |
|---|---|
| refck, bus_clk, div | 10, 20 and 3.0 ns, at both corners |
| Corners | slow: sky130_fd_sc_hd__ss_100C_1v60, fast: sky130_fd_sc_hd__ff_n40C_1v95 |
| Derates | 0.95 early, 1.05 late, on cells and nets |
| Clock uncertainty | 0.1 ns setup, 0.05 ns hold |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 0.5 ns, 0.1 ns |
| Bus ports | 4.0 ns outside (a fifth of bus_clk), 0 ns least |
| Analog controls | 2.0 ns into the blocks against refck, 0.6 ns against div for `pump_up`, `pump_dn`, `cp_en`, `inj_en` and `gate_en` |
| Port delays | from the mean arrival of the clock's registers (`at_mean_arrival` of /opt/signoff/sdc.tcl), read again after the tree |
| Asynchronous inputs (`rst_n`, `won`, `late`, `early`, `parked`, `state3..0`) | 3.0 ns bound, no hold check |
| Crossings between refck, div and bus_clk | bound to the faster clock's period (3.0 ns with div, 10 ns between refck and bus_clk), ignoring clock latency, no hold check |

The div period holds at the slow corner too, although the ring reaches 333 MHz at the fast corner only, so the slow corner's div paths are timed harder than the loop will run them. Synthesis maps with ABC's speed script on the typical Liberty file, and ABC's delay target is the SDC's first period, 10.0, which the flow passes on as picoseconds, so ABC maps for the least delay it can reach. It then recovers area on every shorter cone, div paths included, up to the delay of the longest, so one long refck cone slows the whole controller. The floorplan step and the steps after the tree and after global routing repair setup to SETUP_SLACK_MARGIN, and most paths that the repair can reach end 0.4 to 0.6 ns above zero after detailed routing.

The bench prints these figures and stops with status 1 and no figure on a failed flow step, a missing report, an unparsed line, a `check_setup` report that is not empty, a worst slack of the corner report that differs from the flow's own metric by more than 0.5 ps, or a router count that differs from the entries of its violation report.

| Figure | Source |
|---|---|
| `setup_slack_ns`, `hold_slack_ns` | least of the two corners in reports/.../6_corner_slack.rpt, checked against `finish__timing__setup__ws` and `__hold__ws` of logs/.../6_report.json |
| `setup_slack_slow_ns` and the other three | each corner's worst slack, 6_corner_slack.rpt |
| `drc_violations` | the last `Number of violations` of the detailed router in logs/.../5_2_route.log, equal to the entries of reports/.../5_route_drc.rpt |
| `antenna_nets` | the antenna check after the last routing pass, 5_2_route.log |
| `area_um2`, `cells`, `core_area_um2` | standard-cell area with tap cells, cell count without tap and fill cells, and core area, 6_report.json |
| `cores`, `wall_time_s` | NUM_CORES given to the flow and the time of the `make` run |

Each run below is `NUM_CORES=1 signoff sim signoff/ledam.toml flow -j 1 --out /work/dev/runs/RUN` unless its row says otherwise. Runs on a scratch copy of the tree with a changed RTL ran the same bench as `NUM_CORES=1 SIGNOFF_DIR=/work/dev/runs/RUN python3 -m ledam.flowbench` in that copy. Runs that stop at the floorplan ran `TMPDIR=/tmp NUM_CORES=1 make -f $FLOW_HOME/Makefile DESIGN_CONFIG=TREE/flow/config.mk VARIABLE=VALUE floorplan` in the run folder, followed by `report_checks -path_delay max -group_path_count 1 -format end` at each corner on 2_1_floorplan.odb with placement parasitics (a scratch OpenROAD script, not kept). fl-try1 ran the same `make` to `finish`.

Runs rt-A to rt-C and ru-A to ru-D ran `NUM_CORES=2 signoff sim signoff/ledam.toml flow -j 1 --out /work/dev/runs/RUN` (rt-A with `NUM_CORES=1`) in a copy of the commit named in the row (/work/dev/runs/rt-trees/COMMIT or ru-trees/COMMIT, the latter made with `git archive`), with the worktree's .venv linked into it. The run folder's command.log.cmd and the source paths in its synthesised netlist name that copy, whose rtl/, flow/ and ledam/flowbench.py equal the commit's. The floorplan runs ru-synA to ru-synD ran the same `make` with `NUM_CORES=2` and DESIGN_CONFIG of the worktree, on the RTL named in the row, and a scratch OpenROAD script listed each endpoint's slack at the slow corner on 2_1_floorplan.odb without parasitics, after the floorplan's own repair to the setup margin. Runs rt-synA to rt-synG, rt-synAbc3000, rt-synAbc6000 and rt-synWrap stopped at the floorplan on working states of the RTL between commits 2a5c374 and 3871df5 that were not kept. Their summaries stay in the run folders, and the note on compares mapped as ripple chains cites those that decided a change.

## Results

Run ru-B, the committed bench on the RTL of this tree (commit a5fc86a, the same RTL and flow settings as the tree):

| Figure | slow | fast | Row |
|---|---|---|---|
| setup slack | 0.3734 ns | 1.7168 ns | setup_slack, at least 0: met |
| hold slack | 0.2484 ns | 0.0865 ns | hold_slack, at least 0: met |
| `drc_violations` | 0 | | route_clean, at most 0: met |
| `antenna_nets` | 0 | | |
| `area_um2` | 66611 µm² (core 144180 µm²) | | |
| `cells` | 6289 | | |
| `wall_time_s` | 622 s with two cores | | |

The least setup slack lies in the div domain. Bit 5 of the falling-edge Gray count of `ledam_divcount` has 0.37 ns, since its flip-flop (`dfrtn`) comes in one weak size only. The start state of `ledam_pumper`'s window count, which crosses from refck within the 3.0 ns bound, and its `last` flag have 0.44 ns. The worst refck path, into the high half of the gain search's product, has 0.68 ns. The note on the gain search's second multiply gives the RTL changes made after run rt-C.

## Runs

| Run | Design and settings | Result |
|---|---|---|
| fl-try1 | first config, platform adder map, `cp_en`, `inj_en` and `gate_en` timed against refck and div; `make ... finish` by hand with NUM_CORES=1 | setup -12.2556 ns slow, 0.3241 ns fast; hold 0.3154 ns slow, 0.1094 ns fast; 0 violations; 4337 cells after synthesis; 1163 s of flow steps. Notes on the adder map and the gated outputs |
| fl-synA | as fl-try1, ADDER_MAP_FILE empty; synthesis and floorplan only | after floorplan: refck -7.08 ns, div -0.10 ns, the gated outputs -0.98 ns at the slow corner |
| fl-synB | as fl-try1, SWAP_ARITH_OPERATORS=1 and OPENROAD_HIERARCHICAL=1; to floorplan | refck -16.34 ns, div -0.79 ns. Dropped |
| fl-synC | as fl-synA, synthesis on the slow Liberty file with a 5 ns ABC target; to floorplan | refck -7.11 ns. Dropped |
| fl-A | ADDER_MAP_FILE empty, gated outputs against div only: the committed bench without cell padding | setup -7.8298 ns slow (gain search), 1.5900 ns fast, `ledam_pumper` ack 0.05 ns short; hold 0.2606 ns slow, 0.0853 ns fast; 0 violations, 0 antenna nets; 57558 µm², 6785 cells; 1589 s |
| fl-synD | fl-A's settings, scratch RTL with the gain search's product registered before its compare and the FREQ error and trickle count registered; to floorplan | refck -0.67 ns (the multiply), div -0.14 ns |
| fl-synE | as fl-synD, the code's pump current registered as well; to floorplan | refck 0.03 ns, div -0.10 ns |
| fl-B | fl-synE's RTL, whole flow | setup -0.1061 ns slow (`ledam_pumper` ack), 1.5575 ns fast; hold 0.2775 ns slow, 0.0928 ns fast; 0 violations; 50525 µm², 5559 cells; 1208 s |
| fl-C | fl-B's RTL and `ledam_pumper` with its empty count in a register, whole flow | setup 0.0623 ns slow, 1.5621 ns fast; hold 0.4245 ns slow, 0.1158 ns fast; 0 violations, 0 antenna nets; 49261 µm², 5424 cells; 1236 s |
| fl-D | as fl-C, CELL_PAD_IN_SITES_DETAIL_PLACEMENT=1 | setup 0.0529 ns slow, 1.5548 ns fast; hold 0.4361 ns slow, 0.1134 ns fast; 0 violations, 0 antenna nets; 49483 µm², 5441 cells; 1053 s, pin access 87 s against fl-C's 179 s and the detailed router 771 s against 838 s. The padding was kept |
| fl-E | the committed bench on the RTL before the takeover, with the padding | setup -9.8101 ns slow (gain search), 1.5359 ns fast; hold 0.2516 ns slow, 0.0825 ns fast; 0 violations, 0 antenna nets; 57277 µm² (core 102180 µm²), 6778 cells; 1471 s; pin access 127 s, detailed router 781 s |
| rt-A | commit a599bb7: the gain search and FREQ's step sizing pipelined on the controller of the takeover, one core | setup -0.4592 ns slow (`gain_below_best`), 1.5937 ns fast; hold 0.3307 ns slow, 0.1165 ns fast; 0 violations, 0 antenna nets; 63076 µm² (core 133290 µm²), 6672 cells; 1409 s. Note on compares mapped as ripple chains |
| rt-B | commit e7d84df: the RTL of 15a6996 with the reference-loss time-out of a599bb7, and SETUP_SLACK_MARGIN 0.5 ns | setup 0.2329 ns slow (the learned step's divider), 1.7253 ns fast; hold 0.2558 ns slow, 0.0951 ns fast; 0 violations, 0 antenna nets; 67422 µm² (core 139870 µm²), 6708 cells; 659 s |
| rt-C | commit 3871df5: divider with its remainder below the divisor, trickle count from a 6-bit error | setup -0.0059 ns slow (`gain_product`), 1.7214 ns fast; hold 0.2785 ns slow, 0.1006 ns fast; 0 violations, 0 antenna nets; 64832 µm² (core 137320 µm²), 6528 cells; 752 s. Note on the gain search's second multiply |
| ru-synA | the RTL of 3871df5 with `ledam_count` joined without a multiply; to floorplan | refck 0.53 ns (`gain_scaled`), div 0.46 ns (`ledam_pumper` count) |
| ru-synA-hier | as ru-synA, SYNTH_HIERARCHICAL=1 and SYNTH_MINIMUM_KEEP_SIZE=0 on the `make` line; to floorplan | refck 0.51 ns, div 0.35 ns, and the registers lost the dot of their hierarchical names. Dropped |
| ru-synB | the RTL of ed0ef1b; to floorplan | refck 0.74 ns (`gain_span`), div 0.50 ns (`ledam_pumper` count) |
| ru-synB-m10 | as ru-synB, SETUP_SLACK_MARGIN=1.0 on the `make` line; to floorplan | refck 1.01 ns, div 0.43 ns |
| ru-A | commit ed0ef1b: gain product and FREQ products in carry-save rows, compares in 6-bit chunks, the count joined without a multiply, the elapsed count by carry select, the pumper's empty request in a register | setup 0.2892 ns slow (bit 4 of `ledam_pumper`'s binary window count), 1.7148 ns fast, worst refck path 0.87 ns; hold 0.3388 ns slow, 0.1054 ns fast; 0 violations, 0 antenna nets; 65714 µm² (core 142280 µm²), 6310 cells; 484 s |
| ru-synC | the RTL of a5fc86a; to floorplan | refck 0.77 ns, div 0.55 ns (`ledam_pumper` `last`) |
| ru-B | commit a5fc86a: the window count in a 5-bit LFSR | the results above |
| ru-C | commit 0f91ccc: as ru-B, SETUP_SLACK_MARGIN 0.8 ns | setup 0.2003 ns slow (bit 3 of the falling-edge Gray count), 1.7281 ns fast, worst refck path 0.91 ns; hold 0.2223 ns slow, 0.0902 ns fast; 0 violations, 0 antenna nets; 67406 µm² (core 144180 µm²), 6347 cells; 567 s. The margin went back to 0.5 ns |
| ru-synD | the RTL of 3c63244; to floorplan | div 0.55 ns, the falling-edge counter 0.71 ns |
| ru-D | commit 3c63244: as ru-B, each div counter one count ahead of its Gray output | setup 0.3554 ns slow (the pumper's start state, 0.36 ns), 1.7132 ns fast; hold 0.3483 ns slow, 0.1026 ns fast; 1 violation, 0 antenna nets; 66734 µm² (core 143660 µm²), 6303 cells; 1934 s on a loaded machine. The router stalled at 16 violations and then on one met3 short, 61 passes in all. Note on the met3 short at an output pin. The change was reverted |

The logic bench passed on the scratch RTL of fl-C (546 checks, no failure) and its reset test gave `unknown_outputs = 0`, each run with `python3 benches/.../run.py` in the copy.

## Run time

With one core the flow takes 18 to 26 minutes. The detailed router takes about 13 of them, in five to seven passes from about 3000 violations down to none, and pin access 1.5 to 3.5 minutes. Both use every core that NUM_CORES gives. With two cores the runs of the pipelined controller took 484 to 752 s (ru-A to ru-C, rt-B, rt-C). Run ru-D took 1934 s, since its router went on for 61 passes over a single short while the machine was loaded by other work. Before the pipelining the timing repair after global routing added about 2 minutes, spent on paths it could not close (fl-A to fl-E). The bench has 40 minutes in signoff/ledam.toml, so that a run on one core also finishes.
