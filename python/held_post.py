# ------------------------------------------------------------------------------
# held_post.py  settling, phase margin and bandwidth of a held state
# ------------------------------------------------------------------------------
import os
import re
import sys

import numpy as np

from ppp_meas import (MeasureError, bandwidth_3db, loop_gain_pm, ring_amplitude, settle_time,
                      window_mean)

TIMES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "lib",
                     "held_times.spice")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "": 1.0}


def read_times(path, names=("tent", "tinj", "tbw", "tzero", "tinj2")):
    """The deck's event times (seconds) from its .param lines: {name: value}."""
    if not os.path.isfile(path):
        raise MeasureError(f"no event-time file {path}")
    found = {}
    for line in open(path):
        if not line.lower().startswith(".param"):
            continue
        m = re.fullmatch(r"\.param\s+(\w+)\s*=\s*([0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumk]?)\s*",
                         line.strip(), re.IGNORECASE)
        if not m:
            raise MeasureError(f"{path}: unreadable line: {line.strip()}")
        found[m.group(1).lower()] = float(m.group(2)) * SCALE[m.group(3).lower()]
    missing = [n for n in names if n not in found]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return found


# event times and windows
_t = read_times(TIMES)
T_ENTER, T_INJ, T_BW, T_ZERO, T_INJ2 = (_t[n] for n in ("tent", "tinj", "tbw", "tzero", "tinj2"))
T_END = T_INJ2 + 60e-6    # the deck's tran ends 60 us after tinj2
BAND = 80e-6          # 0.01% of the 0.8 V output step
WIN = 58e-6           # analysis window after each step
# ring windows inside the deck's 50 ns grid (3 us from 1.5 us before each injection):
# quiet before the injection, and after its 100 ns edge
RING_WINDOWS = ((-1.4e-6, -0.1e-6), (0.5e-6, 1.4e-6))


def load(path):
    if not os.path.isfile(path):
        raise MeasureError(f"no waveform file {path}")
    try:
        data = np.loadtxt(path, skiprows=1)
    except ValueError as exc:
        raise MeasureError(f"unreadable waveform file: {exc}") from exc
    if data.ndim != 2 or data.shape[1] != 5 or data.shape[0] < 100:
        raise MeasureError("waveform file must have 5 columns and 100 rows or more")
    # ngspice repeats a time point at breakpoints, so the last value of each is kept
    t = data[:, 0]
    keep = np.concatenate((np.diff(t) > 0, [True]))
    return data[keep].T


def step_size(t, y, t0, gap=1e-6, span=4e-6):
    """Time average of y over [t0 + gap, t0 + gap + span] less that over the same span before."""
    return window_mean(t, y, t0 + gap, t0 + gap + span) - window_mean(t, y, t0 - gap - span, t0 - gap)


def measure(t, vo, fb, fbs, vin):
    if t[-1] < T_END - 1e-6:
        raise MeasureError(f"run ends at {t[-1]*1e6:.1f} us, before {T_END*1e6:.0f} us")
    sel = (t > T_INJ - 6e-6) & (t < T_INJ - 1e-6)
    final = float(np.mean(vo[sel]))
    settle = settle_time(t[t < T_INJ - 1e-6], vo[t < T_INJ - 1e-6], T_ENTER, final, BAND)
    pm40, fu40 = loop_gain_pm(t, fbs, fb, T_INJ - 1e-6, T_INJ + WIN)
    pm0, fu0 = loop_gain_pm(t, fbs, fb, T_INJ2 - 1e-6, T_INJ2 + WIN)
    bw = bandwidth_3db(t, vin, vo, T_BW - 1e-6, T_BW + WIN)

    # A ring above 2 MHz on FB would alias into the loop-gain fits above. It is given as
    # a share of the injected step, read from the data.
    inj = abs(step_size(t, fbs - fb, T_INJ))
    if inj <= 0:
        raise MeasureError("no injection step at the FB tap")
    rings = [ring_amplitude(t, fb, t0 + a, t0 + b)
             for t0 in (T_INJ, T_INJ2) for a, b in RING_WINDOWS]
    ring, ring_f = max(rings)
    # pm_deg is the lower of the margins at +40 mV and at 0 mV
    return {
        "settle_us": settle * 1e6,
        "pm40_deg": pm40,
        "pm0_deg": pm0,
        "pm_deg": min(pm40, pm0),
        "ugf_khz": max(fu40, fu0) / 1e3,
        "bw_khz": bw / 1e3,
        "ring_pct": 100 * ring / inj,
        "ring_mhz": ring_f / 1e6,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        res = measure(*load(os.path.join(folder, "held_wave.txt")))
    except MeasureError as exc:
        print(f"held_post: {exc}", file=sys.stderr)
        return 1
    for k, v in res.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
