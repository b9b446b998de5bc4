# ------------------------------------------------------------------------------
# test_testmode_post.py  held-gain windows on synthetic test-mode runs
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

import testmode_post as tp
from ppp_meas import MeasureError

EVENTS = {"tent": 125e-6, "tpos": 225e-6, "tneg": 285e-6, "tend": 345e-6}
TAU = 2e-6


def synthetic_run(gain=10.0312, offset=1.7e-3, tau=TAU, ripple=20e-6, seed=5, end=None):
    # uneven steps, as a transient takes them
    rng = np.random.default_rng(seed)
    end = EVENTS["tend"] if end is None else end
    t = np.cumsum(rng.uniform(20e-9, 80e-9, size=12000))
    t = np.concatenate(([0.0], t[t < end], [end]))
    vd = np.where(t < EVENTS["tpos"], 0.0, np.where(t < EVENTS["tneg"], 0.04, -0.04))
    vo = np.full_like(t, offset)
    for start, before, after in ((EVENTS["tpos"], offset, 0.04 * gain + offset),
                                 (EVENTS["tneg"], 0.04 * gain + offset, -0.04 * gain + offset)):
        moving = t >= start
        vo[moving] = after + (before - after) * np.exp(-(t[moving] - start) / tau)
    # clock feedthrough at 1.6 MHz, averaged out over 16 periods
    vo += ripple * np.sin(2 * math.pi * 1.6e6 * t)
    return t, vo, vd


@pytest.mark.parametrize("gain,offset", [(10.0312, 1.7e-3), (9.9688, -2.3e-3), (5.1, 0.0)])
def test_known_gain(gain, offset):
    result = tp.measure(*synthetic_run(gain, offset), EVENTS)
    assert result["gain_vv"] == pytest.approx(gain, rel=2e-6)
    assert result["outp_v"] == pytest.approx(0.04 * gain + offset, abs=2e-6)
    assert result["outn_v"] == pytest.approx(-0.04 * gain + offset, abs=2e-6)
    assert result["drift_uv"] < 2


def test_window_mean_is_time_weighted():
    # fine steps on the low half, coarse on the high half
    t = np.concatenate((np.linspace(0, 1, 1001), np.linspace(1.1, 2, 10)))
    y = np.where(t < 1.05, 0.0, 1.0)
    assert tp.window_mean(t, y, 0.0, 2.0) == pytest.approx(0.475, abs=1e-9)


def test_slow_settling_is_refused():
    with pytest.raises(MeasureError, match="not settled"):
        tp.measure(*synthetic_run(tau=15e-6), EVENTS)


def test_wrong_input_level_is_refused():
    t, vo, vd = synthetic_run()
    with pytest.raises(MeasureError, match="input reads"):
        tp.measure(t, vo, vd / 2, EVENTS)
    with pytest.raises(MeasureError, match="input reads"):
        tp.measure(t, vo, -vd, EVENTS)


def test_short_run_is_refused():
    with pytest.raises(MeasureError, match="run ends"):
        tp.measure(*synthetic_run(end=330e-6), EVENTS)


def test_deck_events():
    assert tp.read_events() == pytest.approx(EVENTS)


@pytest.mark.parametrize("text,words", [
    (".param tent = 125u\n.param tpos = 225u\n.param tend = 345u\n", "no tneg"),
    (".param tent = 125u\n.param tpos = {tent+100u}\n.param tneg = 285u\n.param tend = 345u\n", "unreadable"),
    (".param tent = 125u\n.param tpos = 285u\n.param tneg = 225u\n.param tend = 345u\n", "out of order"),
    (".param tent = 125u\n.param tpos = 200u\n.param tneg = 285u\n.param tend = 345u\n", "100 us"),
    (".param tent = 125u\n.param tpos = 225u\n.param tneg = 285u\n.param tend = 1.2m\n", "1 ms"),
])
def test_bad_events(tmp_path, text, words):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param state = 1\n" + text)
    with pytest.raises(MeasureError, match=words):
        tp.read_events(str(deck))
    with pytest.raises(MeasureError, match="no deck"):
        tp.read_events(str(tmp_path / "none.sp"))


def test_load_round_trip(tmp_path):
    t, vo, vd = synthetic_run()
    path = tmp_path / "testmode_wave.txt"
    np.savetxt(path, np.column_stack((t, vo, vd)), header="time vo vd", comments="")
    loaded = tp.load(str(path))
    assert tp.measure(*loaded, EVENTS)["gain_vv"] == pytest.approx(10.0312, rel=2e-6)


@pytest.mark.parametrize("body", [
    "0 1 2\n1 x 2\n",
    "".join(f"{i} 0 0 0\n" for i in range(200)),
    "".join(f"{i} 0\n" for i in range(200)),
    "".join(f"{i} 0 0\n" for i in range(10)),
    "".join(f"{i} 0 {'nan' if i == 50 else 0}\n" for i in range(200)),
])
def test_load_refuses_garbled(tmp_path, body):
    path = tmp_path / "bad.txt"
    path.write_text("time vo vd\n" + body)
    with pytest.raises(MeasureError):
        tp.load(str(path))
    with pytest.raises(MeasureError):
        tp.load(str(tmp_path / "none.txt"))
