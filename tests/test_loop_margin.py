# ------------------------------------------------------------------------------
# test_loop_margin.py  loop margins on transfer functions with known answers
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

import loop_margin as lm
from ppp_meas import MeasureError

F = np.logspace(1, math.log10(50e6), int(40 * math.log10(50e6 / 10)) + 1)


def _write(folder, name, f, t, header=" frequency t t"):
    path = folder / f"loop_{name}.txt"
    rows = "\n".join(f" {a:.10e} {b:.10e} {c:.10e}" for a, b, c in zip(f, t.real, t.imag))
    path.write_text(header + "\n" + rows + "\n")
    return path


def _run(folder, names, capsys):
    code = lm.main([str(folder), "--loops", ",".join(names)])
    out = capsys.readouterr().out
    figures = {}
    for line in out.splitlines():
        key, value = line.split(" = ")
        figures[key] = float(value)
    return code, figures


def _bisect(fun, lo, hi, n=200):
    flo = fun(lo)
    for _ in range(n):
        mid = math.sqrt(lo * hi)
        if (fun(mid) > 0) == (flo > 0):
            lo, flo = mid, fun(mid)
        else:
            hi = mid
    return math.sqrt(lo * hi)


# ------------------------------------------------------------------------------
# single loops with closed-form margins
# ------------------------------------------------------------------------------

def test_integrator_and_pole(tmp_path, capsys):
    # T = wu / (s (1 + s/p)): crossover and margin in closed form, no -180 crossing
    wu, p = 2 * math.pi * 80e3, 2 * math.pi * 200e3
    s = 2j * math.pi * F
    w = math.sqrt(p * p / 2 * (-1 + math.sqrt(1 + 4 * wu * wu / (p * p))))
    _write(tmp_path, "main", F, wu / (s * (1 + s / p)))
    code, fig = _run(tmp_path, ["main"], capsys)
    assert code == 0
    assert fig["fc_main_khz"] == pytest.approx(w / (2 * math.pi) / 1e3, rel=2e-3)
    assert fig["pm_main_deg"] == pytest.approx(90 - math.degrees(math.atan(w / p)), abs=0.1)
    assert fig["n180_main"] == 0
    t_top = wu / abs(2j * math.pi * F[-1] * (1 + 2j * math.pi * F[-1] / p))
    assert fig["gm_main_db"] == pytest.approx(-20 * math.log10(t_top), abs=0.01)


def test_three_poles(tmp_path, capsys):
    # T = 2 / (1 + s/p)^3: -180 deg at sqrt(3) p with |T| = 1/4, so GM = 12.04 dB;
    # |T| = 1 where (1 + x^2)^1.5 = 2
    p = 2 * math.pi * 100e3
    s = 2j * math.pi * F
    _write(tmp_path, "boostp_a", F, 2 / (1 + s / p) ** 3)
    code, fig = _run(tmp_path, ["boostp_a"], capsys)
    x = math.sqrt(2 ** (2 / 3) - 1)
    assert code == 0
    assert fig["gm_boostp_a_db"] == pytest.approx(20 * math.log10(4), abs=0.02)
    assert fig["fgm_boostp_a_mhz"] == pytest.approx(math.sqrt(3) * 100e3 / 1e6, rel=2e-3)
    assert fig["pm_boostp_a_deg"] == pytest.approx(180 - 3 * math.degrees(math.atan(x)), abs=0.1)
    assert fig["fc_boostp_a_khz"] == pytest.approx(100 * x, rel=2e-3)
    assert fig["n180_boostp_a"] == 1 and fig["ncond_boostp_a"] == 0


def test_sign_of_feedback(tmp_path, capsys):
    # a positive-feedback loop (T < 0 at DC) reads a margin near zero, not near 180 deg
    wu, p = 2 * math.pi * 80e3, 2 * math.pi * 200e3
    s = 2j * math.pi * F
    _write(tmp_path, "cmfb", F, -wu / (s * (1 + s / p)))
    code, fig = _run(tmp_path, ["cmfb"], capsys)
    assert code == 0
    assert fig["pm_cmfb_deg"] < 0


