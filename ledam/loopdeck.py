"""Loop deck composer."""

from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BEHAVIOURAL = ROOT / "model" / "behav"
TOP = ROOT / "spice" / "ledam.spice"

BLOCKS = ("refbuf", "ring", "selcnt", "pd", "cp", "loopcap", "bias", "outgate")
RATIO_CODES = {6: 0, 7: 1, 8: 2}
REF_PERIOD = 10e-9
REF_EDGE = 150e-12
CONTROL_EDGE = 50e-12
LOAD = 200e-15

# Transient options of the transistor decks
# KLU runs the whole transistor loop about a quarter faster than the default solver, with the
# same figures to the printed digit. It fails on the behavioural blocks, whose .ic node it
# cannot add to its matrix.
TRAN_OPTIONS = ".option method=trap"
KLU_OPTIONS = ".option method=trap klu"

# Nodes written by wrdata, in column order after time
VECTORS = ("v(out)", "v(xdut.fb)", "v(xdut.ref)", "v(xdut.vctrl)", "v(won)", "v(late)", "v(early)",
           "i(vanalog)")

TOP_PORTS = (
    "ref_in out parked won late early div state3 state2 state1 state0 refck "
    "bias_en ring_en cnt_rst_n inj_en acq cp_en preset trickle pump_up pump_dn gate_en "
    "ratio1 ratio0 band3 band2 band1 band0 trim3 trim2 trim1 trim0 "
    "cp_gain4 cp_gain3 cp_gain2 cp_gain1 cp_gain0"
).split()


def bits(name, value, width):
    if not 0 <= value < 2 ** width or int(value) != value:
        raise ValueError(f"{name} code {value} does not fit {width} bits")
    return [(int(value) >> bit) & 1 for bit in reversed(range(width))]


def _swap_set(transistor):
    swapped = set(transistor)
    unknown = sorted(swapped - set(BLOCKS))
    if unknown:
        raise ValueError(f"unknown block {', '.join(unknown)}; blocks are {', '.join(BLOCKS)}")
    return swapped


def control(name, level, vdd, t_high=None, t_low=None, resistance="1k"):
    """A bench source through its resistance (1 kohm unless given), held at level and switched once at t_high or t_low."""
    source = f"v{name} {name}_src 0"
    low, high = 0.0, vdd
    if t_high is not None:
        wave = f"pwl(0 {low} {t_high:.6e} {low} {t_high + CONTROL_EDGE:.6e} {high})"
    elif t_low is not None:
        wave = f"pwl(0 {high} {t_low:.6e} {high} {t_low + CONTROL_EDGE:.6e} {low})"
    else:
        wave = f"{high if level else low}"
    return [f"{source} {wave}", f"r{name} {name}_src {name} {resistance}"]


