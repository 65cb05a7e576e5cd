# Ledam

Ledam is a multiplying delay-locked loop (MDLL) for SKY130 that clocks a stacked-memory PHY. It takes a 100 MHz reference and multiplies it by 6, 7 or 8, giving 600, 700 or 800 MHz into 200 fF, at 1.71 to 1.89 V and -40 to 125 °C. A three-stage ring runs at N times the reference, and once every reference period the reference's own edge replaces the ring's edge at the ring's first stage, so ring noise cannot build up for more than N cycles. In the window cycle the ring's own pull-down waits for a copy of the ring's first node, so the reference alone sets the edge, and a charge pump trims the ring so that its own edge would have come at the same time. Each delay stage carries a kit poly resistor in series with each source (source damping), which evens out the rise and fall currents and cuts flicker upconversion. The output passes a glitch-free gate that parks it low during start-up, reference loss and ratio changes.

## Block diagram

```
            ref_in                                                      out (200 fF)
              |                                                          ^
          +--------+   ref    +------------------------------------+ ck  +---------+
          | refbuf |--------->| ring: injection mux, 2 damped      |---->| outgate |
          +--------+          | stages, 4-bit band banks, p1       |     +---------+
              | refck         | window replica, ck and p2 buffers  |       ^ gate_en
              v               +------------------------------------+       |
        ledam_ctrl  <-- won, late,  ^ vctrl   | n0d    | ck p1 p2   ^ sel en
        (rtl/)          early       |         v nfd    v            |
                            +----+  |  +------------+  +--------------+
                            | cp |<-+--|     pd     |  | selcnt (/N,  |---> div, state
                            +----+  |  | (n0 vs nf) |  | windows)     |
                              ^     |  +------------+  +--------------+
                  ibias, vmid |   loopcap
                           +------+
                           | bias |
                           +------+
```

The blocks, their ports and their timing are described in Ledam blocks and their timing. The controller `ledam_ctrl` is synthesisable SystemVerilog in rtl/, described in Ledam controller. The loop model (Ledam loop model) is fitted at each corner to the transistor blocks and runs under the controller RTL and the C bring-up code of sw/ through d_cosim. The drawn ring is not built yet.

## Results

Every analog figure below is from a schematic simulation of the transistor blocks with estimated wire loads, except the rows marked model, which come from the loop model fitted to those blocks at the corner, and the logic figures are RTL simulation in Icarus. Each is named by the run that made it, a `signoff sim signoff/ledam.toml BENCH --corner CORNER -j 1 --out RUNDIR` on the final cells, RUNDIR being a folder named after the run, recorded in the sweep notes under doc/sweeps/. Rows not met stand in signoff/pending with their figures.

| Row | Limit | tt | ss_hot | ff_cold | Bench (runs) | State |
|---|---|---|---|---|---|---|
| range_low | at most 600 MHz | 267.7 MHz | 178.7 MHz | 390.3 MHz | ring (ringA, ringB, ringC) | met |
| range_high | at least 800 MHz | 1128 MHz | 813.4 MHz | 1510 MHz | ring | met |
| band_overlap | at least 10% | 92.53% | 90.83% | 94.27% | ring | met |
| gate_pulse | at least 40% | 49.84% | 49.72% | 49.82% | gate (CI on e2a2f1f, the gate unchanged since) | met |
| window_narrow_min, window_narrow_max (own) | 2% to 6% of T | -11.6% to -1.5% | -12.0% to -0.7% | -11.4% to -1.8% | window (w9, w10, w11) | min missed (listed) |
| window_acq (own) | at least 8% of T | 0.03% | 0.17% | -0.17% | window | missed (listed) |
| hold_stretch (own) | at most 25% of T | 21.5% | 19.2% | 19.1% | window | met |
| ref_kick (own) | at most 1 ps | 0.032 ps | 5.33 ps | 0.049 ps | window | missed at ss_hot (listed) |
| won_tie, natural_shift, late_threshold, late_inside, early_threshold, early_inside, injection_share, detector_offset (own) | see signoff/pending | not measured | not measured | not measured | window | listed; the old ring's figures are in the window sweeps (w6, w7) |
| lock_typical | at most 20 ps | not measured | | | loop (L3) | listed (31.2 ps on the old ring, run L1) |
| lock_corners | at most 20 ps | not measured | not run | not run | loop | listed |
| spur | at most -35 dBc | not measured | not run | not run | loop | listed (-32.0 dBc on the old ring, run L1) |
| power | at most 12 mW | not measured | | | loop | listed (4.44 mW on the old ring, run L1) |
| detector_gain (own) | 0.96 to 1.04 | not measured | | | loop | listed (0.655 on the old ring, run L1) |
| bandwidth (model) | 3 to 5 MHz | 2.63 to 2.91 MHz | no lock | not measured (limit cycle) | model (md-model2-tt, md-model3-ss_hot, md-model3-ff_cold) | missed on the mux in main (listed) |
| lock_time (model) | at most 20 µs | 17.80 µs | no lock (`cal_fail`, `trim_fail`) | 19.12 µs | model | missed at ss_hot (listed) |
| sequence_pulse (model) | at least 40% | 47.08% | not measured | 48.05% | model | missed at ss_hot (listed) |
| logic_bench | at most 0 failures | 0 of 616 checks in 44 cases | | | logic (md-logicC) | met |
| reset_known | at most 0 unknown outputs | 0 | | | reset (md-resetC) | met |
| setup_slack | at least 0 ns | -9.810 ns at the slow Liberty corner, 1.536 ns at the fast one | | | flow (fl-E) | missed (listed) |
| hold_slack | at least 0 ns | 0.083 ns at the fast Liberty corner, 0.252 ns at the slow one | | | flow (fl-E) | met |
| route_clean | at most 0 violations | 0 | | | flow (fl-E) | met |

