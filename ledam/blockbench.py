"""Block measurements that preset the transistor loop."""

from ledam.spiceio import SimulationError, read_figures, run_ngspice

GAIN_CODES = (0, 31)
AC_FREQUENCY = 1e6


def _controls(pairs, vdd):
    """Static bench sources through 1 kohm for the named inputs."""
    lines = []
    for name, level in pairs:
        lines += [f"v{name} {name}_src 0 {vdd if level else 0}", f"r{name} {name}_src {name} 1k"]
    return lines


def _gain_bits(code):
    return [(f"cp_gain{bit}", (code >> bit) & 1) for bit in range(5)]


def pump_deck(bench, vctrl):
    """Real bias feeding the pump, vctrl held by the bench, up and down currents by code."""
    lines = [f"* pump current at {bench.corner}", f'.include "{bench.header}"',
             f'.include "{bench.netlist}"', f"vdd vdd 0 {bench.vdd}", f"vctrl vctrl 0 {vctrl}"]
    lines += _controls([("bias_en", 1), ("trickle", 0), ("preset", 0)], bench.vdd)
    lines += ["xbias bias_en ibias vbn vbp vmid vdd 0 bias",
              "xcp up upb dn dnb cp_gain4 cp_gain3 cp_gain2 cp_gain1 cp_gain0 trickle preset "
              "vmid ibias vctrl vdd 0 cp"]
    lines += ["vup up_src 0 0", "rup up_src up 1k", f"vupb upb_src 0 {bench.vdd}",
              "rupb upb_src upb 1k", "vdn dn_src 0 0", "rdn dn_src dn 1k",
              f"vdnb dnb_src 0 {bench.vdd}", "rdnb dnb_src dnb 1k"]
    for bit in range(5):
        lines += [f"vg{bit} g{bit}_src 0 0", f"rg{bit} g{bit}_src cp_gain{bit} 1k"]
    lines += [".control", "set num_threads=1"]
    for code in GAIN_CODES:
        for bit, level in _gain_bits(code):
            lines.append(f"alter vg{bit} dc = {bench.vdd if level else 0}")

        # Source with up high, then sink with dn high
        lines += [f"alter vup dc = {bench.vdd}", "alter vupb dc = 0", "op",
                  f"let up_{code} = -i(vctrl)", f"let vmid_{code} = v(vmid)",
                  "alter vup dc = 0", f"alter vupb dc = {bench.vdd}",
                  f"alter vdn dc = {bench.vdd}", "alter vdnb dc = 0", "op",
                  f"let dn_{code} = i(vctrl)", "alter vdn dc = 0", f"alter vdnb dc = {bench.vdd}"]
    for code in GAIN_CODES:
        lines += [f"print up_{code} dn_{code} vmid_{code}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def capacitance_deck(bench, vctrl):
    """Small-signal capacitance at vctrl in the whole top, ring stopped, pump idle."""
    deck = bench.deck(band=0, vctrl=vctrl, cycles=1, inj_en=False, cp_en=False, acq_cycles=0)
    body = deck.split(".control")[0]
    # Hold vctrl's DC level through 1 Gohm, which is negligible against the capacitance
    lines = [body, f"vhold hold 0 {vctrl}", "rhold hold xdut.vctrl 1g",
             "iprobe 0 xdut.vctrl dc 0 ac 1", ".control", "set num_threads=1",
             f"ac lin 1 {AC_FREQUENCY} {AC_FREQUENCY}",
             "let c_vctrl = real(imag(1 / v(xdut.vctrl)) / (2 * pi * real(frequency)))",
             "print c_vctrl", ".endc", ".end", ""]
    return "\n".join(lines)


def measure(bench):
    """vmid, the pump's unit current and the loop capacitance at the bench's corner."""
    folder = bench.folder / "pump"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(pump_deck(bench, 0.85))
    log = run_ngspice("run.sp", folder, log="run.log")
    names = [f"{kind}_{code}" for code in GAIN_CODES for kind in ("up", "dn", "vmid")]
    values = read_figures(log, names, source=str(folder / "run.log"))

    # Unit current from the two ends of the gain code
    span = GAIN_CODES[1] - GAIN_CODES[0]
    mean = {code: (values[f"up_{code}"] + values[f"dn_{code}"]) / 2 for code in GAIN_CODES}
    i_unit = (mean[GAIN_CODES[1]] - mean[GAIN_CODES[0]]) / span
    if not 0.2e-6 < i_unit < 5e-6:
        raise SimulationError(f"{folder}: pump unit current {i_unit:.3e} A is not plausible")
    for code in GAIN_CODES:
        mismatch = values[f"up_{code}"] / values[f"dn_{code}"] - 1
        print(f"  pump code {code}: up {values[f'up_{code}'] * 1e6:.2f} uA, "
              f"down {values[f'dn_{code}'] * 1e6:.2f} uA ({100 * mismatch:+.2f}%)")
    vmid = values[f"vmid_{GAIN_CODES[0]}"]

    # Capacitance on vctrl
    folder = bench.folder / "capacitance"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(capacitance_deck(bench, vmid))
    log = run_ngspice("run.sp", folder, log="run.log")
    c_loop = read_figures(log, ["c_vctrl"], source=str(folder / "run.log"))["c_vctrl"]
    if not 0.2e-12 < c_loop < 2e-12:
        raise SimulationError(f"{folder}: capacitance {c_loop:.3e} F on vctrl is not plausible")
    return {"vmid": vmid, "i_unit": i_unit, "c_loop": c_loop,
            "i_up": {code: values[f"up_{code}"] for code in GAIN_CODES},
            "i_dn": {code: values[f"dn_{code}"] for code in GAIN_CODES}}
