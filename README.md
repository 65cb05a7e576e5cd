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

The blocks, their ports and their timing are described in Ledam blocks and their timing. The controller `ledam_ctrl` is synthesisable SystemVerilog in rtl/, described in Ledam controller. The loop model (Ledam loop model) is fitted at each corner to the transistor blocks and runs under the controller RTL and the C bring-up code of sw/ through d_cosim. The ring's layout is drawn in Magic Tcl (layout/ring.tcl, Ring layout). Its own configuration, signoff/ring.toml, runs the drawn ring's extraction alone and in the whole top level (detector edges, a closed loop at N = 8, the band search's counts and the duty cycle), while the loop, window, model and noise benches of signoff/ledam.toml still run the schematic ring.

## Results

Each row of the specification and each of the project's own rows is listed with its limit, its figure at each corner, the source of the figure (transistors on the schematic with estimated wire loads, the loop model fitted to those blocks at the corner, or an estimate), and the state that `signoff` gave it in the run named under the table. Rows not met stand in signoff/pending with their reasons and their best figures. The datasheet (doc/datasheet.md) carries the same table with the pins, registers and plots, and the sweep records under doc/sweeps/ give every run made while designing, with its command.

<!-- results: written by ledam.datasheet, do not edit by hand -->
| Row | Limit | Unit | tt | ss_hot | ff_cold | Source | Status |
|---|---|---|---|---|---|---|---|
| range_low | ≤ 600 | MHz | 258.5 | 185.6 | 369.5 | transistors | met on the schematic |
| range_high | ≥ 800 | MHz | 1567 | 1218 | 2033 | transistors | met on the schematic |
| band_overlap | ≥ 10 | % | 83.06 | 75.09 | 88.46 | transistors | met on the schematic |
| bandwidth | ≥ 3 and ≤ 5 | MHz |  |  |  | model | not measured |
| lock_time | ≤ 20 | us |  |  |  | model | not measured |
| lock_typical | ≤ 20 | ps | 57.7 |  |  | transistors | missed on the schematic |
| lock_corners | ≤ 20 | ps |  |  |  | transistors | missed on the schematic |
| model_agreement | ≤ 20 | % |  |  |  | model against transistors | not measured |
| jitter | ≤ 8 | ps | 2.001 | 2.344 | 1.636 | model estimate from ISF and .noise | met on the schematic |
| spur | ≤ -35 | dBc |  |  |  | transistor loop | not measured |
| duty | ≥ 47 and ≤ 53 | % | 48.58 | 49.22 | 48.51 | ring and buffer, transistors | met on the schematic |
| duty_mismatch | ≥ 47 and ≤ 53 | % | 47.76 to 50.42 (30 runs) |  |  | ring and buffer, transistors | met on the schematic |
| gate_pulse | ≥ 40 | % | 47.93 | 47.74 | 48.17 | transistors | met on the schematic |
| sequence_pulse | ≥ 40 | % |  |  |  | model with the controller | not measured |
| power | ≤ 12 | mW | 6.104 |  |  | transistors | met on the schematic |
| damping_gain | ≥ 3 | dB | -0.03585 | -0.7753 | 0.5786 | estimate | missed on the schematic (stretch) |
| logic_bench | ≤ 0 |  | 0 |  |  |  | met |
| reset_known | ≤ 0 |  | 0 |  |  | Icarus | met |
| setup_slack | ≥ 0 | ns | 0.3734 |  |  |  | met |
| hold_slack | ≥ 0 | ns | 0.0865 |  |  |  | met |
| route_clean | ≤ 0 |  | 0 |  |  |  | met |
| ring_vmid_fast | ≥ 920 | MHz | 1251 | 982.4 | 1654 | transistors | met on the schematic |
| ring_vmid_slow | ≤ 540 | MHz | 353.4 | 247 | 530.4 | transistors | met on the schematic |
| window_narrow_min | ≥ 2 | % | 4.115 | 3.858 | 4.481 | transistors | met on the schematic |
| window_narrow_max | ≤ 6 | % | 5.035 | 4.486 | 5.717 | transistors | met on the schematic |
| window_acq | ≥ 8 | % | 9.812 | 10.32 | 9.907 | transistors | met on the schematic |
| won_tie | ≥ -3 and ≤ 3 | ps | 46.8 | 76.29 | -29.13 | transistors | missed on the schematic |
| ref_kick | ≤ 1 | ps | 0.797 | 0.28 | 0.215 | transistors | met on the schematic |
| natural_shift | ≤ 1 | ps | 46.8 | 76.29 | 29.12 | transistors | missed on the schematic |
| late_threshold | ≥ 18 | ps |  |  |  | transistors | not measured |
| late_inside | ≥ 0 | % |  |  |  | transistors | not measured |
| early_threshold | ≥ 18 | ps |  |  |  | transistors | not measured |
| early_inside | ≥ 0 | % |  |  |  | transistors | not measured |
| injection_share | ≥ 0.9 |  | 0.801 | 0.742 | 0.821 | transistors | missed on the schematic |
| hold_stretch | ≤ 25 | % | 22.96 | 22.75 | 20.25 | transistors | met on the schematic |
| detector_offset | ≥ -18 and ≤ 18 | ps | 11.14 | 26.15 | 12.09 | transistors | missed on the schematic |
| detector_gain | ≥ 0.96 and ≤ 1.04 |  |  |  |  | transistors | not measured |

Every figure in this table comes from the run co-ci-final3, a whole signoff run in a clean clone of commit 15bb115 through .ci/run with an empty HOME.
<!-- end of results -->

The table is written by `.venv/bin/python -m ledam.datasheet RUNDIR --run NAME --datasheet README.md`, where RUNDIR is the spec folder of a whole `signoff run signoff/ledam.toml` (build/signoff/ledam/spec by default).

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
| Magic and Netgen | draw, check and extract the ring's layout (`make layout`) |

## Use

Two commands set up a fresh machine and check the whole project:

| Command | What it does |
|---|---|
| `.ci/run` | installs the system packages, checks the tools above, builds the Python environment in .venv and runs `make check`; CI runs it |
| `make check` | builds the netlists, the cosimulation library and the layout, runs the tests, runs `signoff run` on each configuration in signoff/, and prints signoff/pending |

While you work, one bench at one corner runs with `signoff sim signoff/ledam.toml BENCH --corner tt -j 1 --out RUNDIR`, and these targets run the common ones:

| Target | What it runs |
|---|---|
| `make loop` | the transistor loop bench at tt (`CORNER=ss_hot` or `ff_cold` for the others) |
| `make logic`, `make reset` | the controller's logic bench and reset test |
| `make flow` | the controller through the OpenROAD flow: slacks, routing violations and area |
| `make model`, `make bringup` | the loop model fitted at a corner (`CORNER=`) under the controller, or the bring-up code on it at N = 6, 7 and 8 |
| `make layout` | the ring's layout drawn, checked by Magic's rules and Netgen, and its node wiring measured |
