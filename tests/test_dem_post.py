# ------------------------------------------------------------------------------
# test_dem_post.py  dem step averages on synthetic DEM runs
# ------------------------------------------------------------------------------
import os
import subprocess
import sys

import numpy as np
import pytest

import dem_post as dp
from ppp_meas import MeasureError, largest_step, step_means, sync_grid_error

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

STEP = 20e-6
CYCLE2 = 121.25e-6
CYCLE3 = CYCLE2 + 6 * STEP
VIN = 0.04
VOS = 300e-6
GAIN = {1: 1.0030, 2: 0.9990, 3: 1.0020, 4: 0.9985, 5: 1.0010, 6: 0.9970}
DIP = {2: 0.024, 4: 0.036, 6: 0.012}   # peak share of the level, steps 2, 4 and 6 only
DIP_AT, DIP_HALF = 0.4e-6, 0.5e-6      # triangle centred 0.9 us into the step
COMMON = 2e-3                           # dip of either sign's run alike, at every boundary
TAU = 0.3e-6                            # settling from the previous step's level
SYNC_DELAY = 8e-9
SYNC_RAMP = 10e-9


def _number(k):
    return k % 6 + 1


def _level(k, offset=VOS):
    sign = 1.0 if CYCLE2 + k * STEP < CYCLE3 else -1.0
    return sign * VIN * GAIN[_number(k)] + offset


def _triangle(x):
    return np.clip(1.0 - np.abs(x - DIP_AT - DIP_HALF) / DIP_HALF, 0.0, None)


def synthetic_run(end=CYCLE3 + 7 * STEP + 1e-6, sync_shift=0.0, settling=True, offset=VOS,
                  seed=3):
    """Time, FB-REF, OUT-REF and SYNC on a jittered grid, 5 ns near each boundary, with
    points either side of it as a solver would place them."""
    rng = np.random.default_rng(seed)
    coarse = np.arange(0.0, end, 60e-9)
    coarse = coarse + rng.uniform(0, 30e-9, coarse.size)
    boundaries = CYCLE2 + STEP * np.arange(-6, 14)
    fine = np.concatenate([np.arange(b - 0.1e-6, b + 2.5e-6, 5e-9) for b in boundaries]
                          + [boundaries - 1e-13, boundaries + 1e-13])
    t = np.unique(np.concatenate(([0.0, end], coarse, fine)))
    t = t[(t >= 0) & (t <= end)]

    k = np.floor((t - CYCLE2) / STEP).astype(int)
    x = t - (CYCLE2 + k * STEP)
    level = np.array([_level(i, offset) for i in k])
    previous = np.array([_level(i - 1, offset) for i in k])
    dip = np.array([DIP.get(_number(i), 0.0) for i in k])
    fb = level - (dip * level + COMMON) * _triangle(x)
    if settling:
        fb += (previous - level) * np.exp(-x / TAU)
    out = 10 * fb

    ks = np.floor((t - CYCLE2 - SYNC_DELAY - sync_shift) / STEP).astype(int)
    xs = t - (CYCLE2 + ks * STEP) - SYNC_DELAY - sync_shift
    sync = np.where(ks % 6 == 0, np.clip(xs / SYNC_RAMP, 0, 1), 0.0)
    sync = np.where(ks % 6 == 1, np.clip(1 - xs / SYNC_RAMP, 0, 1), sync)
    return t, fb, out, 1.8 * sync


def expected_step(k):
    """(whole, settled) average of FB-REF over step k, from the closed forms."""
    level, previous = _level(k), _level(k - 1)
    dip = DIP.get(_number(k), 0.0)
    area = (previous - level) * TAU - (dip * level + COMMON) * DIP_HALF
    return level + area / STEP, level


def expected_loss(n):
    """The loss (%) of step n: from the dip, less the settling from step n-1's level."""
    previous = GAIN[(n - 2) % 6 + 1]
    return 100 * (DIP.get(n, 0.0) * DIP_HALF - (previous - GAIN[n]) * TAU / GAIN[n]) / STEP


# ------------------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------------------

def test_step_means_known():
    t, fb, _, _ = synthetic_run()
    whole, late = step_means(t, fb, CYCLE2, 6, STEP, 8e-6)
    for k in range(6):
        w, s = expected_step(k)
        assert whole[k] == pytest.approx(w, abs=2e-9)
        assert late[k] == pytest.approx(s, abs=1e-12)


def test_step_means_guard_ends_settled_part_early():
    t = np.linspace(0.0, 131e-6, 5241)
    whole, late = step_means(t, t, 10e-6, 6, STEP, 8e-6, 0.2e-6)
    stops = 10e-6 + STEP * np.arange(1, 7)
    assert whole == pytest.approx(stops - STEP / 2, abs=1e-15)
    assert late == pytest.approx(stops - 0.2e-6 - 4e-6, abs=1e-15)