The setup_slack, hold_slack and route_clean rows come from the controller routed by the OpenROAD flow on sky130_fd_sc_hd, timed at the kit's ss (1.60 V, 100 °C) and ff (1.95 V, -40 °C) Liberty corners. Setup fails in the gain search, which does not fit a refck cycle at the slow corner (Ledam controller, Layout).

The model rows stand on the mux in main, which injects with a share of only 0.21 to 0.40 and has no hold-off and no `early` sampler, and on its ring, whose fastest band gives 572 MHz at vmid at ss_hot (see Model runs). The bring-up code locks the model at tt at N = 6, 7 and 8 (run md-bringupA, in 17.80, 14.74 and 14.12 µs).

The window and loop figures are those of the merge of the takeover mux with the ring rebuilt for speed, on which the window opens after the natural edge, so the reference never leads it and no race or lock figure is measured. On the ring before that rebuild the reference took over the edge (share 0.91 to 1.03, detector within 1.3 ps of the won flip at tt) and the loop locked at tt without ringing but 31 ps from the tie (window sweeps, runs w6 and w7; loop sweeps, run L1). The lock transient below is still run L's, from the loop before the takeover, plotted with `.venv/bin/python benches/loop/lock_plot.py RUNDIR/spec/loop/tt/lock/loop.txt` (RUNDIR is the run's `--out` folder, build/signoff/ledam by default).

![Lock transient of the transistor loop at tt](doc/lock-transistor.png)

The ring's tuning curves at tt below come from ring bench run ringA, plotted with `SIGNOFF_CORNER=tt .venv/bin/python -m ledam.ring_post --dir RUNDIR/spec/ring/tt --vdd 1.8 --plot doc/tuning-tt.png`.

![Tuning curves of the 16 bands at tt](doc/tuning-tt.png)

## Tools

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command. It judges every figure against the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open-items list, signoff/pending |
| ngspice 45 | every bench |
| xschem | netlists the leaf schematics in cells/ |
| SKY130 PDK under `PDK_ROOT` (default /opt/pdk) | device models and xschem symbols |
| Python 3.11 with numpy, scipy, matplotlib and pytest | measurement scripts and tests, installed into .venv by the Makefile |
| Icarus Verilog 13 (`iverilog`, `vvp`) | the controller's logic bench and reset test |
| Verilator 5, gcc and g++ | the controller and the bring-up code under cosimulation (`make cosim`), which the model bench needs |
| OpenVAF | compiles the model's ring (model/ledam_ring.va) into the run folder of each model run |
| OpenROAD, Yosys with `read_slang`, OpenROAD-flow-scripts under `FLOW_HOME` (default /opt/orfs/flow) | the controller's flow bench (`make flow`), from the RTL to a routed layout on sky130_fd_sc_hd |

## Use

Two commands do all set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make loop` | builds the netlists and the Python environment and runs the transistor loop bench at tt (`CORNER=ss_hot` or `ff_cold` for the others), printing its figures |
| `make logic`, `make reset` | run the controller's logic bench and reset test |
| `make flow` | runs the controller through the OpenROAD flow and prints its slacks, routing violations and area |
| `make model`, `make bringup` | fit the loop model at a corner (`CORNER=`) and run it under the controller, or run the bring-up code on it at N = 6, 7 and 8 |
| `make check` | builds everything, runs the tests, runs `signoff run` on each configuration in signoff/, and prints signoff/pending. CI runs this through .ci/run |

One bench at one corner runs with `signoff sim signoff/ledam.toml BENCH --corner tt`.
