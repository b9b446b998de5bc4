# ------------------------------------------------------------------------------
# plot_datasheet.py  datasheet curves from a sign-off run
# ------------------------------------------------------------------------------
"""python/plot_datasheet.py RUN DOC

RUN is a finished `signoff run signoff/skylark_trio.toml` folder (build/signoff/skylark_trio).
Draws, into DOC, offset_corners.png (offset and gain of every corner, CM and sample, from
its values.csv), held_step.png (the held state 1 step at tt) and loop_gain.png (the main loop
of held state 1 at the three corners, from the hloops bench's double injection). The plots generated here are committed.
"""
import csv
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import held_post  # noqa: E402
import loop_margin  # noqa: E402
from ppp_meas import MeasureError  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]


def rows(path, name):
    out = []
    with open(path, newline="", encoding="utf-8") as fh:
        for rec in csv.DictReader(fh):
            if rec["row"] == name:
                out.append((rec["where"], float(rec["value"])))
    if not out:
        raise MeasureError(f"{path}: no row {name}")
    return out


def plot_corners(run, doc, plt):
    values = os.path.join(run, "spec", "values.csv")
    fig, axes = plt.subplots(1, 2, figsize=(7.5, 3.2), dpi=110)
    for ax, (name, unit, limit) in zip(axes, (("offset", "uV", 50.0), ("gain", "%", 0.1))):
        data = rows(values, name)
        for i, corner in enumerate(CORNERS):
            for cm, marker in (("cmtop=0", "o"), ("cmtop=1", "s")):
                y = [v for w, v in data if w.startswith(corner + " ") and cm in w]
                ax.plot([i + (0.1 if cm.endswith("1") else -0.1)] * len(y), y, marker, markersize=4,
                        color=f"C{i}", fillstyle="full" if cm.endswith("0") else "none")
        for lim in (limit, -limit):
            ax.axhline(lim, color="grey", linestyle="--", linewidth=0.8)
        ax.set_xticks(range(len(CORNERS)), CORNERS)
        ax.set_ylabel(f"{name} ({unit})")
        ax.grid(True, linewidth=0.3)
    axes[0].set_title("offset (filled: CM 0, open: CM top)", fontsize=9)
    axes[1].set_title("gain error (extracted core, three samples)", fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join(doc, "offset_corners.png"))


def plot_held(run, doc, plt):
    path = os.path.join(run, "spec", "held", "tt_state_1", "held_wave.txt")
    t, vo, fb, fbs, vin = held_post.load(path)

    fig, ax = plt.subplots(figsize=(5.5, 3.2), dpi=110)
    sel = (t > held_post.T_ENTER - 5e-6) & (t < held_post.T_ENTER + 60e-6)
    ax.plot((t[sel] - held_post.T_ENTER) * 1e6, vo[sel], linewidth=1)
    ax.set_xlabel("time from TEST rising (us)")
    ax.set_ylabel("OUT - REF (V)")
    ax.set_title("Held state 1 entered with a -40 to +40 mV step (tt, extracted core)", fontsize=9)
    ax.grid(True, linewidth=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(doc, "held_step.png"))


def plot_loop(run, doc, plt):
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(5.5, 4.2), dpi=110, sharex=True)
    for corner in CORNERS:
        f, loop = loop_margin.load(os.path.join(run, "spec", "hloops", corner, "loop_main.txt"))
        pm = loop_margin.margins(f, loop)["pm_deg"]
        phase = np.degrees(np.unwrap(np.angle(loop)))
        phase -= 360 * np.ceil((phase[0] - 180) / 360)
        a1.semilogx(f, 20 * np.log10(np.abs(loop)), linewidth=1, label=f"{corner}, {pm:.1f} deg")
        a2.semilogx(f, phase, linewidth=1)
    a1.axhline(0, color="grey", linewidth=0.8)
    a1.set_ylabel("|T| (dB)")
    a1.set_title("Main loop gain, held state 1 (extracted core, double injection at FB)", fontsize=9)
    a1.legend(fontsize=7)
    a2.axhline(-180, color="grey", linewidth=0.8)
    a2.set_ylabel("phase (deg)")
    a2.set_xlabel("frequency (Hz)")
    for a in (a1, a2):
        a.grid(True, which="both", linewidth=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(doc, "loop_gain.png"))


def main(argv):
    if len(argv) != 3:
        print("usage: plot_datasheet.py RUN DOC", file=sys.stderr)
        return 2
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    run, doc = argv[1], argv[2]
    try:
        plot_corners(run, doc, plt)
        plot_held(run, doc, plt)
        plot_loop(run, doc, plt)
    except (MeasureError, OSError, KeyError, ValueError) as exc:
        print(f"plot_datasheet: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
