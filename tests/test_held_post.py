# ------------------------------------------------------------------------------
# test_held_post.py  held post script on synthetic held runs
# ------------------------------------------------------------------------------
import math
import os

import numpy as np
import pytest

import held_post as hp
from ppp_meas import MeasureError
from test_ppp_meas import _analytic, _inject

K, P = 2 * math.pi * 80e3, 2 * math.pi * 400e3   # loop T = K / (s (1 + s/P))
TAU_SETTLE = 4e-6                                   # settling after entry
FC = 90e3                                           # closed-loop bandwidth


def synthetic_run(dt=5e-9, k40=K, k0=K):
    t = np.arange(0.0, hp.T_END + 1e-6, dt)
    # OUT-REF from -0.4 V to +0.4 V at T_ENTER, 10 mV more at T_BW, 0 at T_ZERO
    vo = np.full_like(t, -0.4)
    a = t >= hp.T_ENTER
    vo[a] = 0.4 - 0.8 * np.exp(-(t[a] - hp.T_ENTER) / TAU_SETTLE)
    tau_bw = 1 / (2 * math.pi * FC)
    b = t >= hp.T_BW
    vo[b] += 0.01 * (1 - np.exp(-(t[b] - hp.T_BW) / tau_bw))
    z = t >= hp.T_ZERO
    vo[z] = 0.41 * np.exp(-(t[z] - hp.T_ZERO) / TAU_SETTLE)
    vin = np.where(t >= hp.T_BW, 0.041, 0.04)
    # 0.5 mV injection at T_INJ, and back at T_INJ2
    fb = np.full_like(t, 1.04)
    fbs = fb.copy()
    for t0, sgn, k in ((hp.T_INJ, 1.0, k40), (hp.T_INJ2, -1.0, k0)):
        ti, fwd, ret = _inject(k, P, t_end=hp.WIN + 2e-6, dt=dt)
        sel = t >= t0
        n = min(sel.sum(), ti.size)
        idx = np.nonzero(sel)[0][:n]
        fb[idx] += sgn * 0.5e-3 * ret[:n]
        fbs[idx] += sgn * 0.5e-3 * fwd[:n]
        # the step stays after the response window
        rest = np.nonzero(sel)[0][n:]
        fb[rest] += sgn * 0.5e-3 * ret[n - 1]
        fbs[rest] += sgn * 0.5e-3 * fwd[n - 1]
    return t, vo, fb, fbs, vin


def test_measure_known_run():
    res = hp.measure(*synthetic_run())
    assert res["settle_us"] == pytest.approx(TAU_SETTLE * math.log(0.8 / hp.BAND) * 1e6, abs=0.05)
    pm_ref, fu_ref = _analytic(K, P)
    assert res["pm40_deg"] == pytest.approx(pm_ref, abs=3.0)
    assert res["pm0_deg"] == pytest.approx(pm_ref, abs=3.0)
    assert res["pm_deg"] == min(res["pm40_deg"], res["pm0_deg"])
    assert res["ugf_khz"] == pytest.approx(fu_ref / 1e3, rel=0.08)
    assert res["bw_khz"] == pytest.approx(FC / 1e3, rel=0.1)


def test_measure_refuses_short_run():
    t, vo, fb, fbs, vin = synthetic_run(dt=20e-9)
    keep = t < hp.T_ZERO
    with pytest.raises(MeasureError):
        hp.measure(t[keep], vo[keep], fb[keep], fbs[keep], vin[keep])


def test_load_refuses_missing_and_garbled(tmp_path):
    with pytest.raises(MeasureError):
        hp.load(str(tmp_path / "none.txt"))
    bad = tmp_path / "bad.txt"
    bad.write_text("time vo fb fbs vd\n0 1 2 3\n1 x 2 3 4\n")
    with pytest.raises(MeasureError):
        hp.load(str(bad))
    short = tmp_path / "short.txt"
    short.write_text("time vo fb fbs vd\n" + "".join(f"{i} 0 0 0 0\n" for i in range(10)))
    with pytest.raises(MeasureError):
        hp.load(str(short))


