"""Loop model decks."""

import re
import shutil
import subprocess
from dataclasses import dataclass, field, fields
from pathlib import Path

import numpy as np

from ledam.spiceio import SimulationError

ROOT = Path(__file__).resolve().parents[1]
RING_VA = ROOT / "model" / "ledam_ring.va"
MODEL = ROOT / "model" / "ledam_model.spice"
REF_PERIOD = 10e-9
RATIO_CODES = {6: 0, 7: 1, 8: 2}

# Digital ports of ledam_model after its analog ones, in order
OUTPUTS = ("won", "late", "early", "parked", "div", "state3", "state2", "state1", "state0",
           "refck")
CONTROLS = ("bias_en", "ring_en", "cnt_rst_n", "inj_en", "acq", "cp_en", "preset", "trickle",
            "pump_up", "pump_dn", "gate_en", "ratio1", "ratio0", "band3", "band2", "band1",
            "band0", "trim3", "trim2", "trim1", "trim0", "cp_gain4", "cp_gain3", "cp_gain2",
            "cp_gain1", "cp_gain0")
ANALOG = ("refn", "refd", "out", "vctrl", "lead", "drift")
# Time over which the reference's slope input turns on and off at each end of an edge, and the
# pieces of an edge: each inner point is a breakpoint, which holds the time step to an eighth of
# the edge while the takeover pulls the phase
SLOPE_EDGE = 0.05e-12
RAMP_POINTS = 8
SAVED = ("v(out)", "v(refn)", "v(vctrl)", "v(lead)")


@dataclass
class Params:
    """Every figure of the model, each measured at the corner by the model bench."""

    period0: float
    period1: float
    period2: float
    vmid: float
    tune_v: list
    tune_r: list
    duty: float
    ck_rise: float
    stop_angle: float
    start_tau: float
    lead_narrow: float
    lead_acq: float
    ref_delay: float
    alpha: float
    holdoff: float
    ref_edge: float
    won_tie: float
    late_advance: float
    early_delay: float
    balance0: float
    balance_step: float
    gain_pd: float
    reset_delay: float
    counter_delay: float
    gate_delay: float
    c_loop: float
    i_trickle: float
    vdd: float
    up: list = field(default_factory=list)
    dn: list = field(default_factory=list)

    def frequency(self, band, vctrl):
        """Ring frequency of the model at a band and vctrl, as the ring module computes it."""
        period = self.period0 + self.period1 * band + self.period2 * band * band
        return float(np.exp(np.interp(vctrl, self.tune_v, self.tune_r)) / period)

    def instance(self):
        """Parameters of the ledam_model instance line."""
        if len(self.up) != 32 or len(self.dn) != 32:
            raise ValueError("the pump needs up and down currents for all 32 gain codes")
        if len(self.tune_v) != 7 or len(self.tune_r) != 7 or np.any(np.diff(self.tune_v) <= 0):
            raise ValueError("the tuning needs seven increasing vctrl levels")
        lists = ("up", "dn", "tune_v", "tune_r")
        words = [f"{item.name}={getattr(self, item.name):.6g}" for item in fields(self)
                 if item.name not in lists]
        words += [f"tune_v{k}={value:.6g}" for k, value in enumerate(self.tune_v)]
        words += [f"tune_r{k}={value:.6g}" for k, value in enumerate(self.tune_r)]
        words += [f"up{code}={value:.6g}" for code, value in enumerate(self.up)]
        words += [f"dn{code}={value:.6g}" for code, value in enumerate(self.dn)]
        return words


def compile_ring(folder):
    """Compile the ring module into the folder and return the OSDI file."""
    tool = shutil.which("openvaf")
    if tool is None:
        raise SimulationError("openvaf is not installed")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "ledam_ring.osdi"
    done = subprocess.run([tool, str(RING_VA), "-o", str(target)], capture_output=True, text=True)
    if done.returncode != 0 or not target.is_file():
        raise SimulationError(f"openvaf failed on {RING_VA}:\n{done.stdout}{done.stderr}")
    return target


def wrap(words, first, width=96):
    """Lines of a SPICE card: the first line, then '+' continuations."""
    lines, line = [], first
    for word in words:
        if len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+"
        line += " " + word
    lines.append(line)
    return lines


