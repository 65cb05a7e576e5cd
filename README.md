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
                            | cp |<-+--| pdin + pd  |  | selcnt (/N,  |---> div, state
                            +----+  |  | (replicas) |  | windows)     |
                              ^     |  +------------+  +--------------+
                  ibias, vmid |   loopcap
                           +------+
                           | bias |
                           +------+
```

The blocks, their ports and their timing are described in Ledam blocks and their timing (doc/blocks.md). The controller, the model and the drawn ring are not built yet.

## Results

Every figure below is from a schematic simulation of the transistor blocks with estimated wire loads (no model figure yet), named by the bench that made it: `signoff sim signoff/ledam.toml BENCH --corner CORNER`, or the whole `signoff run signoff/ledam.toml`. Rows not met stand in signoff/pending with their figures.

| Row | Limit | tt | ss_hot | ff_cold | Bench | State |
|---|---|---|---|---|---|---|
| range_low | at most 600 MHz | 267.1 MHz | 178.4 MHz | 389.3 MHz | ring | met |
| range_high | at least 800 MHz | 1123 MHz | 809.8 MHz | 1503 MHz | ring | met with one detector copy on fb (open item ring-fb-load) |
| band_overlap | at least 10% | 92.6% | 90.9% | 94.3% | ring | met |
| gate_pulse | at least 40% | 49.8% | 49.7% | 49.8% | gate | met |
| window_narrow_min, window_narrow_max (own) | 2% to 6% of T | 3.28% to 3.99% | 2.42% to 2.81% | 4.65% to 5.64% | window | met |
| window_acq (own) | at least 8% of T | 11.04% | 9.96% | 12.91% | window | met |
| ref_kick (own) | at most 1 ps | 0.046 ps | 0.056 ps | 0.070 ps | window | met |
| natural_shift (own) | at most 1 ps | 0.118 ps | 0.092 ps | 0.073 ps | window | met |
| won_tie (own) | within 3 ps | -0.06 ps | +0.02 ps | +0.10 ps | window | met |
| lock_typical | at most 20 ps | 1250 ps (cycle slips) | | | loop | missed, no window injects |
| spur | at most -35 dBc | not measured (slips) | | | loop | missed |
| power | at most 12 mW | 4.18 mW | | | loop | met at tt |

Window and ring figures are from runs on the mux whose reference is gated by `en` inside it (doc/sweeps/window.md and ring.md), the loop figures from `signoff sim signoff/ledam.toml loop --corner tt` with the detector on replicas of the gated mux stage (doc/sweeps/loop.md). The loop does not lock yet: the detector balances with fb 118 to 259 ps ahead of the reference, while the reference starts to move n0 only within about 90 ps after fb, so no window injects. The rows of the model, the noise and duty benches, the controller and its flow are not built yet.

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
