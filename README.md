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
        controller  <-- won, late   ^ vctrl   | fb     | ck p1 p2   ^ sel en
        (not built)                 |         v        v            |
                            +----+  |  +------------+  +--------------+
                            | cp |<-+--| pd (replica|  | selcnt (/N,  |---> div, state
                            +----+  |  | branches)  |  | windows)     |
                              ^     |  +------------+  +--------------+
                  ibias, vmid |   loopcap
                           +------+
                           | bias |
                           +------+
```

The blocks, their ports and their timing are described in Ledam blocks and their timing (doc/blocks.md). The controller, the model and the drawn ring are not built yet.

## Results

RESULTS_TABLE

## Tools

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command. It judges every figure against the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open-items list, signoff/pending |
| ngspice 45 | every bench |
| xschem | netlists the leaf schematics in cells/ |
| SKY130 PDK under `PDK_ROOT` (default /opt/pdk) | device models and xschem symbols |
| Python 3.11 with numpy, scipy, matplotlib and pytest | measurement scripts and tests, installed into .venv by the Makefile |

## Use

Two commands do all set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make loop` | builds the netlists and the Python environment and runs the transistor loop bench at tt (`CORNER=ss_hot` or `ff_cold` for the others), printing its figures |
| `make check` | builds everything, runs the tests, runs `signoff run` on each configuration in signoff/, and prints signoff/pending. CI runs this through .ci/run |

One bench at one corner runs with `signoff sim signoff/ledam.toml BENCH --corner tt`.
