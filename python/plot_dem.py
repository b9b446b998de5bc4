# ------------------------------------------------------------------------------
# plot_dem.py  OUT and FB over a measured DEM cycle
# ------------------------------------------------------------------------------
"""Usage: python plot_dem.py SIM_FOLDER OUT.png NETLIST

SIM_FOLDER is a `signoff sim ... dem` output folder holding one run; NETLIST names what
was simulated (schematic, or extracted core) for the title.
"""
import glob
import os
import sys

import numpy as np

from ppp_meas import MeasureError, dem_line, read_figures


def find_run(folder):
    logs = sorted(glob.glob(os.path.join(folder, "spec", "dem", "*", "run.log")))
    if len(logs) != 1:
        raise MeasureError(f"expected one dem run under {folder}, found {len(logs)}")
    return os.path.dirname(logs[0])


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        run = find_run(argv[1])
        with open(os.path.join(run, "run.log"), encoding="utf-8", errors="replace") as fh:
            fig = read_figures(fh.read(), ["fbp_v", "fbn_v", "outp_v", "outn_v", "vin_v",
                                           "cycle2_start_us", "cycle3_start_us"])
        res = dem_line(fig["fbp_v"], fig["fbn_v"], fig["outp_v"], fig["outn_v"], fig["vin_v"])
        data = np.loadtxt(os.path.join(run, "dem_wave.txt"), skiprows=1)
    except (MeasureError, OSError, ValueError) as exc:
        print(f"plot_dem: {exc}", file=sys.stderr)
        return 1
    print(f"offset_uv = {res['offset_uv']:.4g}")
    print(f"gain_vv = {res['gain_vv']:.6g}")
    print(f"gain_err_pct = {res['gain_err_pct']:.4g}")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t, out, fb, ref = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
    t0, t1 = fig["cycle2_start_us"] * 1e-6, fig["cycle3_start_us"] * 1e-6
    sel = (t >= t0) & (t <= t1)
    tt = (t[sel] - t0) * 1e6
    fig_, ax = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    ax[0].plot(tt, (out[sel] - ref[sel]) * 1e3, lw=0.8)
    ax[0].set_ylabel("OUT-REF (mV)")
    ax[1].plot(tt, (fb[sel] - ref[sel]) * 1e3, lw=0.8, color="C1")
    ax[1].set_ylabel("FB-REF (mV)")
    ax[1].set_xlabel("time in the DEM cycle (us), input +40 mV")
    for a in ax:
        for k in range(1, 6):
            a.axvline(20 * k, color="0.8", lw=0.5)
        a.grid(alpha=0.3)
    condition = os.path.basename(run).replace("_", " ")
    fig_.suptitle(f"skylark-trio, {argv[3]}, {condition}: gain {res['gain_vv']:.4f} V/V, "
                  f"offset {res['offset_uv']:.1f} uV", fontsize=9)
    fig_.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(argv[2])), exist_ok=True)
    fig_.savefig(argv[2], dpi=90)
    print(f"plot: {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
