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

Every figure below is from a schematic simulation of the transistor blocks with estimated wire loads (no model figure yet), named by the bench that made it: `signoff sim signoff/ledam.toml BENCH --corner CORNER`, or the whole `signoff run signoff/ledam.toml`. Rows not met stand in signoff/pending with their figures.

| Row | Limit | tt | ss_hot | ff_cold | Bench | State |
|---|---|---|---|---|---|---|
| range_low | at most 600 MHz | 269.1 MHz | 179.5 MHz | 392.9 MHz | ring | met |
| range_high | at least 800 MHz | 1133 MHz | 814.2 MHz | 1526 MHz | ring | met |
| band_overlap | at least 10% | 92.6% | 90.9% | 94.3% | ring | met |
| gate_pulse | at least 40% | 49.8% | 49.7% | 49.8% | gate | met |
| window_narrow_min, window_narrow_max (own) | 2% to 6% of T | 3.16% to 5.06% | 2.51% to 4.26% | 4.24% to 5.97% | window | met |
| window_acq (own) | at least 8% of T | 8.85% | 7.89% | 9.93% | window | missed at ss_hot |
| ref_kick (own) | at most 1 ps | 0.47 ps | 0.80 ps | 0.13 ps | window | met |
| natural_shift (own) | at most 1 ps | 1.31 ps | 0.95 ps | 1.48 ps | window | missed at tt and ff_cold |
| won_tie (own) | within 3 ps | no flip | no flip | no flip | window | missed |
| lock_typical | at most 20 ps | 151.1 ps | | | loop | missed, `won` in 0 of 16 windows |
| spur | at most -35 dBc | -21.7 dBc | | | loop | missed |
| power | at most 12 mW | 3.86 mW | | | loop | met |

The loop bench at tt presets band 0, `vctrl` 0.825 V, `cp_gain` 10 for g = 0.213 and trim 0, and runs the whole transistor deck for 25 reference cycles in 13.4 min of one thread. It does not lock yet: the detector balances about 170 ps behind the mux's `n0` tie, and `won` never flips, so the loop holds a static error of about 150 ps. The rows of the model, the noise and duty benches, the controller and its flow are not built yet.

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
