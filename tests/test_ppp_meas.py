# ------------------------------------------------------------------------------
# test_ppp_meas.py  measurement helpers on signals with known answers
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from ppp_meas import (MeasureError, bandwidth_3db, dem_line, edges, loop_gain_pm, read_figures,
                      ring_amplitude, settle_time, window_mean)


# ------------------------------------------------------------------------------
# read_figures
# ------------------------------------------------------------------------------

def test_read_figures_known():
    text = "noise\nfbp_v = 0.0401\n  fbn_v = -3.9e-02 \nother = 5\n"
    assert read_figures(text, ["fbp_v", "fbn_v"]) == {"fbp_v": 0.0401, "fbn_v": -0.039}


@pytest.mark.parametrize("text", [
    "fbp_v = 0.04\n",                      # fbn_v missing
    "fbp_v = 0.04\nfbn_v = nan\n",         # not finite
    "fbp_v = 0.04\nfbn_v = 0.0.3\n",       # garbled
    "fbp_v = 0.04\nfbn_v = 1\nfbn_v = 2\n",  # printed twice, unequal
    "",
])
def test_read_figures_refuses(text):
    with pytest.raises(MeasureError):
        read_figures(text, ["fbp_v", "fbn_v"])


# ------------------------------------------------------------------------------
# dem_line
# ------------------------------------------------------------------------------

# The offset is the line's intercept and the gain its slope (design review F3).

def _line(gain_fb, vos, vin=0.04, divider=10.0):
    fbp, fbn = gain_fb * vin + vos, -gain_fb * vin + vos
    return fbp, fbn, divider * fbp, divider * fbn, vin


def test_dem_line_known():
    r = dem_line(*_line(1.002, 30e-6))
    assert r["offset_fb_uv"] == pytest.approx(30.0, abs=1e-6)
    assert r["offset_uv"] == pytest.approx(30.0 / 1.002, rel=1e-9)
    assert r["gain_err_pct"] == pytest.approx(0.2, abs=1e-9)
    assert r["gain_vv"] == pytest.approx(10.02, rel=1e-12)


def test_dem_line_negative_offset_and_gain_error():
    r = dem_line(*_line(0.9985, -12e-6))
    assert r["offset_fb_uv"] == pytest.approx(-12.0, abs=1e-6)
    assert r["gain_err_pct"] == pytest.approx(-0.15, abs=1e-9)


def test_dem_line_offset_not_read_as_gain():
    # one +40 mV cycle alone would read 50 uV as 0.125% of gain
    r = dem_line(*_line(1.0, 50e-6))
    assert r["gain_err_pct"] == pytest.approx(0.0, abs=1e-9)
    assert r["offset_uv"] == pytest.approx(50.0, abs=1e-6)


def test_dem_line_swapped_polarity_shows():
    fbp, fbn, outp, outn, vin = _line(1.0, 0.0)
    r = dem_line(fbn, fbp, outn, outp, vin)
    assert r["gain_vv"] == pytest.approx(-10.0)
    assert r["gain_err_pct"] == pytest.approx(-200.0)


@pytest.mark.parametrize("bad", [
    (0.04, -0.04, 0.4, -0.4, 0.0),
    (0.04, -0.04, 0.4, 0.4, 0.04),
    (float("nan"), -0.04, 0.4, -0.4, 0.04),
    ("0.04", -0.04, 0.4, -0.4, 0.04),
])
def test_dem_line_refuses(bad):
    with pytest.raises(MeasureError):
        dem_line(*bad)


# ------------------------------------------------------------------------------
# settle_time
# ------------------------------------------------------------------------------

def test_settle_time_exponential():
    tau = 5e-6
    t = np.linspace(0, 100e-6, 20001)
    y = 0.8 * (1 - np.exp(-t / tau))
    band = 80e-6
    expected = tau * math.log(0.8 / band)   # 46.05 us
    assert settle_time(t, y, 0.0, 0.8, band) == pytest.approx(expected, abs=0.02e-6)


