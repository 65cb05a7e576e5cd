"""Wiring capacitance of nets in a flat Magic extraction"""

import argparse
import re
import sys
from collections import defaultdict

SCALE = {"": 1e15, "f": 1.0, "p": 1e3, "n": 1e6, "a": 1e-3}
GROUND = {"vss", "VSUBS", "0"}
VALUE = re.compile(r"^([0-9.]+(?:e[-+]?[0-9]+)?)([afpn]?)(?:F)?$", re.IGNORECASE)


def to_femtofarads(text):
    match = VALUE.match(text)
    if not match:
        raise ValueError(f"unreadable capacitance {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def read_caps(lines):
    """Capacitance in fF between each pair of nets, from the C lines of a netlist"""
    caps = defaultdict(float)
    for number, line in enumerate(lines, 1):
        if not line.startswith("C"):
            continue
        fields = line.split()
        if len(fields) < 4:
            raise ValueError(f"line {number}: capacitor with fewer than two nets and a value")
        caps[(fields[1], fields[2])] += to_femtofarads(fields[3])
    if not caps:
        raise ValueError("no capacitors in the netlist")
    return caps


def net_load(caps, net):
    """Total capacitance on a net, the part to ground, and each other net's share"""
    others = defaultdict(float)
    for (first, second), value in caps.items():
        if first == net:
            others[second] += value
        elif second == net:
            others[first] += value
    if not others:
        raise ValueError(f"net {net} has no capacitance in the netlist")
    ground = sum(value for name, value in others.items() if name in GROUND)
    return sum(others.values()), ground, dict(others)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="+")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            caps = read_caps(handle)
        print(f"wire_caps: {args.netlist}")
        for net in args.nets:
            total, ground, others = net_load(caps, net)
            largest = sorted(others.items(), key=lambda item: -item[1])[:3]
            shares = ", ".join(f"{name} {value:.2f}" for name, value in largest)
            print(f"{net}_wire_ff = {total:.2f} (to ground {ground:.2f}; largest: {shares})")
    except (OSError, ValueError) as error:
        print(f"wire_caps: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