def reference_pwl(transitions, edge, stop):
    """PWL points of the normalised reference from (time, level) transitions.

    Each transition is a linear edge of the given width centred on its time. Transitions must
    be in order and at least an edge apart.
    """
    points = [(0.0, float(transitions[0][1] if transitions and transitions[0][0] <= 0 else 0.0))]
    level = points[0][1]
    last = -np.inf
    for time, target in transitions:
        if time - edge / 2 <= max(last, 0.0):
            if time <= 0:
                continue
            raise ValueError(f"reference transition at {time:.4e} s is less than an edge from "
                             "the one before")
        if target == level:
            continue
        points += [(time - edge / 2, level), (time + edge / 2, float(target))]
        level = float(target)
        last = time + edge / 2
    points.append((max(stop, points[-1][0]) + 1e-9, level))
    return points


def clock_transitions(start, stop, period=REF_PERIOD, high=None):
    """Rising and falling transitions of a square wave from start until stop."""
    high = period / 2 if high is None else high
    times = np.arange(start, stop, period)
    transitions = []
    for rise in times:
        transitions += [(float(rise), 1.0), (float(rise + high), 0.0)]
    return [item for item in transitions if item[0] < stop]


def control_lines(levels, switches, vdd=1.0, edge=20e-12):
    """Analog sources for every control, bridged to the model's digital ports.

    `levels` gives each control's level at time 0 and `switches` a list of (time, name, level).
    """
    lines = []
    for name in CONTROLS:
        points = [(0.0, float(levels.get(name, 0)))]
        for time, switched, level in sorted(switches):
            if switched == name:
                points += [(time, points[-1][1]), (time + edge, float(level))]
        if len(points) == 1:
            lines.append(f"vc_{name} c_{name} 0 {points[0][1] * vdd:g}")
        else:
            text = " ".join(f"{t:.6e} {v * vdd:g}" for t, v in points)
            lines.append(f"vc_{name} c_{name} 0 pwl({text})")
    lines += wrap([f"c_{name}" for name in CONTROLS] + ["]", "["] + list(CONTROLS) + ["]",
                                                                                      "ctl_adc"],
                  "actl [")
    lines.append(f".model ctl_adc adc_bridge (in_low={vdd / 2:g} in_high={vdd / 2:g} "
                 "rise_delay=1e-12 fall_delay=1e-12)")
    return lines


def code_levels(n, band, trim, cp_gain):
    """Levels of the ratio, band, trim and gain bits."""
    levels = {}
    for prefix, value, width in (("ratio", RATIO_CODES[n], 2), ("band", band, 4),
                                 ("trim", trim, 4), ("cp_gain", cp_gain, 5)):
        if not 0 <= value < 2 ** width:
            raise ValueError(f"{prefix} code {value} does not fit {width} bits")
        for bit in range(width):
            levels[f"{prefix}{bit}"] = (value >> bit) & 1
    return levels


def model_lines(params, osc_angle):
    """The model instance with its parameters and its starting angle."""
    ports = list(ANALOG) + list(OUTPUTS) + list(CONTROLS)
    lines = [f'.include "{MODEL}"']
    lines += wrap(ports + ["ledam_model"] + params.instance(), "xm")
    turn = 2 * np.pi * osc_angle / 8
    lines.append(f".ic v(xm.osc_x)={np.cos(turn):.6f} v(xm.osc_y)={np.sin(turn):.6f}")
    return lines


def run_lines(osdi, stop, step, raw="run.raw", saved=SAVED, extra=()):
    """Control section: load the ring, run with gear and save the vectors as a binary raw file.

    Gear is used because the trapezoidal rule rings on the ring module's derivative of the
    gated reference, which then pulls the phase long after the reference edge.
    """
    return [".option method=gear", f".save {' '.join(saved)}", ".control",
            f"pre_osdi {osdi}", "set num_threads=1", "set filetype=binary",
            *extra, f"tran {step:.4e} {stop:.6e} 0 {step:.4e}", f"write {raw} {' '.join(saved)}",
            ".endc", ".end", ""]


def preset_deck(params, osdi, n, band, trim, cp_gain, vctrl, transitions, stop, *,
                t_start=1e-9, t_enable=None, acq_until=0.0, step=20e-12, drift=None,
                title="Ledam model from presets"):
    """Model run with fixed codes: ring and counter released at t_start, injection and pump on
    from t_enable, acq high until acq_until, vctrl preset by .ic."""
    levels = {"bias_en": 1, "gate_en": 1, "acq": 1 if acq_until > 0 else 0}
    levels.update(code_levels(n, band, trim, cp_gain))
    switches = [(t_start, "ring_en", 1), (t_start, "cnt_rst_n", 1)]
    enable = t_start if t_enable is None else t_enable
    switches += [(enable, "inj_en", 1), (enable, "cp_en", 1)]
    if acq_until > 0:
        switches.append((acq_until, "acq", 0))
    lines = [f"* {title}", ""]
    lines += control_lines(levels, switches)
    lines += reference_source(params, transitions, stop)
    lines += drift_source(drift)
    lines += model_lines(params, params.stop_angle)
    lines.append(f".ic v(vctrl)={vctrl:.6f}")
    lines += run_lines(osdi, stop, step)
    return "\n".join(lines)