def test_settle_time_from_below_and_above():
    t = np.linspace(0, 100e-6, 20001)
    up = 0.4 + 0.8 * (1 - np.exp(-t / 2e-6)) - 0.8
    down = -up
    assert settle_time(t, up, 0.0, 0.4, 1e-3) == pytest.approx(settle_time(t, down, 0.0, -0.4, 1e-3))


def test_settle_time_late_glitch_counts():
    t = np.linspace(0, 100e-6, 10001)
    y = np.ones_like(t)
    y[(t > 60e-6) & (t < 61e-6)] = 1.1
    assert settle_time(t, y, 0.0, 1.0, 1e-3) == pytest.approx(61e-6, abs=0.02e-6)


def test_settle_time_refuses_unsettled_and_garbled():
    t = np.linspace(0, 10e-6, 101)
    with pytest.raises(MeasureError):
        settle_time(t, t * 1e3, 0.0, 0.0, 1e-3)
    with pytest.raises(MeasureError):
        settle_time(t, np.full_like(t, np.nan), 0.0, 0.0, 1e-3)
    with pytest.raises(MeasureError):
        settle_time(t[::-1], t, 0.0, 0.0, 1e-3)


# ------------------------------------------------------------------------------
# loop gain by series injection
# ------------------------------------------------------------------------------

# T(s) = K / (s (1 + s/p))

def _inject(K, p, t_end=200e-6, dt=2e-9):
    """Step responses of v_fwd and v_ret for a unit step injected in series:
    v_ret = -T/(1+T) u = -K/(s^2/p + s + K) u, v_fwd = v_ret + u."""
    n = int(t_end / dt)
    x = np.zeros(2)
    out = np.empty(n)

    def f(x):
        return np.array([x[1], p * (K * 1.0 - K * x[0] - x[1])])
    for i in range(n):
        k1 = f(x); k2 = f(x + dt / 2 * k1); k3 = f(x + dt / 2 * k2); k4 = f(x + dt * k3)
        x = x + dt / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        out[i] = x[0]
    t = np.arange(1, n + 1) * dt
    # the instant before the step
    t = np.concatenate(([0.0], t))
    v_ret = -np.concatenate(([0.0], out))
    v_fwd = v_ret + np.concatenate(([0.0], np.ones(n)))
    return t, v_fwd, v_ret


def _analytic(K, p):
    # |T| = 1: K^2 = w^2 (1 + w^2/p^2)
    w2 = (-1 + math.sqrt(1 + 4 * K * K / (p * p))) / (2 / (p * p))
    w = math.sqrt(w2)
    return 90.0 - math.degrees(math.atan(w / p)), w / (2 * math.pi)


@pytest.mark.parametrize("fk,fp", [(100e3, 150e3), (100e3, 400e3)])
def test_loop_gain_pm_two_pole(fk, fp):
    K, p = 2 * math.pi * fk, 2 * math.pi * fp
    t, fwd, ret = _inject(K, p, dt=5e-9)
    pm, fu = loop_gain_pm(t, fwd, ret, 0.0, t[-1])
    pm_ref, fu_ref = _analytic(K, p)
    assert pm == pytest.approx(pm_ref, abs=2.0)
    assert fu == pytest.approx(fu_ref, rel=0.05)


def test_loop_gain_pm_swapped_sides_fail():
    K, p = 2 * math.pi * 100e3, 2 * math.pi * 400e3
    t, fwd, ret = _inject(K, p, dt=5e-9)
    pm_ref, _ = _analytic(K, p)
    # swapped sides invert T and must not read the same margin
    try:
        pm, _ = loop_gain_pm(t, ret, fwd, 0.0, t[-1])
    except MeasureError:
        return
    assert abs(pm - pm_ref) > 10.0


def test_loop_gain_pm_refuses_no_crossing():
    t = np.linspace(0, 1e-4, 1001)
    with pytest.raises(MeasureError):
        loop_gain_pm(t, np.ones_like(t), np.zeros_like(t), 0.0, 1e-4)


