# ------------------------------------------------------------------------------
# test_iin_split.py  input current split on synthetic waveforms
# ------------------------------------------------------------------------------
import numpy as np
import pytest

import iin_split


def waveform(path, leak_p, leak_n, edge_n):
    # SYNC high in step 1 of each cycle, three cycles and a bit
    t = np.arange(0.0, 400e-6, 10e-9)
    step = np.floor(t / iin_split.STEP).astype(int)
    sync = np.where(step % 6 == 0, 1.8, 0.0)
    sync[t < 1e-6] = 0.0
    ip = np.full_like(t, leak_p)
    inn = np.full_like(t, leak_n)

    # 10 fC out of INN one half tick after each even step's boundary
    phase = t - step * iin_split.STEP
    pulse = (step % 2 == 1) & (phase >= iin_split.HALF_TICK) & (phase < iin_split.HALF_TICK + 100e-9)
    inn[pulse] += edge_n / 100e-9
    with open(path, "w") as handle:
        handle.write("time i(Vinp) i(Vinn) v(SYNC)\n")
        for row in zip(t, ip, inn, sync):
            handle.write(" ".join(f"{v:.12e}" for v in row) + "\n")


def test_constant_leakage_and_edge(tmp_path, capsys):
    path = tmp_path / "iin_raw.txt"
    waveform(path, -1e-9, -3e-9, -10e-15)
    assert iin_split.main(str(path)) == 0
    rows = {line[:42].strip(): line[42:].split() for line in capsys.readouterr().out.splitlines()[1:]}
    quiet = [float(v) for v in rows["quiet current (h8-h63)"]]
    edge = [float(v) for v in rows["gate CM move, IN opens (even h0-h4)"]]
    total = [float(v) for v in rows["total"]]
    assert quiet[2] == pytest.approx(2.0, abs=1e-3)
    assert quiet[3] == pytest.approx(0.0, abs=1e-3)
    assert edge[2] == pytest.approx(3 * 10e-15 / 120e-6 * 1e9, abs=1e-3)
    assert total[2] == pytest.approx(2.0 + 0.25, abs=1e-3)


def test_too_short(tmp_path):
    path = tmp_path / "iin_raw.txt"
    with open(path, "w") as handle:
        handle.write("time i(Vinp) i(Vinn) v(SYNC)\n0 0 0 0\n1e-6 0 0 0\n")
    assert iin_split.main(str(path)) == 1
