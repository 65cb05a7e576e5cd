# Ledam

Ledam is a multiplying delay-locked loop (MDLL) for SKY130 that clocks a stacked-memory PHY. It takes a 100 MHz reference and multiplies it by 6, 7 or 8, giving 600, 700 or 800 MHz into 200 fF, at 1.71 to 1.89 V and -40 to 125 °C. A three-stage ring runs at N times the reference, and once every reference period the reference's own edge replaces the ring's edge at the ring's first stage, so ring noise cannot build up for more than N cycles. A charge pump holds the ring's own edge a few picoseconds behind the reference edge. Each delay stage carries a kit poly resistor in series with each source (source damping), which evens out the rise and fall currents and cuts flicker upconversion. The output passes a glitch-free gate that parks it low during start-up, reference loss and ratio changes.

## Block diagram

```
            ref_in                                                      out (200 fF)
              |                                                          ^
          +--------+   ref    +------------------------------------+ ck  +---------+
          | refbuf |--------->| ring: injection mux, 2 damped      |---->| outgate |
          +--------+          | stages, 4-bit band banks, p1       |     +---------+
              | refck         | window replica, ck and p2 buffers  |       ^ gate_en
              v               +------------------------------------+       |
        ledam_ctrl  <-- won, late   ^ vctrl   | fb     | ck p1 p2   ^ sel en
        (rtl/)                      |         v        v            |
                            +----+  |  +------------+  +--------------+
                            | cp |<-+--| pdin + pd  |  | selcnt (/N,  |---> div, state
                            +----+  |  | (replicas) |  | windows)     |
                              ^     |  +------------+  +--------------+
                  ibias, vmid |   loopcap
                           +------+
                           | bias |
                           +------+
```

The blocks, their ports and their timing are described in Ledam blocks and their timing. The controller `ledam_ctrl` is synthesisable SystemVerilog in rtl/, described in Ledam controller. The C bring-up code in sw/ runs against the behavioural loop through d_cosim but does not lock it yet (see its open item). The model and the drawn ring are not built yet.

## Results

Every analog figure below is from a schematic simulation of the transistor blocks with estimated wire loads (no model figure yet), and the logic figures are RTL simulation in Icarus. Each is named by the run that made it, a `signoff sim signoff/ledam.toml BENCH --corner CORNER -j 1 --out /work/dev/runs/RUN` on the final cells, recorded in the sweep notes under doc/sweeps/. Rows not met stand in signoff/pending with their figures.

| Row | Limit | tt | ss_hot | ff_cold | Bench (runs) | State |
|---|---|---|---|---|---|---|
| range_low | at most 600 MHz | 267.7 MHz | 178.7 MHz | 390.3 MHz | ring (ringA, ringB, ringC) | met |
| range_high | at least 800 MHz | 1128 MHz | 813.4 MHz | 1510 MHz | ring | met |
| band_overlap | at least 10% | 92.53% | 90.83% | 94.27% | ring | met |
| gate_pulse | at least 40% | 49.84% | 49.72% | 49.82% | gate (CI on e2a2f1f, the gate unchanged since) | met |
| window_narrow_min, window_narrow_max (own) | 2% to 6% of T | 3.36% to 4.17% | 2.48% to 2.95% | 4.76% to 5.86% | window (winM) | met |
| window_acq (own) | at least 8% of T | 11.47% | 10.27% | 13.34% | window | met |
| ref_kick (own) | at most 1 ps | 0.037 ps | 0.050 ps | 0.073 ps | window | met |
| natural_shift (own) | at most 1 ps | 0.046 ps | 0.070 ps | 0.088 ps | window | met |
| won_tie (own) | within 3 ps | +0.10 ps | +0.01 ps | +0.11 ps | window | met |
| late_threshold (own) | at least 18 ps | 22.2 ps | 30.8 ps | 27.5 ps | window | met |
| late_inside (own) | at least 0% of T | 2.40% | 1.06% | 3.30% | window | met |
| lock_typical | at most 20 ps | 15.73 ps | | | loop (loopL) | met |
| lock_corners | at most 20 ps | 15.73 ps | stops at the gain preset | 25.09 ps (loopM) | loop | missed (listed) |
| spur | at most -35 dBc | -41.8 dBc | not measured | -34.0 dBc | loop | missed at ss_hot and ff_cold (listed) |
| power | at most 12 mW | 4.52 mW | | | loop | met |
| logic_bench | at most 0 failures | 0 of 546 checks in 40 cases | | | logic (logicA) | met |
| reset_known | at most 0 unknown outputs | 0 | | | reset (resetA) | met |
| setup_slack | at least 0 ns | -9.810 ns at the slow Liberty corner, 1.536 ns at the fast one | | | flow (fl-E) | missed (listed) |
| hold_slack | at least 0 ns | 0.083 ns at the fast Liberty corner, 0.252 ns at the slow one | | | flow (fl-E) | met |
| route_clean | at most 0 violations | 0 | | | flow (fl-E) | met |

The last three rows come from the controller routed by the OpenROAD flow on sky130_fd_sc_hd, timed at the kit's ss (1.60 V, 100 °C) and ff (1.95 V, -40 °C) Liberty corners. Setup fails in the gain search, which does not fit a refck cycle at the slow corner (Ledam controller, Layout).

The loop at tt (run L) held a static error of +11.4 to +12.5 ps over its last 10 cycles with trim 6 and cp_gain 19 (g 0.219), band 0, and `won` low in every window; its output phase still moved by 15.7 ps over those cycles, which sets lock_error_ps. The whole `signoff run` of .ci/run repeats every row. The lock transient below is run L's lock run, plotted with `.venv/bin/python benches/loop/lock_plot.py RUNDIR/spec/loop/tt/lock/loop.txt` (RUNDIR is the run's `--out` folder, build/signoff/ledam by default).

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
| Verilator 5 and gcc | the bring-up run (`make bringup`), which is not part of `make check` |
| OpenROAD, Yosys with `read_slang`, OpenROAD-flow-scripts under `FLOW_HOME` (default /opt/orfs/flow) | the controller's flow bench (`make flow`), from the RTL to a routed layout on sky130_fd_sc_hd |

## Use

Two commands do all set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make loop` | builds the netlists and the Python environment and runs the transistor loop bench at tt (`CORNER=ss_hot` or `ff_cold` for the others), printing its figures |
| `make logic`, `make reset` | run the controller's logic bench and reset test |
| `make flow` | runs the controller through the OpenROAD flow and prints its slacks, routing violations and area |
| `make check` | builds everything, runs the tests, runs `signoff run` on each configuration in signoff/, and prints signoff/pending. CI runs this through .ci/run |

One bench at one corner runs with `signoff sim signoff/ledam.toml BENCH --corner tt`.