def test_step_means_refuses_window_past_record():
    t, fb, _, _ = synthetic_run(end=CYCLE2 + 5.5 * STEP)
    with pytest.raises(MeasureError):
        step_means(t, fb, CYCLE2, 6, STEP, 8e-6)


@pytest.mark.parametrize("settled, guard", [(25e-6, 0.0), (19.9e-6, 0.2e-6), (0.0, 0.2e-6),
                                            (8e-6, -0.2e-6)])
def test_step_means_refuses_settled_part_outside_step(settled, guard):
    t, fb, _, _ = synthetic_run()
    with pytest.raises(MeasureError):
        step_means(t, fb, CYCLE2, 6, STEP, settled, guard)


def test_sync_grid_error_known():
    t, _, _, sync = synthetic_run()
    err = sync_grid_error(t, sync, CYCLE2, [1, 2, 3, 4, 5, 6], STEP, 0.9)
    assert err == pytest.approx(SYNC_DELAY + SYNC_RAMP / 2, abs=0.5e-9)
    err = sync_grid_error(t, sync, CYCLE3 + STEP, [2, 3, 4, 5, 6, 1], STEP, 0.9)
    assert err == pytest.approx(SYNC_DELAY + SYNC_RAMP / 2, abs=0.5e-9)


@pytest.mark.parametrize("start, numbers", [
    (CYCLE2 + STEP, [1, 2, 3, 4, 5, 6]),       # a step late
    (CYCLE2 - STEP, [1, 2, 3, 4, 5, 6]),       # a step early
    (CYCLE2, [2, 3, 4, 5, 6, 1]),              # SYNC's step taken as step 2
    (CYCLE2, [6, 1, 2, 3, 4, 5]),              # SYNC's step taken as step 2, other way
    (CYCLE3, [2, 3, 4, 5, 6, 1]),              # the discarded step measured
])
def test_sync_grid_error_refuses_wrong_step(start, numbers):
    t, _, _, sync = synthetic_run()
    with pytest.raises(MeasureError):
        sync_grid_error(t, sync, start, numbers, STEP, 0.9)


@pytest.mark.parametrize("levels, jump", [
    ([0.40, 0.403, 0.401, 0.400, 0.399, 0.400], 0.003),      # largest a rise
    ([0.40, 0.397, 0.399, 0.400, 0.401, 0.400], -0.003),     # the same, falling
    ([0.404, 0.403, 0.402, 0.401, 0.400, 0.399], 0.005),     # the wrap, rising
    ([0.399, 0.400, 0.401, 0.402, 0.403, 0.404], -0.005),    # the wrap, falling
])
def test_largest_step_both_orders(levels, jump):
    assert largest_step(levels) == pytest.approx(jump, abs=1e-12)


@pytest.mark.parametrize("levels", [[0.4], [0.4, float("nan")], [[0.4, 0.4], [0.4, 0.4]]])
def test_largest_step_refuses(levels):
    with pytest.raises(MeasureError):
        largest_step(levels)


# ------------------------------------------------------------------------------
# measure
# ------------------------------------------------------------------------------

def test_measure_known_run():
    res = dp.measure(*synthetic_run(), CYCLE2, CYCLE3, VIN)
    for n in range(1, 7):
        pos, neg = (n - 1), 6 + (n - 1 if n > 1 else 6)
        for sign, k in (("p", pos), ("n", neg)):
            w, s = expected_step(k)
            assert res[f"fb{sign}_step{n}_v"] == pytest.approx(w, abs=2e-9)
            assert res[f"fb{sign}_step{n}_settled_v"] == pytest.approx(s, abs=1e-12)
            assert res[f"out{sign}_step{n}_v"] == pytest.approx(10 * w, abs=2e-8)
            assert res[f"out{sign}_step{n}_settled_v"] == pytest.approx(10 * s, abs=1e-11)
        assert res[f"boundary_loss_step{n}_pct"] == pytest.approx(expected_loss(n), abs=2e-5)
    assert res["boundary_term_pct"] == pytest.approx(
        np.mean([expected_loss(n) for n in range(1, 7)]), abs=1e-5)
    assert res["sync_grid_err_ns"] == pytest.approx(13.0, abs=0.5)
    assert res["gain_err_settled_pct"] == pytest.approx(100 * (np.mean(list(GAIN.values())) - 1),
                                                        abs=1e-9)


def test_measure_boundary_loss_on_new_feedback_stage_only():
    # without settling from the previous level only the dips remain
    res = dp.measure(*synthetic_run(settling=False), CYCLE2, CYCLE3, VIN)
    for n, dip in ((1, 0), (2, 0.024), (3, 0), (4, 0.036), (5, 0), (6, 0.012)):
        assert res[f"boundary_loss_step{n}_pct"] == pytest.approx(
            100 * dip * DIP_HALF / STEP, abs=2e-5), n
    assert res["boundary_term_pct"] == pytest.approx(
        100 * (0.024 + 0.036 + 0.012) * DIP_HALF / STEP / 6, abs=1e-5)


