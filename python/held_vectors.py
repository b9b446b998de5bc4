# ------------------------------------------------------------------------------
# held_vectors.py  held-state phase vectors from the RTL
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys

NAMES = ["sync", "pho", "phd"] + [f"{p}_{s}" for s in "abc" for p in ["in", "fbk", "azi", "azf", "amp", "sht", "nul"]]
ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
SOURCES = ["rtl/ppp_seq.sv", "rtl/ppp_seq_cosim.sv", "tb/ppp_seq_held.sv"]


def parse(text):
    """{ts: {phase: 0/1}} from the lines 'held TS BITS' (most significant bit first)."""
    found = {}
    for ts, bits in re.findall(r"(?m)^held (\S+) (\S+)\s*$", text):
        if not re.fullmatch(r"[0-7]", ts) or not re.fullmatch(r"[01]{24}", bits):
            raise ValueError(f"garbled held vector: held {ts} {bits}")
        found[int(ts)] = dict(zip(NAMES, map(int, bits)))
    if missing := sorted(set(range(8)) - set(found)):
        raise ValueError(f"no held vector for TS = {missing}")
    for ts in (0, 7):
        if found[ts] != found[1]:
            raise ValueError(f"TS = {ts} does not hold state 1")
    return found


def deck(state, levels):
    lines = [f"* Held state {state} of ppp_seq (rtl/ppp_seq.sv in test mode, TS = {state}), written by",
             "* python/held_vectors.py: the 23 1.8 V phases as DC sources on nodes named as",
             "* ppp_analog's phase ports, and SYNC as a parameter.",
             f".param held_state = {state} held_sync = {levels['sync']}"]
    for name in NAMES[1:]:
        lines.append(f"Vheld_{name} {name} 0 {'{dvdd}' if levels[name] else '0'}")
    return "\n".join(lines) + "\n"


def simulate(folder):
    os.makedirs(folder, exist_ok=True)
    image = os.path.join(folder, "ppp_seq_held.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", image, *(os.path.join(ROOT, s) for s in SOURCES)], check=True)
    return subprocess.run(["vvp", "-n", image], check=True, capture_output=True, text=True).stdout


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.path.join(ROOT, "build", "held")
    vectors = parse(simulate(folder))
    for state in range(1, 7):
        with open(os.path.join(folder, f"state_{state}.spice"), "w") as handle:
            handle.write(deck(state, vectors[state]))
        print(f"state_{state} = " + "".join(str(vectors[state][n]) for n in NAMES))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
