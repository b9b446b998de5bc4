# ------------------------------------------------------------------------------
# az_tran_post.py  auto-zero residual figures from the az_tran records
# ------------------------------------------------------------------------------
import os
import re
import sys

import numpy as np

from ppp_meas import MeasureError, edges, settle_time, window_mean

CASES = ["ref", "cm0"]
COLUMNS = ["time", "idf", "vos", "vd", "vcm", "vicm", "amp_h", "nul_h", "sht_h", "vdd"]

# windows
SETTLE = 1.5e-6
GUARD = 50e-9
FINAL = 0.2e-6
MIN_WINDOW = 0.5e-6

# A gm this small means that the stage's current does not reach Vxp/Vxn, as when IN was
# held open and the loads read about 1e-19 A. No residual is printed then.
MIN_GM = 1e-6


def read_record(path):
    """{name: column} of a wrdata record, names in lower case without v()."""
    if not os.path.isfile(path):
        raise MeasureError(f"no record {path}")
    with open(path) as handle:
        header = handle.readline().split()
        names = [re.sub(r"^v\((\w+)\)$", r"\1", name.lower()) for name in header]
        try:
            rows = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path}: {error}") from None
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise MeasureError(f"{path}: no column for {', '.join(missing)}")
    if rows.shape[0] < 4 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: {rows.shape[1] if rows.size else 0} columns under {len(names)} names")
    if not np.all(np.isfinite(rows)) or np.any(np.diff(rows[:, 0]) <= 0):
        raise MeasureError(f"{path}: values that are not numbers, or a time that does not increase")
    return dict(zip(names, rows.T))


def value_at(t, y, when):
    if not t[0] <= when <= t[-1]:
        raise MeasureError(f"{when * 1e6:.3f} us lies outside the record")
    return float(np.interp(when, t, y))


def analyse(columns):
    """Figures of one case: gm, the residual and the AZ loop's own levels."""
    t = columns["time"]
    high = np.median(columns["vdd"]) / 2

    # phases
    amp_rise, amp_fall = edges(t, columns["amp_h"], high)
    nul_rise, nul_fall = edges(t, columns["nul_h"], high)
    sht_rise, _ = edges(t, columns["sht_h"], high)
    if len(amp_rise) < 2 or not len(amp_fall) or not len(nul_rise) or not len(sht_rise):
        raise MeasureError("the record lacks AMP before and after the auto-zero, SHT or NUL")
    nul_close = nul_rise[-1]
    nul_open = nul_fall[-1]
    amp_first, amp_last = amp_rise[0], amp_rise[-1]
    amp_leave = amp_fall[amp_fall > amp_first]
    if not (nul_close < nul_open < amp_last) or not len(amp_leave) or amp_leave[0] > nul_close:
        raise MeasureError("the phases are not in the order AMP, SHT, NUL, AMP")

    # offset step in the last AMP
    # The windows end where the source starts to move and begin SETTLE after it stops, so
    # the ramp's length is read from the record.
    vos = columns["vos"]
    before, after = value_at(t, vos, amp_last), float(vos[-1])
    step = after - before
    if abs(step) < 1e-4:
        raise MeasureError("no step of the offset source in the last AMP")
    moving = np.nonzero((t > amp_last) & (np.abs(vos - before) > 0.01 * abs(step)))[0]
    unsettled = np.nonzero(np.abs(vos - after) > 0.01 * abs(step))[0]
    step_start, step_end = t[moving[0] - 1], t[unsettled[-1] + 1]
    off_window = (amp_last + SETTLE, step_start)
    on_window = (step_end + SETTLE, t[-1])
    for start, stop in (off_window, on_window):
        if stop - start < MIN_WINDOW:
            raise MeasureError(f"the window {start * 1e6:.3f} to {stop * 1e6:.3f} us is shorter than "
                               f"{MIN_WINDOW * 1e6:g} us")

    # gm and residual
    idf = columns["idf"]
    i_off = window_mean(t, idf, *off_window)
    i_on = window_mean(t, idf, *on_window)
    dvos = window_mean(t, vos, *on_window) - window_mean(t, vos, *off_window)
    gm = (i_on - i_off) / dvos
    if not np.isfinite(gm) or gm < MIN_GM:
        raise MeasureError(f"gm reads {gm * 1e6:.3g} uS: the stage's current does not reach the loads, "
                           "or reaches them crossed")
    i_before = window_mean(t, idf, (amp_first + amp_leave[0]) / 2, amp_leave[0] - GUARD)

    # AZ loop
    vd = columns["vd"]
    vd_start = value_at(t, vd, nul_close - GUARD)
    vd_final = window_mean(t, vd, nul_open - FINAL, nul_open - GUARD)
    swing = vd_final - vd_start
    if swing == 0:
        raise MeasureError("the aux gates did not move in NUL")
    nul = (t >= nul_close) & (t <= nul_open - GUARD)
    settle = settle_time(t[nul], vd[nul], nul_close, vd_final, 0.01 * abs(swing))

    vcm = columns["vcm"]
    sht_close = sht_rise[(sht_rise > amp_leave[0]) & (sht_rise < nul_close)]
    if not len(sht_close):
        raise MeasureError("SHT does not close between AMP and NUL")
    sht = (t >= sht_close[0]) & (t <= nul_close)
    return {
        "gm_us": gm * 1e6,
        "residual_uv": i_off / gm * 1e6,
        "offset_before_mv": i_before / gm * 1e3,
        "settle_us": settle * 1e6,
        "dvaz_mv": swing * 1e3,
        "stage_cm": value_at(t, vcm, nul_open - GUARD),
        "shtcm_min": float(np.min(vcm[sht])),
        "shtcm_max": float(np.max(vcm[sht])),
        "opencm": value_at(t, vcm, amp_last - GUARD),
        "int_cm": value_at(t, columns["vicm"], nul_open - GUARD),
    }


def figures(folder):
    found = {case: analyse(read_record(os.path.join(folder, f"az_tran_{case}.dat"))) for case in CASES}
    result = {f"az_{name}_{case}": value for case in CASES for name, value in found[case].items()}
    result["az_residual_diff_uv"] = found["ref"]["residual_uv"] - found["cm0"]["residual_uv"]
    return result


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        result = figures(folder)
    except MeasureError as error:
        print(f"az_tran_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
