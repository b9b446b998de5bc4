# ------------------------------------------------------------------------------
# testmode_post.py  held gain of one state from its run
# ------------------------------------------------------------------------------
import os
import re
import sys

import numpy as np

import ppp_meas
from ppp_meas import MeasureError

DECK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "testmode.sp")
EVENTS = ("tent", "tpos", "tneg", "tend")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "": 1.0}

VIN = 0.04                # input level of each reading
WINDOW = 10e-6            # 16 clock periods
GUARD = 1e-6              # window ends this long before the next step
DRIFT_MAX = 20e-6         # between a window and the one before it
VIN_TOL = 1e-6
WAIT_MIN = 100e-6         # entry to first reading step
HOLD_MAX = 1e-3           # entry to last reading
POINTS_MIN = 10


# ------------------------------------------------------------------------------
# inputs
# ------------------------------------------------------------------------------

def read_events(path=DECK):
    """The deck's event times in s: {tent, tpos, tneg, tend}."""
    if not os.path.isfile(path):
        raise MeasureError(f"no deck {path}")
    found = {}
    for line in open(path):
        name = re.match(r"\.param\s+(\w+)\s*=", line.strip(), re.IGNORECASE)
        if not name or name.group(1).lower() not in EVENTS:
            continue
        match = re.fullmatch(r"\.param\s+\w+\s*=\s*([0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumk]?)",
                             line.strip(), re.IGNORECASE)
        if not match:
            raise MeasureError(f"{path}: unreadable line: {line.strip()}")
        found[name.group(1).lower()] = float(match.group(1)) * SCALE[match.group(2).lower()]
    missing = [name for name in EVENTS if name not in found]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    tent, tpos, tneg, tend = (found[name] for name in EVENTS)
    if not tent < tpos < tneg < tend:
        raise MeasureError(f"{path}: events out of order")
    if tpos - tent < WAIT_MIN - 1e-9 or tend - tent > HOLD_MAX + 1e-9:
        raise MeasureError(f"{path}: readings must start 100 us or more after entry and end within 1 ms")
    return found


def load(path):
    """time, OUT-REF and the input from the deck's wrdata file."""
    if not os.path.isfile(path):
        raise MeasureError(f"no waveform file {path}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as exc:
        raise MeasureError(f"unreadable waveform file: {exc}") from None
    if data.shape[1] != 3 or data.shape[0] < 100:
        raise MeasureError("waveform file must have 3 columns and 100 rows or more")
    if not np.all(np.isfinite(data)):
        raise MeasureError("waveform file holds a value that is not finite")
    # ngspice repeats a time point at breakpoints: keep the last value of each
    t = data[:, 0]
    keep = np.concatenate((np.diff(t) > 0, [True]))
    return data[keep].T


# ------------------------------------------------------------------------------
# measurement
# ------------------------------------------------------------------------------

def window_mean(t, y, start, stop):
    return ppp_meas.window_mean(t, y, start, stop, POINTS_MIN)


def reading(t, vo, vd, end, level):
    """OUT-REF over the window that ends GUARD before `end`, and its drift from the window before."""
    stop = end - GUARD
    out = window_mean(t, vo, stop - WINDOW, stop)
    before = window_mean(t, vo, stop - 2 * WINDOW, stop - WINDOW)
    vin = window_mean(t, vd, stop - WINDOW, stop)
    if abs(vin - level) > VIN_TOL:
        raise MeasureError(f"input reads {vin * 1e3:.4f} mV, not {level * 1e3:g} mV, before {end * 1e6:.0f} us")
    return out, out - before


def measure(t, vo, vd, events):
    if t[-1] < events["tend"] - 1e-9:
        raise MeasureError(f"run ends at {t[-1] * 1e6:.1f} us, before {events['tend'] * 1e6:.0f} us")
    out_pos, drift_pos = reading(t, vo, vd, events["tneg"], VIN)
    out_neg, drift_neg = reading(t, vo, vd, events["tend"], -VIN)
    drift = max(abs(drift_pos), abs(drift_neg))
    if drift > DRIFT_MAX:
        raise MeasureError(f"OUT still moves by {drift * 1e6:.1f} uV in 10 us: not settled")
    return {
        "gain_vv": (out_pos - out_neg) / (2 * VIN),
        "outp_v": out_pos,
        "outn_v": out_neg,
        "drift_uv": drift * 1e6,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        result = measure(*load(os.path.join(folder, "testmode_wave.txt")), read_events())
    except MeasureError as exc:
        print(f"testmode_post: {exc}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.8g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