# ------------------------------------------------------------------------------
# worst of several crossings and loops
# ------------------------------------------------------------------------------

FC, TAU, FZ = 500e3, 40e-9, 8e6


def _delay_loop(f, lead):
    # T = wc/s e^(-s tau) ((1 + s/wz)/(1 + s/10wz))^2; the lead lifts |T| between the
    # two -180 deg crossings below 50 MHz
    s = 2j * math.pi * f
    t = 2 * math.pi * FC / s * np.exp(-s * TAU)
    if lead:
        t = t * ((1 + f * 1j / FZ) / (1 + f * 1j / (10 * FZ))) ** 2
    return t


def _delay_phase(f, lead):
    phase = -90 - 360 * f * TAU
    if lead:
        phase += 2 * (math.degrees(math.atan(f / FZ)) - math.degrees(math.atan(f / (10 * FZ))))
    return phase


@pytest.mark.parametrize("lead", [False, True])
def test_two_crossings(tmp_path, capsys, lead):
    # without the lead the first -180 deg crossing has the smaller margin, with it the second
    if lead:
        f180 = [_bisect(lambda f, k=k: _delay_phase(f, True) + 180 + 360 * k, 1e6, 49e6 if k else 20e6)
                for k in (0, 1)]
    else:
        f180 = [0.25 / TAU, 1.25 / TAU]
    gms = [-20 * math.log10(abs(_delay_loop(f, lead))) for f in f180]
    worst = 1 if lead else 0
    assert gms[worst] == min(gms) and abs(gms[0] - gms[1]) > 5
    _write(tmp_path, "az_c", F, _delay_loop(F, lead))
    code, fig = _run(tmp_path, ["az_c"], capsys)
    assert code == 0
    assert fig["n180_az_c"] == 2
    assert fig["gm_az_c_db"] == pytest.approx(gms[worst], abs=0.05)
    assert fig["fgm_az_c_mhz"] == pytest.approx(f180[worst] / 1e6, rel=2e-3)
    assert fig["pm_az_c_deg"] == pytest.approx(_delay_phase(FC, False) + 180, abs=0.2 + 10 * lead)


def test_three_unity_crossings(tmp_path, capsys):
    # T = w1/s over a Q = 5 resonance at f0: |T| falls through 0 dB near f1, and the
    # peak lifts it through 0 dB twice more, the last time with the worst margin
    f1, f0, q = 1.5e6, 5e6, 5

    def t_of(f):
        x = f / f0
        return f1 / (1j * f) / (1 - x * x + 1j * x / q)

    grid = np.logspace(5, math.log10(50e6), 20000)
    level = 20 * np.log10(np.abs(t_of(grid)))
    idx = np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]
    assert len(idx) == 3
    pms = []
    for i in idx:
        fx = _bisect(lambda f: 20 * math.log10(abs(t_of(f))), grid[i], grid[i + 1])
        phase = math.degrees(np.angle(t_of(fx)))
        pms.append(((180 + phase + 180) % 360 - 180, fx))
    worst = min(pms)
    assert worst is pms[2] and pms[0][0] - worst[0] > 30
    _write(tmp_path, "cmfb", F, t_of(F))
    code, fig = _run(tmp_path, ["cmfb"], capsys)
    assert code == 0
    assert fig["pm_cmfb_deg"] == pytest.approx(worst[0], abs=3)
    assert fig["fc_cmfb_khz"] == pytest.approx(worst[1] / 1e3, rel=5e-3)