def reference_source(params, transitions, stop):
    """The normalised reference and its slope, 1 over a rising edge and -1 over a falling one.

    Runs of at least four regular cycles become pulse trains, each selected by a window that
    switches while the reference is low, and the other transitions a short PWL. ngspice walks a
    PWL source's points from the start at every evaluation, so a run of tens of microseconds as
    one PWL costs most of the simulation's time.
    """
    edge, period = params.ref_edge, REF_PERIOD
    regular, other = reference_runs(transitions, period)
    lines, level_terms, slope_terms = [], [], []
    for k, (first, last) in enumerate(regular):
        delay = first - edge / 2
        width = period / 2 - edge
        lines += [f"vrefp{k} refp{k} 0 pulse(0 1 {delay:.7e} {edge:.4e} {edge:.4e} {width:.7e} "
                  f"{period:.4e})",
                  f"vrefr{k} refr{k} 0 pulse(0 1 {delay - SLOPE_EDGE / 2:.8e} {SLOPE_EDGE:.3e} "
                  f"{SLOPE_EDGE:.3e} {edge - SLOPE_EDGE:.6e} {period:.4e})",
                  f"vreff{k} reff{k} 0 pulse(0 1 {delay + edge + width - SLOPE_EDGE / 2:.8e} "
                  f"{SLOPE_EDGE:.3e} {SLOPE_EDGE:.3e} {edge - SLOPE_EDGE:.6e} {period:.4e})"]
        on, off = first - period / 4, last + period / 2 + period / 4
        lines.append(f"vrefs{k} refs{k} 0 pwl(0 0 {on:.7e} 0 {on + 1e-12:.7e} 1 {off:.7e} 1 "
                     f"{off + 1e-12:.7e} 0)")
        level_terms.append(f"v(refs{k})*v(refp{k})")
        slope_terms.append(f"v(refs{k})*(v(refr{k})-v(reff{k}))")
    points = reference_pwl(other, edge, stop)
    slope = [(0.0, 0.0)]
    for (t0, v0), (t1, v1) in zip(points[:-1], points[1:]):
        if v1 != v0 and t1 - t0 < 2 * edge:
            sign = 1.0 if v1 > v0 else -1.0
            slope += [(t0 - SLOPE_EDGE / 2, 0.0), (t0 + SLOPE_EDGE / 2, sign),
                      (t1 - SLOPE_EDGE / 2, sign), (t1 + SLOPE_EDGE / 2, 0.0)]
    slope.append((max(points[-1][0], slope[-1][0] + 1e-9), 0.0))
    lines += wrap([f"{t:.7e} {v:g}" for t, v in points] + [")"], "vrefo refo 0 pwl(")
    lines += wrap([f"{t:.8e} {v:g}" for t, v in slope] + [")"], "vrefdo refdo 0 pwl(")
    lines.append("brefn refn 0 V = " + " + ".join(level_terms + ["v(refo)"]))
    lines.append("brefd refd 0 V = " + " + ".join(slope_terms + ["v(refdo)"]))
    return lines


def reference_runs(transitions, period, least=4):
    """Split transitions into runs of regular cycles, (first rise, last rise), and the rest.

    A regular cycle rises a period after the last and falls half a period after its rise.
    """
    transitions = list(transitions)
    pairs, k = [], 0
    while k < len(transitions):
        time, level = transitions[k]
        if (level == 1.0 and k + 1 < len(transitions) and transitions[k + 1][1] == 0.0
                and abs(transitions[k + 1][0] - time - period / 2) < 1e-15):
            pairs.append((time, k))
            k += 2
        else:
            pairs.append((None, k))
            k += 1
    runs, other, current = [], [], []

    def close():
        if len(current) >= least:
            runs.append((current[0][0], current[-1][0]))
        else:
            for _, index in current:
                other.extend(transitions[index:index + 2])
        current.clear()

    for rise, index in pairs:
        if rise is None:
            close()
            other.append(transitions[index])
        elif current and abs(rise - current[-1][0] - period) > 1e-15:
            close()
            current.append((rise, index))
        else:
            current.append((rise, index))
    close()
    return runs, sorted(other)


