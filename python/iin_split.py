#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# iin_split.py  input current difference of a dem run, by cause
# ------------------------------------------------------------------------------
# The record must be a wrdata file of the dem transient with the columns time, i(Vinp),
# i(Vinn) and v(SYNC), unlinearized.
import sys

import numpy as np

from ppp_meas import window_mean

HALF_TICK = 312.5e-9
STEP = 20e-6
CYCLE = 6 * STEP
LEAD = 50e-9
SYNC_LEVEL = 0.9

CAUSES = (
    ("gate CM move, IN opens (even h0-h4)", (2, 4, 6), 0, 5),
    ("AZI closes (even h5-h7)", (2, 4, 6), 5, 8),
    ("AZI and IN open, IN closes (odd h0-h7)", (1, 3, 5), 0, 8),
)


def charge(t, y, start, stop):
    return window_mean(t, y, start, stop) * (stop - start)


def cycle_parts(t, diff, start, first_step):
    edges = dict.fromkeys((name for name, *_ in CAUSES), 0.0)
    quiet = []

    # per step: quiet current from h8 on, edge charge less that current
    for k in range(6):
        boundary = start + k * STEP
        step = (k + first_step - 1) % 6 + 1
        quiet_start = boundary + 8 * HALF_TICK - LEAD
        quiet_stop = boundary + STEP - LEAD
        level = charge(t, diff, quiet_start, quiet_stop) / (quiet_stop - quiet_start)
        quiet.append(level)
        for name, steps, first, last in CAUSES:
            if step not in steps:
                continue
            a = boundary + first * HALF_TICK - LEAD
            b = boundary + last * HALF_TICK - LEAD
            edges[name] += charge(t, diff, a, b) - level * (b - a)

    parts = {name: q / CYCLE for name, q in edges.items()}
    parts["quiet current (h8-h63)"] = float(np.mean(quiet))
    parts["total"] = charge(t, diff, start, start + CYCLE) / CYCLE
    return parts


def main(path):
    data = np.loadtxt(path, skiprows=1)
    t, iinp, iinn, sync = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
    diff = iinp - iinn

    # cycles from the third SYNC rise, as the bench measures them
    rise = np.where((sync[:-1] < SYNC_LEVEL) & (sync[1:] >= SYNC_LEVEL))[0]
    if len(rise) < 3:
        print(f"iin_split: {path} holds fewer than three SYNC rises", file=sys.stderr)
        return 1
    third = t[rise[2]]
    pos = cycle_parts(t, diff, third - CYCLE, 1)
    neg = cycle_parts(t, diff, third + STEP, 2)

    # The half-sum acts as an offset through the 1 kOhm sources, the half-difference as
    # a gain error.
    print(f"{'INP - INN (nA)':42s} {'+40 mV':>8s} {'-40 mV':>8s} {'constant':>9s} {'signal':>8s}")
    for name in pos:
        p, n = pos[name] * 1e9, neg[name] * 1e9
        print(f"{name:42s} {p:+8.2f} {n:+8.2f} {(p + n) / 2:+9.2f} {(p - n) / 2:+8.2f}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: iin_split.py WRDATA_FILE", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1]))