def loop_deck(n, phase_error_ps, t_start, transistor=(), *, netlists=(), header=None,
              band=6, trim=8, cp_gain=10, vctrl=0.85, vdd=1.8, cycles=40, acq_cycles=15,
              inj_en=True, cp_en=True, gate_en=True, ref_delay=2e-9, steps_per_cycle=200,
              t_enable=None, hold=False, output="loop.txt", vectors=VECTORS, behavioural=BEHAVIOURAL,
              top=TOP, title=None, klu=False):
    """Return the text of a loop deck around `ledam`.

    Blocks named in `transistor` are left to `netlists` (paths emitted as .include, in order),
    every other block comes from the behavioural folder. `header` is an optional file included
    first (a corner's model header). The reference runs from `ref_delay`, advanced by
    `phase_error_ps`, so that a start aligned at `t_start` leaves the ring's edge that much late.
    `ring_en` and `cnt_rst_n` rise together at `t_start` and `acq` falls `acq_cycles` reference
    periods later. With `t_enable`, `inj_en` and `cp_en` (where enabled) rise at that time
    instead of being held from the start, so that the ring can settle first, and with `hold` a
    bench switch holds vctrl at its preset until then, as a frequency search leaves it. The run stops
    `cycles` reference periods after `t_enable` (or `t_start`), with a largest step of
    1/`steps_per_cycle` of an output period, and writes `vectors` to `output`. `klu` selects the
    KLU solver, for decks of transistor blocks only.
    """
    if n not in RATIO_CODES:
        raise ValueError(f"ratio N must be 6, 7 or 8, not {n}")
    swapped = _swap_set(transistor)
    if isinstance(netlists, (str, Path)):
        netlists = [netlists]
    netlists = [Path(path) for path in netlists]
    if swapped and not netlists:
        raise ValueError(f"transistor blocks {', '.join(sorted(swapped))} need a netlist path")
    if t_start < 0 or cycles < 1 or steps_per_cycle < 1:
        raise ValueError("t_start, cycles and steps_per_cycle must be positive")

    ratio = bits("ratio", RATIO_CODES[n], 2)
    band_bits = bits("band", band, 4)
    trim_bits = bits("trim", trim, 4)
    gain_bits = bits("cp_gain", cp_gain, 5)
    if t_enable is not None and t_enable < t_start:
        raise ValueError("t_enable must not come before t_start")
    t_stop = (t_enable if t_enable is not None else t_start) + cycles * REF_PERIOD
    t_max = REF_PERIOD / n / steps_per_cycle
    ref_start = ref_delay - phase_error_ps * 1e-12
    if ref_start < 0:
        raise ValueError(f"phase error {phase_error_ps} ps moves the reference before time 0")
    if title is None:
        title = (f"Ledam loop, N = {n}, phase error {phase_error_ps:g} ps, "
                 f"transistor blocks: {', '.join(b for b in BLOCKS if b in swapped) or 'none'}")

    lines = [f"* {title}", ""]

    # Include models and blocks
    # ngspice keeps the first definition of a subcircuit name, so the behavioural blocks go
    # ahead of the transistor netlists and win over a netlist that holds every cell.
    if header is not None:
        lines.append(f'.include "{Path(header)}"')
    for block in BLOCKS:
        if block not in swapped:
            lines.append(f'.include "{Path(behavioural) / (block + ".spice")}"')
    if swapped:
        lines += [f'.include "{path}"' for path in netlists]
    lines += [f'.include "{Path(top)}"', ""]

    # Supply the analog blocks
    lines += [f"vanalog vdd 0 {vdd}", ""]

    # Drive the reference from 50 ohm
    high = REF_PERIOD / 2 - REF_EDGE
    lines += [f"vref ref_src 0 pulse(0 {vdd} {ref_start:.6e} {REF_EDGE:.3e} {REF_EDGE:.3e} "
              f"{high:.6e} {REF_PERIOD:.3e})", "rref ref_src ref_in 50", ""]

    # Drive the controls through 1 kohm
    t_acq = t_start + acq_cycles * REF_PERIOD
    controls = []
    controls += control("ring_en", 0, vdd, t_high=t_start)
    controls += control("cnt_rst_n", 0, vdd, t_high=t_start)
    controls += control("bias_en", 1, vdd)
    for name, level in (("inj_en", inj_en), ("cp_en", cp_en)):
        if level and t_enable is not None:
            controls += control(name, 0, vdd, t_high=t_enable)
        else:
            controls += control(name, level, vdd)
    controls += control("gate_en", gate_en, vdd)
    controls += (control("acq", 1, vdd, t_low=t_acq) if acq_cycles > 0
                 else control("acq", 0, vdd))
    for name in ("preset", "trickle", "pump_up", "pump_dn"):
        controls += control(name, 0, vdd)
    codes = {"ratio": ratio, "band": band_bits, "trim": trim_bits, "cp_gain": gain_bits}
    for prefix, levels in codes.items():
        for index, bit in enumerate(levels):
            controls += control(f"{prefix}{len(levels) - 1 - index}", bit, vdd)
    lines += controls + [""]

    # Load the output
    lines += [f"cload out 0 {LOAD:.3e}", ""]

    # Place the top
    lines += ["xdut " + " ".join(TOP_PORTS) + " vdd 0 ledam", ""]

    # Start from the preset control voltage
    lines += [f".ic v(xdut.vctrl)={vctrl:.6f}", KLU_OPTIONS if klu else TRAN_OPTIONS, ""]

    # Hold vctrl at the preset until the loop is enabled
    # The ring's start kicks vctrl through the gates of its tail devices, by about 4 mV at tt.
    if hold:
        if t_enable is None:
            raise ValueError("holding vctrl needs t_enable")
        lines += [f"vhold hold 0 {vctrl:.6f}",
                  f"vholdgate holdgate 0 pwl(0 {vdd} {t_enable:.6e} {vdd} {t_enable + CONTROL_EDGE:.6e} 0)",
                  "shold hold xdut.vctrl holdgate 0 hold_switch",
                  f".model hold_switch sw vt={vdd / 2:.3f} vh=0.1 ron=1k roff=1e12", ""]

    # Run and write the waveforms
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {t_max:.4e} {t_stop:.6e} 0 {t_max:.4e}",
        f"wrdata {output} " + " ".join(vectors),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)
