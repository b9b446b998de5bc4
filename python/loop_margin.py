# ------------------------------------------------------------------------------
# loop_margin.py  phase and gain margins of the held-assembly loops
# ------------------------------------------------------------------------------
import argparse
import math
import os
import sys
import warnings

import numpy as np

from ppp_meas import MeasureError

# loop names as the hloops deck writes them (loop_NAME.txt)
LOOPS = ("main", "cmfb", "az_c", "azcm_c", "intdm_a", "intdm_b",
         "intcm_a", "intcm_b", "intcm_c", "boostp_a", "boostn_a", "boostp_b", "boostn_b",
         "boostp_c", "boostn_c")
F_TOP = 50e6
MIN_ROWS = 40


def load(path):
    """Frequency and complex T from a wrdata file of one complex vector."""
    if not os.path.isfile(path):
        raise MeasureError(f"no loop file {path}")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as exc:
        raise MeasureError(f"{path}: unreadable: {exc}") from exc
    if data.shape[1] != 3 or data.shape[0] < MIN_ROWS:
        raise MeasureError(f"{path}: needs 3 columns and {MIN_ROWS} rows or more, "
                           f"has {data.shape[1]} and {data.shape[0]}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds a value that is not finite")
    f = data[:, 0]
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise MeasureError(f"{path}: frequencies must be positive and rising")
    if f[-1] < F_TOP * (1 - 1e-6):
        raise MeasureError(f"{path}: sweep ends at {f[-1]:.4g} Hz, below {F_TOP:.4g} Hz")
    t = data[:, 1] + 1j * data[:, 2]
    if np.any(t == 0):
        raise MeasureError(f"{path}: T is exactly zero at some frequency")
    return f, t


def _interp(x0, x1, y0, y1, x):
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def margins(f, t):
    """Worst phase margin over the 0 dB crossings and smallest gain margin over the
    -180 deg crossings (any odd multiple of 180 deg) of T(f), with T > 0 meaning
    negative feedback. Returns a dict; raises MeasureError if |T| never crosses 0 dB."""
    logf = np.log10(f)
    mag = 20 * np.log10(np.abs(t))
    phase = np.degrees(np.unwrap(np.angle(t)))
    phase -= 360 * math.ceil((phase[0] - 180) / 360)

    # 0 dB crossings
    above = mag >= 0
    cross = np.nonzero(above[:-1] != above[1:])[0]
    if cross.size == 0:
        side = "above" if above[0] else "below"
        raise MeasureError(f"|T| stays {side} 0 dB from {f[0]:.3g} to {f[-1]:.3g} Hz")
    pm_list = []
    for i in cross:
        x = _interp(mag[i], mag[i + 1], logf[i], logf[i + 1], 0.0)
        ph = _interp(logf[i], logf[i + 1], phase[i], phase[i + 1], x)
        pm = (180 + ph + 180) % 360 - 180
        pm_list.append((pm, 10 ** x))
    pm, fc = min(pm_list)

    # -180 deg crossings
    # A crossing where |T| > 1 is a conditional one: the margin there is how far the
    # gain may fall, so the distance from 0 dB is taken either way.
    turn = np.floor((phase + 180) / 360)
    flips = np.nonzero(turn[:-1] != turn[1:])[0]
    gm_list = []
    for i in flips:
        target = 360 * max(turn[i], turn[i + 1]) - 180
        x = _interp(phase[i], phase[i + 1], logf[i], logf[i + 1], target)
        level = _interp(logf[i], logf[i + 1], mag[i], mag[i + 1], x)
        gm_list.append((abs(level), 10 ** x, level > 0))
    if gm_list:
        gm, fgm, _ = min(gm_list)
    else:
        # no crossing in the sweep: the attenuation at its top is what is known
        gm, fgm = -mag[-1], f[-1]
    return {"pm_deg": pm, "fc_khz": fc / 1e3, "gm_db": gm, "fgm_mhz": fgm / 1e6,
            "n180": len(gm_list), "ncond": sum(g[2] for g in gm_list), "n0db": len(pm_list)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="margins of the hloops deck's loops")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--loops", default=",".join(LOOPS))
    args = parser.parse_args(argv)
    names = [n for n in args.loops.split(",") if n]
    if not names:
        print("loop_margin: no loops named", file=sys.stderr)
        return 1

    results, failed = {}, []
    for name in names:
        try:
            results[name] = margins(*load(os.path.join(args.folder, f"loop_{name}.txt")))
        except MeasureError as exc:
            failed.append(name)
            print(f"loop_margin: {name}: {exc}", file=sys.stderr)

    for name, res in results.items():
        print(f"pm_{name}_deg = {res['pm_deg']:.6g}")
        print(f"fc_{name}_khz = {res['fc_khz']:.6g}")
        print(f"gm_{name}_db = {res['gm_db']:.6g}")
        print(f"fgm_{name}_mhz = {res['fgm_mhz']:.6g}")
        print(f"n180_{name} = {res['n180']}")
        print(f"ncond_{name} = {res['ncond']}")
    if failed:
        print(f"loop_margin: no margins for {', '.join(failed)}", file=sys.stderr)
        return 1

    # summary over every loop
    print(f"pm_deg = {min(r['pm_deg'] for r in results.values()):.6g}")
    print(f"gm_db = {min(r['gm_db'] for r in results.values()):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