@pytest.mark.parametrize("offset", [VOS, -VOS])
def test_measure_ripple_worst_of_both_cycles(offset):
    # The largest step is the wrap from step 6 to step 1, rising at +40 mV and falling at
    # -40 mV. It is largest against the cycle whose output the offset makes smaller.
    res = dp.measure(*synthetic_run(offset=offset), CYCLE2, CYCLE3, VIN)
    pos = [10 * (VIN * GAIN[n] + offset) for n in range(1, 7)]
    neg = [10 * (-VIN * GAIN[n] + offset) for n in range(1, 7)]
    want = max(abs(pos[0] - pos[5]) / abs(np.mean(pos)), abs(neg[0] - neg[5]) / abs(np.mean(neg)))
    assert res["ripple_out_pct"] == pytest.approx(100 * want, rel=1e-9)
    assert res["ripple_out_pct"] == pytest.approx(0.6 * 0.4 / (0.4 - 0.003), rel=1e-3)


def test_measure_takes_sync_a_solver_step_late():
    res = dp.measure(*synthetic_run(sync_shift=150e-9), CYCLE2, CYCLE3, VIN)
    assert res["sync_grid_err_ns"] == pytest.approx(163.0, abs=0.5)


def test_measure_refuses_sync_off_grid():
    # one half tick late: the boundaries no longer match SYNC
    with pytest.raises(MeasureError):
        dp.measure(*synthetic_run(sync_shift=312.5e-9), CYCLE2, CYCLE3, VIN)


def test_measure_refuses_cycle_a_step_off():
    with pytest.raises(MeasureError):
        dp.measure(*synthetic_run(), CYCLE2 + STEP, CYCLE3 + STEP, VIN)


def test_measure_refuses_short_run():
    with pytest.raises(MeasureError):
        dp.measure(*synthetic_run(end=CYCLE3 + 6 * STEP), CYCLE2, CYCLE3, VIN)


# ------------------------------------------------------------------------------
# the post script on a run folder
# ------------------------------------------------------------------------------

LOG = """fbp_v = 0.040005
fbn_v = -0.039995
outp_v = 0.40005
outn_v = -0.39995
vin_v = 0.04
cycle2_start_us = {:.6f}
cycle3_start_us = {:.6f}
""".format(CYCLE2 * 1e6, CYCLE3 * 1e6)


def write_run(folder, record=None, header="time vfb vout v(sync)", log=LOG):
    with open(os.path.join(folder, "run.log"), "w") as fh:
        fh.write(log)
    if record is None:
        record = np.column_stack(synthetic_run())
    with open(os.path.join(folder, "dem_steps.txt"), "w") as fh:
        fh.write(f" {header}\n")
        for row in record:
            fh.write(" ".join(f"{v:.12e}" for v in row) + "\n")


def figures(text):
    return {a.strip(): float(b) for a, b in (line.split("=") for line in text.splitlines())}


def test_main_prints_step_figures(tmp_path, monkeypatch, capsys):
    write_run(str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dp.main() == 0
    got = figures(capsys.readouterr().out)
    assert got["gain_err_pct"] == pytest.approx(0.0, abs=1e-6)
    assert got["boundary_loss_step4_pct"] == pytest.approx(expected_loss(4), abs=1e-4)
    assert got["ripple_out_pct"] > 0.5
    assert len([n for n in got if n.endswith("_v") and "step" in n]) == 48


def test_main_reads_repeated_time_points(tmp_path, monkeypatch, capsys):
    record = np.column_stack(synthetic_run())
    record = np.insert(record, 5000, record[5000], axis=0)
    write_run(str(tmp_path), record)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dp.main() == 0


def _garbled(folder):
    write_run(folder)
    path = os.path.join(folder, "dem_steps.txt")
    lines = open(path).read().splitlines()
    lines[3000] = lines[3000].replace("e-", "x-", 1)
    open(path, "w").write("\n".join(lines) + "\n")


@pytest.mark.parametrize("spoil", [
    lambda f: os.remove(os.path.join(f, "dem_steps.txt")),
    _garbled,
    lambda f: write_run(f, np.column_stack(synthetic_run(end=CYCLE3 + 5 * STEP))),
    lambda f: write_run(f, np.column_stack(synthetic_run())[:50]),
    lambda f: write_run(f, np.column_stack(synthetic_run())[:, :3], header="time vfb vout"),
    lambda f: write_run(f, header="time vout vfb v(sync)"),
    lambda f: write_run(f, log=LOG.replace("cycle3_start_us", "cycle3_us")),
])
def test_main_fails_on_bad_run(tmp_path, monkeypatch, spoil):
    write_run(str(tmp_path))
    spoil(str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dp.main() == 1


def test_script_exits_non_zero_without_record(tmp_path):
    write_run(str(tmp_path))
    os.remove(os.path.join(str(tmp_path), "dem_steps.txt"))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    proc = subprocess.run([sys.executable, "python/dem_post.py"], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    assert proc.returncode != 0
    assert "dem_steps.txt" in proc.stderr