def test_conditional_crossings(tmp_path, capsys):
    # T = A (1 + s/z)^2 / (1 + s/p)^3 dips below -180 deg while |T| > 1 and comes back:
    # both crossings are conditional, and the margin is the distance from 0 dB
    a, fp, fz = 1e4, 1e3, 20e3
    s = 2j * math.pi * F
    t = a * (1 + s / (2 * math.pi * fz)) ** 2 / (1 + s / (2 * math.pi * fp)) ** 3

    def phase(f):
        return -3 * math.degrees(math.atan(f / fp)) + 2 * math.degrees(math.atan(f / fz))

    def level(f):
        return 20 * math.log10(a * (1 + (f / fz) ** 2) / (1 + (f / fp) ** 2) ** 1.5)

    f1 = _bisect(lambda f: phase(f) + 180, 1e3, 5e3)
    f2 = _bisect(lambda f: phase(f) + 180, 5e3, 50e3)
    assert level(f1) > level(f2) > 0
    _write(tmp_path, "intcm_a", F, t)
    code, fig = _run(tmp_path, ["intcm_a"], capsys)
    assert code == 0
    assert fig["n180_intcm_a"] == 2 and fig["ncond_intcm_a"] == 2
    assert fig["gm_intcm_a_db"] == pytest.approx(level(f2), abs=0.05)
    assert fig["fgm_intcm_a_mhz"] == pytest.approx(f2 / 1e6, rel=2e-3)


@pytest.mark.parametrize("order", [("main", "cmfb"), ("cmfb", "main")])
def test_worst_loop_either_order(tmp_path, capsys, order):
    s = 2j * math.pi * F
    p1, p2 = 2 * math.pi * 150e3, 2 * math.pi * 1.5e6
    wu = 2 * math.pi * 100e3
    steep = wu / (s * (1 + s / p1) * (1 + s / p2))
    gentle = wu / (s * (1 + s / (10 * p1)) * (1 + s / p2))
    _write(tmp_path, order[0], F, steep)
    _write(tmp_path, order[1], F, gentle)
    code, fig = _run(tmp_path, list(order), capsys)
    assert code == 0
    pm_steep, pm_gentle = fig[f"pm_{order[0]}_deg"], fig[f"pm_{order[1]}_deg"]
    gm_steep, gm_gentle = fig[f"gm_{order[0]}_db"], fig[f"gm_{order[1]}_db"]
    assert pm_steep < pm_gentle - 10
    assert gm_steep < gm_gentle
    assert fig["pm_deg"] == pm_steep
    assert fig["gm_db"] == gm_steep


# ------------------------------------------------------------------------------
# refusals
# ------------------------------------------------------------------------------

def test_never_crosses(tmp_path, capsys):
    s = 2j * math.pi * F
    _write(tmp_path, "main", F, 2 * math.pi * 80e3 / (s + 2 * math.pi * 1e3))
    _write(tmp_path, "intcm_a", F, 0.5 / (1 + s / (2 * math.pi * 1e5)))
    code, fig = _run(tmp_path, ["main", "intcm_a"], capsys)
    assert code != 0
    assert "pm_deg" not in fig and "pm_intcm_a_deg" not in fig
    assert "pm_main_deg" in fig
    with pytest.raises(MeasureError):
        lm.margins(*lm.load(tmp_path / "loop_intcm_a.txt"))


def test_missing_file(tmp_path, capsys):
    s = 2j * math.pi * F
    _write(tmp_path, "main", F, 2 * math.pi * 80e3 / s)
    code, fig = _run(tmp_path, ["main", "cmfb"], capsys)
    assert code != 0
    assert "pm_deg" not in fig


@pytest.mark.parametrize("text", [
    "",
    " frequency t t\n",
    " frequency t t\n 1e3 0.5\n 2e3 0.4\n",
    " frequency t t\n" + " 1e3 abc 0.1\n" * 60,
    " frequency t t\n" + "".join(f" {f:.6e} nan 0.1\n" for f in F),
])
def test_garbled_file(tmp_path, capsys, text):
    (tmp_path / "loop_main.txt").write_text(text)
    code, fig = _run(tmp_path, ["main"], capsys)
    assert code != 0
    assert not fig


def test_short_sweep(tmp_path, capsys):
    s = 2j * math.pi * F
    keep = F < 10e6
    _write(tmp_path, "main", F[keep], 2 * math.pi * 80e3 / s[keep])
    code, _ = _run(tmp_path, ["main"], capsys)
    assert code != 0


def test_falling_frequency(tmp_path, capsys):
    s = 2j * math.pi * F
    _write(tmp_path, "main", F[::-1], (2 * math.pi * 80e3 / s)[::-1])
    code, _ = _run(tmp_path, ["main"], capsys)
    assert code != 0
