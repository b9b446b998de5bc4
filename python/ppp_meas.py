# ------------------------------------------------------------------------------
# ppp_meas.py  measurement helpers of the benches
# ------------------------------------------------------------------------------
"""Every helper raises MeasureError on input it cannot judge (a missing or garbled figure,
a non-finite sample, a window with no data), and none returns a default in place of a
measurement."""
import math
import os
import re

import numpy as np


class MeasureError(Exception):
    """The measurement can't be made from what was given."""


_FIG = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_figures(text, names):
    """Return {name: float} for each name in `names`, from "name = number" lines.

    A name that is missing, printed twice with different values, or whose value does not
    parse as a finite float raises MeasureError.
    """
    found = {}
    for line in text.splitlines():
        m = _FIG.match(line)
        if not m or m.group(1) not in names:
            continue
        name, raw = m.group(1), m.group(2)
        try:
            value = float(raw)
        except ValueError as exc:
            raise MeasureError(f"{name}: '{raw}' is not a number") from exc
        if not math.isfinite(value):
            raise MeasureError(f"{name}: {raw} is not finite")
        if name in found and found[name] != value:
            raise MeasureError(f"{name}: printed twice, {found[name]} and {value}")
        found[name] = value
    missing = [n for n in names if n not in found]
    if missing:
        raise MeasureError("missing figures: " + ", ".join(missing))
    return found


def run_log(env=os.environ):
    """The text of the run's log in $SIGNOFF_DIR (where signoff's post scripts start)."""
    folder = env.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    path = os.path.join(folder, "run.log")
    if not os.path.isfile(path):
        raise MeasureError(f"no run log at {path}")
    with open(path, encoding="utf-8", errors="replace") as fh:
        return fh.read()


def dem_line(fb_pos, fb_neg, out_pos, out_neg, vin):
    """Offset and gain of the DEM-cycle averages at +vin and -vin (design review F3).

    fb_* and out_* are the cycle averages of FB-REF and OUT-REF (V) with the input at
    +vin and -vin. The line through the two points gives:
      offset_uv     intercept of OUT-REF over the gain, input-referred, in uV;
      offset_fb_uv  intercept of FB-REF (already input-referred), in uV;
      gain_err_pct  FB slope less one, in %;
      gain_vv       OUT slope, in V/V.
    """
    vals = (fb_pos, fb_neg, out_pos, out_neg, vin)
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in vals):
        raise MeasureError("dem_line needs five finite numbers")
    if vin <= 0:
        raise MeasureError("vin must be positive")
    fb_slope = (fb_pos - fb_neg) / (2.0 * vin)
    gain_vv = (out_pos - out_neg) / (2.0 * vin)
    if gain_vv == 0:
        raise MeasureError("no gain: the two OUT averages are equal")
    return {
        "offset_uv": (out_pos + out_neg) / 2.0 / gain_vv * 1e6,
        "offset_fb_uv": (fb_pos + fb_neg) / 2.0 * 1e6,
        "gain_err_pct": (fb_slope - 1.0) * 100.0,
        "gain_vv": gain_vv,
    }