# ------------------------------------------------------------------------------
# closed-loop bandwidth from a step
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("fc", [50e3, 120e3])
def test_bandwidth_first_order(fc):
    t = np.linspace(0, 400e-6, 400001)
    tau = 1 / (2 * math.pi * fc)
    vin = np.where(t > 0, 1e-3, 0.0)
    vout = np.where(t > 0, 10e-3 * (1 - np.exp(-t / tau)), 0.0)
    assert bandwidth_3db(t, vin, vout, 0.0, t[-1]) == pytest.approx(fc, rel=0.05)


def test_bandwidth_refuses_no_step():
    t = np.linspace(0, 1e-4, 1001)
    with pytest.raises(MeasureError):
        bandwidth_3db(t, np.zeros_like(t), np.zeros_like(t), 0.0, 1e-4)


# ------------------------------------------------------------------------------
# ring_amplitude
# ------------------------------------------------------------------------------

def _step_with_ring(dt, amp, freq, tau=1.6e-6):
    t = np.arange(0.0, 4e-6, dt)
    y = 5e-3 * (1.0 - np.exp(-t / tau)) + amp * np.sin(2 * math.pi * freq * t)
    return t, y


@pytest.mark.parametrize("amp, freq", [(10e-6, 7.2e6), (20e-6, 7.2e6), (10e-6, 3e6),
                                       (4e-6, 9e6)])
def test_ring_amplitude_known(amp, freq):
    t, y = _step_with_ring(12.5e-9, amp, freq)
    peak, f = ring_amplitude(t, y, 0.5e-6, 1.5e-6)
    assert peak == pytest.approx(amp, rel=0.2)
    assert f == pytest.approx(freq, rel=0.15)


def test_ring_amplitude_smooth_response_reads_small():
    t, y = _step_with_ring(12.5e-9, 0.0, 1e6)
    peak, _ = ring_amplitude(t, y, 0.5e-6, 1.5e-6)
    assert peak < 0.05e-6


def test_ring_amplitude_below_fmin_not_counted():
    t, y = _step_with_ring(12.5e-9, 10e-6, 0.5e6)
    peak, _ = ring_amplitude(t, y, 0.5e-6, 1.5e-6)
    assert peak < 2e-6


def test_ring_amplitude_refuses_coarse_sampling():
    # the held run's 250 ns step would alias a 7.2 MHz ring
    t, y = _step_with_ring(250e-9, 10e-6, 7.2e6)
    with pytest.raises(MeasureError):
        ring_amplitude(t, y, 0.5e-6, 1.5e-6)


def test_ring_amplitude_refuses_window_outside_and_garbled():
    t, y = _step_with_ring(12.5e-9, 10e-6, 7.2e6)
    with pytest.raises(MeasureError):
        ring_amplitude(t, y, 3.5e-6, 5e-6)
    y[40] = float("nan")
    with pytest.raises(MeasureError):
        ring_amplitude(t, y, 0.5e-6, 1.5e-6)


# ------------------------------------------------------------------------------
# edges, window_mean
# ------------------------------------------------------------------------------

def test_edges_interpolated_and_in_order():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    v = np.array([0.0, 0.0, 1.0, 1.0, 0.0, 0.0])
    rise, fall = edges(t, v, 0.25)
    assert rise == pytest.approx([1.25])
    assert fall == pytest.approx([3.75])
    rise, fall = edges(t, 1.0 - v, 0.25)
    assert rise == pytest.approx([3.25])
    assert fall == pytest.approx([1.75])


def test_window_mean_known_and_refused():
    t = np.concatenate((np.linspace(0, 1, 1001), np.linspace(1.1, 2, 10)))
    y = np.where(t < 1.05, 0.0, 1.0)
    assert window_mean(t, y, 0.0, 2.0) == pytest.approx(0.475, abs=1e-9)
    assert window_mean(t, 2 * y, 0.0, 2.0) == pytest.approx(0.95, abs=1e-9)
    with pytest.raises(MeasureError, match="outside"):
        window_mean(t, y, 1.5, 2.5)
    with pytest.raises(MeasureError, match="too few"):
        window_mean(t, y, 1.2, 1.9, min_points=10)
