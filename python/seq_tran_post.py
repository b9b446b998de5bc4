# ------------------------------------------------------------------------------
# seq_tran_post.py  sequence figures from the seq_tran bench's 5 V phases
# ------------------------------------------------------------------------------
import os
import re
import sys

import numpy as np

from ppp_meas import edges

STAGE_PHASES = ["in", "fbk", "azi", "azf", "amp", "sht", "nul"]
PHASES = ["pho", "phd"] + [f"{p}_{s}" for s in "abc" for p in STAGE_PHASES]

# roles of stages a, b, c in steps 1 to 6
ROLES = [("in", "fb", "azf"), ("in", "azi", "fb"), ("azf", "in", "fb"),
         ("fb", "in", "azi"), ("fb", "azf", "in"), ("azi", "fb", "in")]
CLOSED = {"in": {"in", "amp"}, "fb": {"fbk", "amp"}, "azf": {"azf", "nul"}, "azi": {"azi", "nul"}}


def expected(step):
    """The 23 phases and SYNC at mid-step of step 1..6, as a dict of 0/1."""
    levels = {"pho": 1, "phd": 0, "sync": int(step == 1)}
    for stage, role in zip("abc", ROLES[step - 1]):
        for p in STAGE_PHASES:
            levels[f"{p}_{stage}"] = int(p in CLOSED[role])
    return levels


def read_table(path):
    """(names, rows) of a wrdata file; names in lower case, with the node path stripped."""
    with open(path) as handle:
        header = handle.readline().split()
        if not header or header[0].lower() != "time":
            raise ValueError(f"{path}: no header of vector names")
        names = [re.sub(r"^v\((?:.*\.)?(\w+?)(?:_h)?\)$", r"\1", name.lower()) for name in header]
        rows = np.loadtxt(handle, ndmin=2)
    if rows.shape[0] < 2 or rows.shape[1] != len(names):
        raise ValueError(f"{path}: {rows.shape[1] if rows.size else 0} columns under {len(names)} names")
    if not np.all(np.isfinite(rows)) or np.any(np.diff(rows[:, 0]) <= 0):
        raise ValueError(f"{path}: values that are not numbers, or a time that does not increase")
    return names, rows


def spans(t, v, threshold):
    """(rise, fall) times of complete high pulses."""
    rise, fall = edges(t, v, threshold)
    return [(r, f) for r in rise for f in fall[fall > r][:1]]


def pulses(t, v, threshold):
    """Durations of complete high pulses."""
    return [f - r for r, f in spans(t, v, threshold)]


def analyse(names, rows, dvdd=1.8):
    columns = dict(zip(names, rows.T))
    missing = [name for name in ["vdd", "sync", *PHASES] if name not in columns]
    if missing:
        raise ValueError(f"no column for {', '.join(missing)}")
    # a 5 V phase is closed above VDD/2, SYNC high above DVDD/2
    t = columns["time"]
    vth = np.median(columns["vdd"]) / 2
    level = {name: columns[name] > vth for name in PHASES} | {"sync": columns["sync"] > dvdd / 2}

    pho_rise, pho_fall = edges(t, columns["pho"], vth)
    if len(pho_fall) < 2:
        raise ValueError("fewer than two boundaries (PHO never opened twice)")
    dead = [r - f for f in pho_fall for r in pho_rise[pho_rise > f][:1]]

    # Only an auto-zero stage's SHT counts, the pulse that ends with AZI or AZF closed. A
    # stage entering a working role also shorts its outputs for a half tick.
    sht = []
    for s in "abc":
        for r, f in spans(t, columns[f"sht_{s}"], vth):
            i = min(int(np.searchsorted(t, f)), len(t) - 1)
            if level[f"azi_{s}"][i] or level[f"azf_{s}"][i]:
                sht.append(f - r)
    nul = [d for s in "abc" for d in pulses(t, columns[f"nul_{s}"], vth)]
    # from each NUL opening to the next PHO opening
    gaps = [f - n for s in "abc" for n in edges(t, columns[f"nul_{s}"], vth)[1] for f in pho_fall[pho_fall > n][:1]]

    # steps at mid-step
    # Step 1 runs from the reset's release to the first boundary, and each PHO opening
    # starts the next step. Every step whose middle lies in the record is checked.
    errors, steps = 0, 0
    marks = [(pho_fall[0] - 10e-6, 1)] + [(f + 10e-6, (k + 1) % 6 + 1) for k, f in enumerate(pho_fall)]
    for when, step in marks:
        if when <= t[0] or when >= t[-1]:
            continue
        i = int(np.searchsorted(t, when))
        errors += sum(int(level[name][i]) != want for name, want in expected(step).items())
        steps += 1

    # overlaps
    # SHT with the outputs on X1/X2 counts only while PHO is closed. In the dead band the
    # output stage holds OUT and PHD shorts X1-X2, and a stage joining X at h3 releases
    # its SHT on the same half tick, so the edges' skew may overlap there.
    bad = np.zeros(len(t), dtype=bool)
    for s in "abc":
        gates = sum(level[f"{p}_{s}"].astype(int) for p in ("in", "fbk", "azi", "azf"))
        amp, sh, nu = level[f"amp_{s}"], level[f"sht_{s}"], level[f"nul_{s}"]
        joined = amp & (level[f"in_{s}"] | level[f"fbk_{s}"])
        bad |= (gates > 1) | (amp & nu) | (joined & sh & level["pho"]) | (sh & nu)
    overlaps = int(np.count_nonzero(bad[1:] & ~bad[:-1]) + bad[0])

    if not (dead and sht and nul and gaps):
        raise ValueError("no complete dead band, auto-zero SHT pulse, NUL pulse or NUL-to-boundary gap")
    return {"dead_band_us": max(dead) * 1e6, "min_dead_band_us": min(dead) * 1e6,
            "min_sht_us": min(sht) * 1e6, "min_nul_us": min(nul) * 1e6,
            "min_nul_gap_us": min(gaps) * 1e6,
            "steps": steps, "seq_errors": errors, "overlap_errors": overlaps}


def run_seconds(log):
    """ngspice's total analysis time from its log (rusage totaltime), or None."""
    if not os.path.exists(log):
        return None
    found = re.findall(r"Total analysis time \(seconds\) = (\S+)", open(log, errors="replace").read())
    return float(found[-1]) if found else None


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[1] if len(argv) > 1 else os.path.join(folder, "seq_tran.dat")
    figures = analyse(*read_table(path), dvdd=float(os.environ.get("SIGNOFF_DVDD", 1.8)))
    seconds = run_seconds(os.path.join(os.path.dirname(path), "run.log"))
    if seconds is not None:
        figures["run_s"] = seconds
    # run_s is ngspice's total analysis time, when run.log is there
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
