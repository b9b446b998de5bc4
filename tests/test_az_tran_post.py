# ------------------------------------------------------------------------------
# test_az_tran_post.py  residual figures on synthetic az_tran records
# ------------------------------------------------------------------------------
import numpy as np
import pytest

import az_tran_post as post
from ppp_meas import MeasureError

GM = 124e-6
TAU = 0.5e-6
HEADER = "time idf vos vd vcm vicm v(amp_h) v(nul_h) v(sht_h) v(vdd)"


def pulse(t, pairs, vdd=5.0, edge=20e-9):
    """A 0/vdd phase, high on each (close, open) pair, with linear edges."""
    level = np.zeros_like(t)
    for close, stop in pairs:
        level += np.clip((t - close) / edge, 0, 1) - np.clip((t - stop) / edge, 0, 1)
    return level * vdd


def record(residual, gm=GM):
    """The deck's phases, with the stage's current in AMP set by the given residual."""
    t = np.arange(0, 28e-6 + 1e-12, 10e-9)
    amp = pulse(t, [(0.4e-6, 2.0e-6), (21.46e-6, 1.0)])
    nul = pulse(t, [(-1.0, 0.1e-6), (3.6e-6, 20.5e-6)])
    sht = pulse(t, [(2.02e-6, 3.27e-6)])
    vos = np.interp(t, [0, 0.2e-6, 0.3e-6, 25e-6, 25.1e-6], [0, 0, 5e-3, 5e-3, 6e-3])
    nulled = np.where(t > 20.5e-6, 5e-3 - residual, 0.0)
    idf = np.where(amp > 2.5, gm * (vos - nulled), 0.0)
    vd = np.where(t > 3.6e-6, -0.1 * (1 - np.exp(-np.clip(t - 3.61e-6, 0, None) / TAU)), 0.0)
    vcm = np.where(sht > 2.5, 1.45, 1.5)
    columns = [t, idf, vos, vd, vcm, np.full_like(t, 0.73), amp, nul, sht, np.full_like(t, 5.0)]
    return np.array(columns).T


def write(folder, name, rows):
    np.savetxt(folder / f"az_tran_{name}.dat", rows, header=HEADER, comments="")


def test_known_signal(tmp_path):
    write(tmp_path, "ref", record(12e-6))
    write(tmp_path, "cm0", record(7e-6))
    figures = post.figures(tmp_path)
    assert figures["az_gm_us_ref"] == pytest.approx(124, rel=1e-4)
    assert figures["az_residual_uv_ref"] == pytest.approx(12, abs=0.01)
    assert figures["az_residual_uv_cm0"] == pytest.approx(7, abs=0.01)
    assert figures["az_residual_diff_uv"] == pytest.approx(5, abs=0.01)
    assert figures["az_offset_before_mv_ref"] == pytest.approx(5, abs=1e-3)
    assert figures["az_dvaz_mv_ref"] == pytest.approx(-100, abs=0.01)
    assert figures["az_settle_us_ref"] == pytest.approx(TAU * np.log(100) * 1e6, abs=0.03)
    assert figures["az_shtcm_min_ref"] == pytest.approx(1.45)


def test_no_load_current_fails(tmp_path):
    """The loads reading about 1e-19 A, as with IN held open, give no figures."""
    write(tmp_path, "ref", record(12e-6, gm=1e-15))
    write(tmp_path, "cm0", record(7e-6))
    with pytest.raises(MeasureError, match="does not reach"):
        post.figures(tmp_path)


def test_garbled_record_fails(tmp_path):
    write(tmp_path, "ref", record(12e-6))
    (tmp_path / "az_tran_cm0.dat").write_text(HEADER + "\n0 1 2 3 4 5 6 7 8 nine\n")
    with pytest.raises(MeasureError):
        post.figures(tmp_path)
    assert post.main(["az_tran_post.py", str(tmp_path)]) == 1


def test_missing_record_fails(tmp_path, capsys):
    write(tmp_path, "ref", record(12e-6))
    assert post.main(["az_tran_post.py", str(tmp_path)]) == 1
    assert "az_tran_cm0.dat" in capsys.readouterr().err


def test_missing_column_fails(tmp_path):
    rows = record(12e-6)
    np.savetxt(tmp_path / "az_tran_ref.dat", rows[:, :-1], header=HEADER.rsplit(" ", 1)[0], comments="")
    write(tmp_path, "cm0", record(7e-6))
    with pytest.raises(MeasureError, match="vdd"):
        post.figures(tmp_path)