def _clean(t, y):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or t.size < 4:
        raise MeasureError("time and value must be equal 1-D arrays of 4 or more samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise MeasureError("non-finite sample")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    return t, y


def edges(t, v, threshold):
    """(rising times, falling times), each interpolated between the samples around it."""
    above = v > threshold
    k = np.nonzero(above[1:] != above[:-1])[0]
    times = t[k] + (threshold - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
    return times[above[k + 1]], times[~above[k + 1]]


def window_mean(t, y, start, stop, min_points=0):
    """Time average of y over [start, stop], trapezoidal between the time points, with its
    ends interpolated. Raises MeasureError for a window outside the data or holding fewer
    than min_points samples."""
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window {start * 1e6:.3f} to {stop * 1e6:.3f} us lies outside the record")
    inside = (t > start) & (t < stop)
    if inside.sum() < min_points:
        raise MeasureError(f"too few points from {start * 1e6:.1f} to {stop * 1e6:.1f} us")
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(times, t, y)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (stop - start))


def read_record(path, names, min_rows=100):
    """Columns of a wrdata file as arrays, time first, checked against the header's names
    (case and spaces ignored). A time point that ngspice repeats at a breakpoint keeps its
    last sample."""
    if not os.path.isfile(path):
        raise MeasureError(f"no waveform file {path}")
    with open(path, encoding="utf-8", errors="replace") as fh:
        header = fh.readline().lower().split()
    if header != [n.lower() for n in names]:
        raise MeasureError(f"{path}: columns {header}, expected {list(names)}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as exc:
        raise MeasureError(f"{path}: unreadable: {exc}") from exc
    if data.shape[1] != len(names) or data.shape[0] < min_rows:
        raise MeasureError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, expected "
                           f"{min_rows} or more of {len(names)}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite sample")
    data = data[np.concatenate((np.diff(data[:, 0]) > 0, [True]))]
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return data.T


def step_means(t, y, start, count, step, settled, guard=0.0, min_points=20):
    """(whole, settled): arrays of the time average of y over each of `count` steps of length
    `step` from start, and over the `settled` seconds that end `guard` before each step's
    end."""
    if not (settled > 0 and guard >= 0 and settled + guard <= step):
        raise MeasureError("the settled part must lie inside the step")
    whole, late = [], []
    for k in range(count):
        stop = start + (k + 1) * step
        whole.append(window_mean(t, y, stop - step, stop, min_points))
        late.append(window_mean(t, y, stop - guard - settled, stop - guard, min_points))
    return np.array(whole), np.array(late)


def sync_grid_error(t, sync, start, numbers, step, threshold):
    """Largest distance (s) between a SYNC edge and the step boundary it belongs to, for the
    steps `numbers` (1 to 6) laid end to end from start, SYNC high in step 1 only.

    Every boundary inside the record where SYNC must change needs an edge of that direction
    within half a step, and no other edge may lie within the span. Raises MeasureError if
    not, so a boundary taken one step off, or SYNC's edge taken as the wrong step, fails.
    """
    rises, falls = edges(t, sync, threshold)
    before = (numbers[0] - 2) % 6 + 1
    after = numbers[-1] % 6 + 1
    sequence = [before] + list(numbers) + [after]
    low, high = start - step / 2, min(start + (len(numbers) + 0.5) * step, t[-1])
    worst = 0.0
    for found, rising in ((rises, True), (falls, False)):
        due = [start + k * step for k in range(len(numbers) + 1)
               if (sequence[k + 1] == 1, sequence[k] == 1) == (rising, not rising)
               and start + k * step <= t[-1]]
        found = found[(found >= low) & (found <= high)]
        if len(found) != len(due):
            kind = "rising" if rising else "falling"
            raise MeasureError(f"{len(found)} {kind} SYNC edges from {low * 1e6:.2f} to "
                               f"{high * 1e6:.2f} us, expected {len(due)}")
        for edge, boundary in zip(np.sort(found), due):
            if abs(edge - boundary) > step / 2:
                raise MeasureError(f"SYNC edge at {edge * 1e6:.3f} us, boundary at "
                                   f"{boundary * 1e6:.3f} us")
            worst = max(worst, abs(edge - boundary))
    return worst


def largest_step(levels):
    """The largest change, in magnitude, between consecutive levels of a cycle, the wrap from
    last to first included; returned with its sign."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size < 2 or not np.all(np.isfinite(levels)):
        raise MeasureError("levels must be two or more finite numbers")
    jumps = levels - np.roll(levels, 1)
    return float(jumps[np.argmax(np.abs(jumps))])


def settle_time(t, y, t0, final, band):
    """Time from t0 until y last leaves final +/- band (0 if it never leaves after t0).

    Raises MeasureError if y is still outside the band at its last sample (not settled)
    or if there is no sample after t0.
    """
    t, y = _clean(t, y)
    if band <= 0:
        raise MeasureError("band must be positive")
    sel = t >= t0
    if not np.any(sel):
        raise MeasureError("no sample after t0")
    ts, ys = t[sel], y[sel]
    outside = np.abs(ys - final) > band
    if outside[-1]:
        raise MeasureError("not settled by the end of the window")
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return float(ts[last + 1] - t0)


def step_spectrum(t, y, t0, t1, n=4096):
    """Spectrum of the derivative of a step response on [t0, t1] (uniformly resampled).

    Returns (f, Y) where Y is the FFT of dy/dt times dt: for a unit step the transfer
    function itself. A Hann-free, one-sided estimate; the window must hold the whole
    response (it should have settled by t1).
    """
    t, y = _clean(t, y)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError("window outside the data")
    tu = np.linspace(t0, t1, n)
    yu = np.interp(tu, t, y)
    dy = np.diff(yu)
    dt = tu[1] - tu[0]
    spec = np.fft.rfft(dy)
    f = np.fft.rfftfreq(dy.size, dt)
    return f[1:], spec[1:]


def loop_gain_pm(t, v_fwd, v_ret, t0, t1, fmax=None):
    """Phase margin (deg) and unity-gain frequency (Hz) from a series voltage injection.

    A step is injected between the loop's return side (v_ret) and its forward side
    (v_fwd); the loop gain is T = -V_ret / V_fwd (Middlebrook). Both responses are
    taken on the same window [t0, t1]. Raises MeasureError if |T| never crosses 1.
    """
    f, fwd = step_spectrum(t, v_fwd, t0, t1)
    _, ret = step_spectrum(t, v_ret, t0, t1)
    if np.any(np.abs(fwd) == 0):
        raise MeasureError("no forward response")
    T = -ret / fwd
    if fmax is not None:
        keep = f <= fmax
        f, T = f[keep], T[keep]
    mag = np.abs(T)
    cross = np.nonzero((mag[:-1] >= 1.0) & (mag[1:] < 1.0))[0]
    if cross.size == 0:
        raise MeasureError("loop gain does not cross unity in the window")
    i = cross[0]
    # log |T| against log f
    la, lb = math.log(mag[i]), math.log(mag[i + 1])
    fa, fb = math.log(f[i]), math.log(f[i + 1])
    w = la / (la - lb)
    fu = math.exp(fa + w * (fb - fa))
    ph = np.unwrap(np.angle(T))
    phase = ph[i] + w * (ph[i + 1] - ph[i])
    pm = 180.0 + math.degrees(phase)
    # folded into (-180, 180]
    pm = (pm + 180.0) % 360.0 - 180.0
    return pm, fu


def bandwidth_3db(t, vin, vout, t0, t1):
    """Closed-loop -3 dB frequency (Hz) from a step at the input: |H(f)| relative to its
    lowest-frequency value falls below 1/sqrt(2). Raises MeasureError if it never does."""
    f, xin = step_spectrum(t, vin, t0, t1)
    _, xout = step_spectrum(t, vout, t0, t1)
    if np.any(np.abs(xin) == 0):
        raise MeasureError("no input step")
    H = np.abs(xout / xin)
    ref = H[0]
    if ref <= 0:
        raise MeasureError("no output response")
    below = np.nonzero(H < ref / math.sqrt(2.0))[0]
    if below.size == 0:
        raise MeasureError("response does not fall 3 dB in the window")
    i = below[0]
    if i == 0:
        raise MeasureError("response already 3 dB down at the lowest frequency")
    a, b = H[i - 1] / ref, H[i] / ref
    target = 1.0 / math.sqrt(2.0)
    w = (a - target) / (a - b)
    return float(f[i - 1] + w * (f[i] - f[i - 1]))


def ring_amplitude(t, y, t0, t1, fmin=2e6, max_gap=60e-9):
    """Peak (same unit as y) and frequency (Hz) of y's content above fmin on [t0, t1].

    The smooth part is a fifth-order fit over the window, which follows a loop response
    whose crossover lies far below fmin; what is left, above fmin, is the ring, and its
    peak is read over the middle 80% of the window, away from the fit's ends. The window
    must be
    sampled at least every max_gap, or a ring above the sampling's Nyquist frequency
    would alias and the measurement raises MeasureError.
    """
    t, y = _clean(t, y)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError("window outside the data")
    inside = np.nonzero((t >= t0) & (t <= t1))[0]
    if inside.size < 2:
        raise MeasureError("no samples in the ring window")
    span = t[max(inside[0] - 1, 0):inside[-1] + 2]
    gap = float(np.max(np.diff(span)))
    if gap > max_gap:
        raise MeasureError(f"ring window sampled every {gap*1e9:.0f} ns, coarser than "
                           f"{max_gap*1e9:.0f} ns")

    # uniform resampling, smooth part removed
    n = int(round((t1 - t0) / 5e-9)) + 1
    tu = np.linspace(t0, t1, n)
    yu = np.interp(tu, t, y)
    x = (tu - t0) / (t1 - t0)
    rest = yu - np.polyval(np.polyfit(x, yu, 5), x)

    # only what lies above fmin
    spec = np.fft.rfft(rest)
    f = np.fft.rfftfreq(n, tu[1] - tu[0])
    spec[f < fmin] = 0.0
    ring = np.fft.irfft(spec, n)[n // 10:n - n // 10]
    peak = int(np.argmax(np.abs(spec)))
    return float(np.max(np.abs(ring))), float(f[peak])
