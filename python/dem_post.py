# ------------------------------------------------------------------------------
# dem_post.py  offset, gain, step averages and ripple of the dem bench
# ------------------------------------------------------------------------------
import os
import sys

import numpy as np

from ppp_meas import (MeasureError, dem_line, largest_step, read_figures, read_record, run_log,
                      step_means, sync_grid_error)

STEP = 20e-6
STEPS = 6
SYNC_LEVEL = 0.9
RECORD = ("time", "vfb", "vout", "v(sync)")

# The sequencer's events land on the solver's time points, up to one 100 ns step late, so
# SYNC and the boundaries sit up to about 100 ns off the 20 us grid from the cycle start.
# The tolerance stays below a half tick, so a grid a step or a half tick off still fails.
GRID_TOLERANCE = 250e-9

# OUT recovers with about 2 us after the dead band (up to 2.5 us), so the settled part
# starts 11.8 us into the step. It ends 0.2 us early, to keep the next boundary's first
# event out of it wherever that event lands.
SETTLED = 8e-6
GUARD = 0.2e-6


def cycle_steps(t, fb, out, sync, start, first):
    """{step number: (fb whole, fb settled, out whole, out settled)} of the six steps from
    start, the first of them numbered `first`."""
    numbers = [(first - 1 + k) % STEPS + 1 for k in range(STEPS)]
    grid = sync_grid_error(t, sync, start, numbers, STEP, SYNC_LEVEL)
    if grid > GRID_TOLERANCE:
        raise MeasureError(f"SYNC edges lie {grid * 1e9:.0f} ns off the 20 us grid from "
                           f"{start * 1e6:.3f} us")
    fb_whole, fb_late = step_means(t, fb, start, STEPS, STEP, SETTLED, GUARD)
    out_whole, out_late = step_means(t, out, start, STEPS, STEP, SETTLED, GUARD)
    steps = {n: (fb_whole[k], fb_late[k], out_whole[k], out_late[k]) for k, n in enumerate(numbers)}
    return steps, grid


def measure(t, fb, out, sync, cycle2, cycle3, vin):
    """Step figures of the +vin cycle from cycle2 and the -vin cycle from cycle3 + STEP."""
    pos, grid_pos = cycle_steps(t, fb, out, sync, cycle2, 1)
    neg, grid_neg = cycle_steps(t, fb, out, sync, cycle3 + STEP, 2)
    res = {}
    for sign, steps in (("p", pos), ("n", neg)):
        for n in range(1, STEPS + 1):
            fb_whole, fb_late, out_whole, out_late = steps[n]
            res[f"fb{sign}_step{n}_v"] = fb_whole
            res[f"fb{sign}_step{n}_settled_v"] = fb_late
            res[f"out{sign}_step{n}_v"] = out_whole
            res[f"out{sign}_step{n}_settled_v"] = out_late

    # boundary loss on the half-difference, so that the offset cancels as in the gain
    losses = []
    for n in range(1, STEPS + 1):
        whole = (pos[n][0] - neg[n][0]) / 2
        late = (pos[n][1] - neg[n][1]) / 2
        if late == 0:
            raise MeasureError(f"step {n}: no signal at FB")
        losses.append(100 * (late - whole) / late)
        res[f"boundary_loss_step{n}_pct"] = losses[-1]
    res["boundary_term_pct"] = float(np.mean(losses))
    settled = np.mean([pos[n][1] - neg[n][1] for n in range(1, STEPS + 1)]) / (2 * vin)
    res["gain_err_settled_pct"] = float(settled - 1) * 100

    # ripple against each cycle's own settled output
    ripple = 0.0
    for steps in (pos, neg):
        levels = [steps[n][3] for n in range(1, STEPS + 1)]
        level = abs(float(np.mean(levels)))
        if level == 0:
            raise MeasureError("no output level")
        ripple = max(ripple, abs(largest_step(levels)) / level * 100)
    res["ripple_out_pct"] = ripple
    res["sync_grid_err_ns"] = max(grid_pos, grid_neg) * 1e9
    return res


def main():
    try:
        fig = read_figures(run_log(), ["fbp_v", "fbn_v", "outp_v", "outn_v", "vin_v",
                                       "cycle2_start_us", "cycle3_start_us"])
        res = dem_line(fig["fbp_v"], fig["fbn_v"], fig["outp_v"], fig["outn_v"], fig["vin_v"])
        record = read_record(os.path.join(os.environ["SIGNOFF_DIR"], "dem_steps.txt"), RECORD)
        res.update(measure(*record, fig["cycle2_start_us"] * 1e-6, fig["cycle3_start_us"] * 1e-6,
                           fig["vin_v"]))
    except MeasureError as exc:
        print(f"dem_post: {exc}", file=sys.stderr)
        return 1
    for name in ("offset_uv", "offset_fb_uv", "gain_err_pct", "gain_vv"):
        print(f"{name} = {res.pop(name):.6g}")
    for name, value in res.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