def drift_source(drift):
    """Frequency drift of the ring: none, or (time, fraction) points."""
    if not drift:
        return ["vdrift drift 0 0"]
    return wrap([f"{t:.6e} {v:.6g}" for t, v in drift] + [")"], "vdrift drift 0 pwl(")


def read_raw(path, names=None):
    """Vectors of an ngspice binary raw file of one real analysis, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: raw file not found")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SimulationError(f"{path}: not a binary raw file")
    header = data[:marker].decode(errors="replace")
    count = re.search(r"No\. Variables:\s*(\d+)", header)
    points = re.search(r"No\. Points:\s*(\d+)", header)
    if not count or not points or "Flags: real" not in header:
        raise SimulationError(f"{path}: raw header lacks variables, points or real flags")
    count, points = int(count.group(1)), int(points.group(1))
    listing = header.split("\nVariables:", 1)[-1].strip().splitlines()
    variables = [line.split()[1].lower() for line in listing[:count] if len(line.split()) > 1]
    if len(variables) != count:
        raise SimulationError(f"{path}: {len(variables)} variables listed, {count} expected")
    values = np.frombuffer(data[marker + 8:], dtype="<f8")
    if len(values) < count * points:
        raise SimulationError(f"{path}: {len(values)} values, {count * points} expected")
    table = values[:count * points].reshape(points, count)
    wanted = variables if names is None else [name.lower() for name in names]
    missing = [name for name in wanted if name not in variables]
    if missing:
        raise SimulationError(f"{path}: vectors {', '.join(missing)} not in the file")
    return {name: table[:, variables.index(name)].copy() for name in wanted}


# Controller under cosimulation
SENSE = ("rst_n", "refck", "div", "won", "late", "early", "parked", "state3", "state2", "state1",
         "state0", "bus_clk")
DRIVE = CONTROLS + ("reset_hold", "done")
RESET_RELEASE = 200e-9
BUS_PERIOD = 20e-9
COSIM_DELAY = 100e-12


def cosim_deck(params, osdi, library, transitions, stop, *, drift=None, step=20e-12,
               title="Ledam model under the controller and the bring-up code"):
    """Model run with the controller and the bring-up code in d_cosim, from reset release at
    200 ns. The run stops when the bring-up code and its script end."""
    edge = 50e-12
    lines = [f"* {title}", ""]
    lines += [f"vrst rst_src 0 pwl(0 0 2n 0 {2e-9 + edge:.4e} 1 4n 1 {4e-9 + edge:.4e} 0 "
              f"{RESET_RELEASE:.4e} 0 {RESET_RELEASE + edge:.4e} 1)",
              f"vbus bus_src 0 pulse(0 1 5n {edge:.3e} {edge:.3e} {BUS_PERIOD / 2 - edge:.4e} "
              f"{BUS_PERIOD:.3e})",
              "abench [rst_src bus_src] [rst_n bus_clk] ctl_adc",
              ".model ctl_adc adc_bridge (in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)"]
    lines += wrap(list(SENSE) + ["]", "["] + list(DRIVE) + ["]", "ledam_ctrl"], "actrl [")
    lines += [f'.model ledam_ctrl d_cosim simulation="{Path(library).resolve()}" '
              f"delay={COSIM_DELAY:.3e}",
              "adone [done reset_hold] [done_a reset_a] done_dac",
              ".model done_dac dac_bridge (out_low=0 out_high=1 t_rise=50e-12 t_fall=50e-12)"]
    lines += reference_source(params, transitions, stop)
    lines += drift_source(drift)
    lines += model_lines(params, params.stop_angle)
    lines.append(f".ic v(vctrl)={params.vmid:.6f}")
    lines += run_lines(osdi, stop, step, saved=SAVED + ("v(done_a)",),
                       extra=["stop when v(done_a) > 0.5"])
    return "\n".join(lines)


def simulate(folder, deck, env=None, name="run"):
    """Run a model deck in its folder and return the log text; raises on any failure."""
    import os
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    (folder / "run.raw").unlink(missing_ok=True)
    settings = dict(os.environ, OMP_NUM_THREADS="1", **(env or {}))
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=settings,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                          errors="replace")
    (folder / f"{name}.log").write_text(done.stdout)
    if done.returncode != 0:
        raise SimulationError(f"{folder / name}.sp: ngspice exited with {done.returncode}")
    for number, line in enumerate(done.stdout.splitlines(), 1):
        if (re.match(r"\s*(Error|ERROR)\b", line) or "simulation(s) aborted" in line
                or "Timestep too small" in line):
            raise SimulationError(f"{folder / name}.sp: log line {number}: {line.strip()}")
    return done.stdout
