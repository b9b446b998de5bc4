#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# coupling.py  switch-control coupling imbalance on auto-zero pairs
# ------------------------------------------------------------------------------
import os
import re
import sys

STAGES = ("a", "b", "c")
PAIRS = [(f"izp_{s}", f"izn_{s}") for s in STAGES] + [(f"op_{s}", f"on_{s}") for s in STAGES]
CONTROL = re.compile(r"^(in|fbk|azi|azf|amp|sht|nul)_[abc]_hb?$")
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnum])?f?$")


class NetlistError(Exception):
    pass


def parse_value(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise NetlistError(f"capacitor value '{text}' does not parse")
    value = float(match.group(1))
    suffix = match.group(2)
    if suffix == "meg":
        return value * 1e6
    return value * SCALE.get(suffix, 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing before it")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_capacitors(text):
    """Sum of capacitance between each pair of nets, in farads, keyed by a sorted tuple."""
    coupling = {}
    nets = set()
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0].startswith("."):
            if words[0] == ".subckt":
                nets.update(words[2:])
            continue
        if words[0].startswith("c"):
            if len(words) < 4:
                raise NetlistError(f"capacitor line too short: '{line}'")
            a, b = words[1], words[2]
            key = tuple(sorted((a, b)))
            coupling[key] = coupling.get(key, 0.0) + parse_value(words[3])
            nets.update((a, b))
        else:
            nets.update(w for w in words[1:] if "=" not in w)
    if not coupling:
        raise NetlistError("no capacitors: not an extracted netlist")
    return coupling, nets


def worst_imbalance(text):
    """(imbalance in fF, control net, pair) with the largest |C(ctl, p) - C(ctl, n)|."""
    coupling, nets = read_capacitors(text)
    missing = [net for pair in PAIRS for net in pair if net not in nets]
    if missing:
        raise NetlistError("pair nets not in the netlist: " + " ".join(missing))
    controls = sorted(net for net in nets if CONTROL.match(net))
    if len(controls) != 42:
        raise NetlistError(f"expected 42 switch-control nets, found {len(controls)}")
    worst = (-1.0, None, None)
    for control in controls:
        for p, n in PAIRS:
            cp = coupling.get(tuple(sorted((control, p))), 0.0)
            cn = coupling.get(tuple(sorted((control, n))), 0.0)
            imbalance = abs(cp - cn) * 1e15
            if imbalance > worst[0]:
                worst = (imbalance, control, (p, n))
    return worst


def main():
    path = os.environ.get("SIGNOFF_NETLIST") or (sys.argv[1] if len(sys.argv) > 1 else "")
    if not path:
        print("coupling: no netlist (SIGNOFF_NETLIST unset)", file=sys.stderr)
        return 2
    try:
        with open(path) as handle:
            text = handle.read()
        imbalance, control, pair = worst_imbalance(text)
    except (OSError, NetlistError) as exc:
        print(f"coupling: {exc}", file=sys.stderr)
        return 1
    print(f"worst pair {pair[0]}/{pair[1]} against {control}")
    print(f"imbalance_ff = {imbalance:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
