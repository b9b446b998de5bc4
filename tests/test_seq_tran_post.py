# ------------------------------------------------------------------------------
# test_seq_tran_post.py  sequence figures on synthetic phase records
# ------------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))
import seq_tran_post as post  # noqa: E402

HALF = 312.5e-9
ROLE_GATE = {"in": "in", "fb": "fbk", "azf": "azf", "azi": "in"}


def sequence(steps=13):
    """Phase levels per half tick of a rotating sequence, by the boundary rules of
    rtl/ppp_seq.sv, starting from reset's state at h2 of step 1."""
    state = {name: 0 for name in post.PHASES}
    state.update(pho=1, in_a=1, amp_a=1, fbk_b=1, amp_b=1, azf_c=1, sht_c=1)
    rows, cur, prev, h = [], 0, 0, 2
    for _ in range(steps * 64):
        h += 1
        if h == 64:
            prev, cur, h = cur, (cur + 1) % 6, 0
        if prev != cur:
            state["pho"] = 0 if h == 0 else 1 if h == 5 else state["pho"]
            state["phd"] = 1 if h == 1 else 0 if h == 4 else state["phd"]
        for k, s in enumerate("abc"):
            ro, rn = post.ROLES[prev][k], post.ROLES[cur][k]
            if prev != cur and ro != rn:
                if h == 1:
                    for p in ("in", "fbk", "azi", "azf", "nul"):
                        state[f"{p}_{s}"] = 0
                    if ro in ("in", "fb"):
                        state[f"sht_{s}"] = 1
                if h == 2:
                    if ro in ("in", "fb"):
                        state[f"amp_{s}"] = 0
                    else:
                        state[f"sht_{s}"] = 1
                    state[f"{ROLE_GATE[rn]}_{s}"] = 1
                if h == 3 and rn in ("in", "fb"):
                    state[f"amp_{s}"] = 1
                    state[f"sht_{s}"] = 0
                if h == 4 and rn == "azi":
                    state[f"in_{s}"] = 0
                if h == 5 and rn == "azi":
                    state[f"azi_{s}"] = 1
            if rn in ("azf", "azi"):
                state[f"sht_{s}"] = 0 if h == 6 else state[f"sht_{s}"]
                state[f"nul_{s}"] = 1 if h == 7 else 0 if h == 61 else state[f"nul_{s}"]
        rows.append(dict(state, sync=int(cur == 0)))
    return rows


def record(rows, vdd=5.0, dvdd=1.8, sample=10e-9, edge=4e-9, swap=None):
    """A wrdata-like table: each half tick's levels, with linear edges of the given width."""
    names = ["time", "vdd", "sync", *post.PHASES]
    t = np.arange(0, len(rows) * HALF, sample)
    columns = [t, np.full_like(t, vdd)]
    for name in names[2:]:
        levels = np.array([row[swap.get(name, name) if swap else name] for row in rows], float)
        times = np.arange(len(rows)) * HALF
        v = np.interp(t, np.repeat(times, 2) + np.tile([0, edge], len(rows)), np.repeat(levels, 2))
        columns.append(v * (dvdd if name == "sync" else vdd))
    return names, np.array(columns).T


def test_known_sequence():
    figures = post.analyse(*record(sequence()))
    assert figures["dead_band_us"] == pytest.approx(1.5625, abs=0.005)
    assert figures["min_dead_band_us"] == pytest.approx(1.5625, abs=0.005)
    assert figures["min_sht_us"] == pytest.approx(5 * HALF * 1e6, abs=0.005)
    assert figures["min_nul_us"] == pytest.approx(54 * HALF * 1e6, abs=0.005)
    assert figures["min_nul_gap_us"] == pytest.approx(3 * HALF * 1e6, abs=0.005)
    assert figures["steps"] == 13
    assert figures["seq_errors"] == 0
    assert figures["overlap_errors"] == 0


def test_swapped_phases_are_caught():
    """Stage a's IN and FBK wires swapped: every step where a works is wrong, twice."""
    figures = post.analyse(*record(sequence(), swap={"in_a": "fbk_a", "fbk_a": "in_a"}))
    assert figures["seq_errors"] >= 2 * 9


def test_overlap_is_caught():
    rows = sequence()
    for row in rows[100:110]:
        row["nul_b"] = row["amp_b"] = 1
    assert post.analyse(*record(rows))["overlap_errors"] >= 1


def test_sht_with_outputs_on_x_is_caught():
    """Stage a (input in step 1) with its SHT closed in mid-step, PHO closed."""
    rows = sequence()
    assert all(row["pho"] and row["amp_a"] and row["in_a"] for row in rows[20:30])
    for row in rows[20:30]:
        row["sht_a"] = 1
    assert post.analyse(*record(rows))["overlap_errors"] == 1


def test_sht_with_outputs_on_x_in_the_dead_band_is_allowed():
    """The same overlap at a boundary, while PHO is open, is the h3 skew: not counted."""
    rows = sequence()
    k = next(i for i, row in enumerate(rows) if not row["pho"] and row["amp_b"] and row["fbk_b"])
    rows[k]["sht_b"] = 1
    assert post.analyse(*record(rows))["overlap_errors"] == 0
    rows = sequence()
    rows[k - 30]["sht_b"] = 1          # mid-step, counted
    assert post.analyse(*record(rows))["overlap_errors"] == 1


def test_sht_beside_amp_alone_is_not_an_overlap():
    """SHT with AMP while IN and FBK are open leaves the outputs off X: the sequence's
    own h1 (test_known_sequence) has it at every boundary, and counts no overlap."""
    rows = sequence()
    assert any(r["sht_a"] and r["amp_a"] and not (r["in_a"] or r["fbk_a"]) for r in rows)
    assert post.analyse(*record(rows))["overlap_errors"] == 0


def test_short_az_sht_is_measured():
    """An AZ stage's SHT cut to two half ticks gives min_sht_us of 2 half ticks."""
    rows = sequence()
    k = next(i for i, row in enumerate(rows) if row["sht_a"] and row["azf_a"])
    assert rows[k - 1]["sht_a"] and not rows[k - 2]["sht_a"]   # closed from the row before
    for row in rows[k + 1:k + 8]:
        row["sht_a"] = 0
    assert post.analyse(*record(rows))["min_sht_us"] == pytest.approx(2 * HALF * 1e6, abs=0.005)


def test_dead_band_scales_with_time():
    """At half the clock rate the dead band doubles (catches a factor of 2)."""
    names, rows = record(sequence())
    rows[:, 0] *= 2
    assert post.analyse(names, rows)["dead_band_us"] == pytest.approx(3.125, abs=0.01)


def test_missing_column_fails(tmp_path):
    names, rows = record(sequence(3))
    keep = [i for i, name in enumerate(names) if name != "nul_c"]
    with pytest.raises(ValueError, match="nul_c"):
        post.analyse([names[i] for i in keep], rows[:, keep])


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "seq_tran.dat"
    path.write_text("time v(vdd)\n0 5\n1e-9 five\n")
    with pytest.raises(ValueError):
        post.read_table(path)
    path.write_text("")
    with pytest.raises(ValueError):
        post.read_table(path)


def test_reads_wrdata_names(tmp_path):
    names, rows = record(sequence(3))
    path = tmp_path / "seq_tran.dat"
    header = ["time", "v(vdd)", "v(sync)"] + [f"v(xdut.xana.{n}_h)" for n in post.PHASES]
    np.savetxt(path, rows, header=" ".join(header), comments="")
    got, table = post.read_table(path)
    assert got == names
    assert table.shape == rows.shape