@pytest.mark.parametrize("k40,k0", [(K, 2.5 * K), (2.5 * K, K)])
def test_pm_is_the_lower_of_the_two_windows(k40, k0):
    res = hp.measure(*synthetic_run(k40=k40, k0=k0))
    pm40_ref, _ = _analytic(k40, P)
    pm0_ref, _ = _analytic(k0, P)
    assert res["pm40_deg"] == pytest.approx(pm40_ref, abs=3.0)
    assert res["pm0_deg"] == pytest.approx(pm0_ref, abs=3.0)
    assert res["pm_deg"] == pytest.approx(min(pm40_ref, pm0_ref), abs=3.0)


def test_event_times_come_from_the_deck_include():
    """The held deck includes the file the post script reads (one set of times)."""
    deck = open(os.path.join(os.path.dirname(__file__), "..", "benches", "held.sp")).read()
    assert ".include benches/lib/held_times.spice" in deck
    assert hp.T_ENTER == pytest.approx(125e-6) and hp.T_INJ2 == pytest.approx(435e-6)
    assert hp.T_END == pytest.approx(495e-6)
    assert "tran 20n 495u" in deck          # the deck runs to T_END


def test_read_times_scales_and_fails(tmp_path):
    path = tmp_path / "times.spice"
    path.write_text("* comment\n.param tent = 125u\n.param tinj=0.235m\n.param tbw = 295e-6\n"
                    ".param tzero = 355000n\n.PARAM tinj2 = 435u\n")
    got = hp.read_times(str(path))
    assert got["tent"] == pytest.approx(125e-6)
    assert got["tinj"] == pytest.approx(235e-6)
    assert got["tbw"] == pytest.approx(295e-6)
    assert got["tzero"] == pytest.approx(355e-6)
    assert got["tinj2"] == pytest.approx(435e-6)
    path.write_text(".param tent = 125u\n")
    with pytest.raises(hp.MeasureError, match="tinj"):
        hp.read_times(str(path))
    path.write_text(".param tent = {125u}\n")
    with pytest.raises(hp.MeasureError, match="unreadable"):
        hp.read_times(str(path))
    with pytest.raises(hp.MeasureError, match="no event-time file"):
        hp.read_times(str(tmp_path / "none.spice"))


def _add_ring(t, y, t0, amp, freq=7.2e6):
    sel = (t >= t0 - 1.5e-6) & (t <= t0 + 1.5e-6)
    y[sel] += amp * np.sin(2 * math.pi * freq * (t[sel] - t0))


@pytest.mark.parametrize("a40,a0", [(12e-6, 3e-6), (3e-6, 12e-6)])
def test_ring_is_the_larger_of_the_windows(a40, a0):
    t, vo, fb, fbs, vin = synthetic_run()
    for t0, amp in ((hp.T_INJ, a40), (hp.T_INJ2, a0)):
        _add_ring(t, fb, t0, amp)
        _add_ring(t, fbs, t0, amp)
    res = hp.measure(t, vo, fb, fbs, vin)
    # 12 uV against the 0.5 mV injection
    assert res["ring_pct"] == pytest.approx(2.4, rel=0.2)
    assert res["ring_mhz"] == pytest.approx(7.2, rel=0.15)


def test_ring_on_out_alone_is_not_counted():
    t, vo, fb, fbs, vin = synthetic_run()
    _add_ring(t, vo, hp.T_INJ, 50e-6)
    assert hp.measure(t, vo, fb, fbs, vin)["ring_pct"] < 0.05


def test_ring_of_a_clean_run_is_small():
    assert hp.measure(*synthetic_run())["ring_pct"] < 0.05


def test_ring_refuses_a_run_without_the_grid():
    # 250 ns points, as the deck gives without its grid sources
    t, vo, fb, fbs, vin = synthetic_run()
    keep = np.zeros(t.size, dtype=bool)
    keep[::50] = True
    with pytest.raises(MeasureError, match="coarser"):
        hp.measure(t[keep], vo[keep], fb[keep], fbs[keep], vin[keep])


def test_step_size_known_and_refused():
    t = np.arange(0.0, 20e-6, 10e-9)
    y = np.where(t >= 10e-6, 0.5e-3, 0.0)
    assert hp.step_size(t, y, 10e-6) == pytest.approx(0.5e-3, rel=1e-6)
    assert hp.step_size(t, -y, 10e-6) == pytest.approx(-0.5e-3, rel=1e-6)
    with pytest.raises(MeasureError):
        hp.step_size(t, y, 30e-6)
