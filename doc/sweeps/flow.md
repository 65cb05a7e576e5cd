# Flow sweeps

## Bench

The flow bench (`flow` in signoff/ledam.toml, `make flow`) takes the controller from rtl/ to a routed layout on sky130_fd_sc_hd with the installed OpenROAD-flow-scripts. `python -m ledam.flowbench` empties its folder, runs `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk finish` there with NUM_CORES from the environment or else every core, and reads the flow's own reports. It works in signoff's run folder, or in build/flow when run by hand, and nothing of the flow is copied into the repository.

| File | Contents |
|---|---|
| flow/config.mk | design, RTL through `read_slang`, Kogge-Stone adders, both Liberty corners, hold margin, the hooks below, floorplan and one site of cell padding |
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
| HOLD_SLACK_MARGIN | 0.1 ns |
| Bus ports | 4.0 ns outside (a fifth of bus_clk), 0 ns least |
| Analog controls | 2.0 ns into the blocks against refck, 0.6 ns against div for `pump_up`, `pump_dn`, `cp_en`, `inj_en` and `gate_en` |
| Port delays | from the mean arrival of the clock's registers (`at_mean_arrival` of /opt/signoff/sdc.tcl), read again after the tree |
| Asynchronous inputs (`rst_n`, `won`, `late`, `parked`, `state3..0`) | 3.0 ns bound, no hold check |
| Crossings between refck, div and bus_clk | bound to the faster clock's period (3.0 ns with div, 10 ns between refck and bus_clk), ignoring clock latency, no hold check |

The div period holds at the slow corner too, although the ring reaches 333 MHz at the fast corner only, so the slow corner's div paths are timed harder than the loop will run them. Synthesis maps with ABC's speed script on the typical Liberty file, and ABC's delay target is the SDC's first period, 10.0, which the flow passes on as picoseconds, so ABC maps for the least delay it can reach.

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

## Results

Run fl-E, the committed bench on the RTL of this tree:

| Figure | slow | fast | Row |
|---|---|---|---|
| setup slack | -9.8101 ns | 1.5359 ns | setup_slack, at least 0: missed |
| hold slack | 0.2516 ns | 0.0825 ns | hold_slack, at least 0: met |
| `drc_violations` | 0 | | route_clean, at most 0: met |
| `antenna_nets` | 0 | | |
| `area_um2` | 57277 µm² (core 102180 µm²) | | |
| `cells` | 6778 | | |
| `wall_time_s` | 1471 s with one core | | |

Every setup miss lies in the gain search and the FREQ trickle count of `ledam_seq` (refck), with a 0.01 ns miss in `ledam_pumper` (div). The slow corner's slack moves by 2 ns between runs that differ only in cell padding (fl-A, fl-E), because the repair cannot approach a path this long. The note on the gain search's path gives the causes and an RTL change that closes them, which runs fl-C and fl-D show on a scratch copy. In fl-D, with the committed settings, setup was 0.0529 ns at the slow corner and hold 0.1134 ns at the fast corner, with no routing violation, in 49483 µm² and 5441 cells.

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
| fl-E | the committed bench, with the padding | the results above; pin access 127 s, detailed router 781 s |

The logic bench passed on the scratch RTL of fl-C (546 checks, no failure) and its reset test gave `unknown_outputs = 0`, each run with `python3 benches/.../run.py` in the copy.

## Run time

With one core the flow takes 18 to 26 minutes. The detailed router takes about 13 of them, in five to seven passes from about 3000 violations down to none, and pin access 1.5 to 3.5 minutes. Both use every core that NUM_CORES gives. On the RTL of this tree the timing repair after global routing adds about 2 minutes, spent on paths it cannot close. The bench has 40 minutes in signoff/ledam.toml, so that a run on one core also finishes.
