# ------------------------------------------------------------------------------
# test_ppp_solver.py  the test-mode solver on known and bad readings
# ------------------------------------------------------------------------------
import math
import os
import subprocess
import sys

import numpy as np
import pytest

import ppp_solver as ps

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
SOLVER = os.path.join(os.path.dirname(CASES), "..", "python", "ppp_solver.py")

# gm of A, B, C (relative); the case files hold the gains of this set at 9.9987 V/V
GM = {"A": 1.0030, "B": 0.9965, "C": 1.0012}
COMMON = 9.9987


def truth(gm):
    return {"mm_ab_pct": (gm["A"] / gm["B"] - 1) * 100,
            "mm_bc_pct": (gm["B"] / gm["C"] - 1) * 100,
            "mm_ca_pct": (gm["C"] / gm["A"] - 1) * 100}


def held_gains(gm, common=COMMON):
    return {state: common * gm[stage_in] / gm[stage_fb]
            for state, (stage_in, stage_fb) in ps.ROLES.items()}


def figures(text):
    found = {}
    for line in text.splitlines():
        name, value = line.split("=")
        found[name.strip()] = float(value)
    return found


def assert_recovered(result, gm, tol=1e-5):
    for name, value in truth(gm).items():
        assert result[name] == pytest.approx(value, abs=tol), name


# ------------------------------------------------------------------------------
# known answers
# ------------------------------------------------------------------------------

def test_roles_follow_the_sequence():
    assert ps.ROLES == {1: ("A", "B"), 2: ("A", "C"), 3: ("B", "C"),
                        4: ("B", "A"), 5: ("C", "A"), 6: ("C", "B")}


def test_known_set_is_unequal_and_of_both_signs():
    # with a 1e-5 pp tolerance, a swapped sign, pair or a factor of 2 shows
    values = sorted(truth(GM).values())
    assert values[0] < 0 < values[-1]
    magnitudes = sorted(abs(v) for v in values)
    assert all(b > 1.3 * a for a, b in zip(magnitudes, magnitudes[1:]))


@pytest.mark.parametrize("gm", [GM, {"A": 1 / GM["A"], "B": 1 / GM["B"], "C": 1 / GM["C"]},
                                {"A": 0.9958, "B": 1.0007, "C": 1.0021}])
def test_recovers_mismatches(gm):
    result = ps.solve(held_gains(gm))
    assert_recovered(result, gm, tol=1e-9)
    assert result["gain_common_vv"] == pytest.approx(COMMON, rel=1e-12)
    assert result["resid_ppm"] < 1e-3
    assert result["consistent"] == 1
    closure = ((1 + result["mm_ab_pct"] / 100) * (1 + result["mm_bc_pct"] / 100)
               * (1 + result["mm_ca_pct"] / 100))
    assert closure == pytest.approx(1.0, abs=1e-12)


@pytest.mark.parametrize("order", [[1, 2, 3, 4, 5, 6], [6, 5, 4, 3, 2, 1],
                                   [4, 1, 6, 3, 5, 2], [2, 5, 3, 6, 1, 4]])
def test_order_of_readings_does_not_matter(order, capsys):
    gains = held_gains(GM)
    code = ps.main([f"{state}={gains[state]!r}" for state in order])
    assert code == 0
    assert_recovered(figures(capsys.readouterr().out), GM)


@pytest.mark.parametrize("factor", [0.97, 1.0, 1.04])
def test_common_factor_stays_out_of_mismatches(factor):
    result = ps.solve(held_gains(GM, COMMON * factor))
    assert_recovered(result, GM, tol=1e-9)
    assert result["gain_common_vv"] == pytest.approx(COMMON * factor, rel=1e-12)


def test_out_readings_with_offset(capsys):
    gains = held_gains(GM)
    offset = -2.5e-3
    tokens = [f"{s}={0.04 * g + offset!r},{-0.04 * g + offset!r}" for s, g in gains.items()]
    assert ps.main(tokens[::-1]) == 0
    result = figures(capsys.readouterr().out)
    assert_recovered(result, GM)
    assert result["gain_common_vv"] == pytest.approx(COMMON, rel=1e-6)


def test_step_scales_the_common_gain_only():
    gains = held_gains(GM)
    tokens = [f"{s}={0.05 * g!r},{-0.05 * g!r}" for s, g in gains.items()]
    result = ps.solve(ps.parse_tokens(tokens, step_mv=100.0))
    assert_recovered(result, GM, tol=1e-9)
    assert result["gain_common_vv"] == pytest.approx(COMMON, rel=1e-12)


@pytest.mark.parametrize("name", ["solver_gains.csv", "solver_out.csv"])
def test_csv_files(name, capsys):
    assert ps.main(["--csv", os.path.join(CASES, name)]) == 0
    result = figures(capsys.readouterr().out)
    assert_recovered(result, GM)
    assert result["gain_common_vv"] == pytest.approx(COMMON, rel=1e-7)
    assert result["consistent"] == 1
    for state, gain in held_gains(GM).items():
        assert result[f"gain_{state}_vv"] == pytest.approx(gain, rel=1e-7)


def test_signoff_values_by_sample():
    path = os.path.join(CASES, "solver_values.csv")
    assert_recovered(ps.solve(ps.read_values(path, 1)), GM)
    second = ps.read_values(path, 2)
    assert second == {1: 10.021, 2: 9.992, 3: 9.971, 4: 9.979, 5: 10.008, 6: 10.029}


def test_signoff_values_split_between_runs(capsys):
    paths = [os.path.join(CASES, f"solver_values_states{part}.csv") for part in ("456", "123")]
    assert ps.read_values(paths, 1) == ps.read_values(os.path.join(CASES, "solver_values.csv"), 1)
    fails(["--values", paths[0], "--values", os.path.join(CASES, "solver_values.csv")], capsys,
          "state 4 is read twice")
    fails(["--values", paths[0]], capsys, "no reading of state 1, 2, 3")


# ------------------------------------------------------------------------------
# consistency
# ------------------------------------------------------------------------------

def noisy(ppm, seed):
    rng = np.random.default_rng(seed)
    return {s: g * (1 + ppm * 1e-6 * rng.standard_normal())
            for s, g in held_gains(GM).items()}


def test_small_noise_stays_consistent():
    result = ps.solve(noisy(20, 3))
    assert 1 < result["resid_ppm"] < 40
    assert_recovered(result, GM, tol=0.01)
    assert result["consistent"] == 1


def test_noise_raises_the_residual():
    residuals = [ps.solve(noisy(ppm, 7))["resid_ppm"] for ppm in (0, 30, 300, 3000)]
    assert residuals == sorted(residuals)
    assert residuals[-1] > 30 * residuals[1]


def test_residual_of_one_bad_reading():
    # one gain 0.1% off, the rest exact: the fit spreads it, and sqrt(3/6) of it stays
    gains = held_gains(GM)
    gains[3] *= math.exp(1e-3)
    result = ps.solve(gains)
    assert result["resid_ppm"] == pytest.approx(1e3 * math.sqrt(0.5) / math.sqrt(6), rel=1e-3)


def test_inconsistent_set_is_flagged(capsys):
    gains = held_gains(GM)
    gains[5] *= 1.002
    code = ps.main([f"{s}={g!r}" for s, g in gains.items()])
    captured = capsys.readouterr()
    assert code == 2
    result = figures(captured.out)
    assert result["consistent"] == 0
    assert result["resid_ppm"] > ps.MAX_RESID_PPM
    assert captured.err.count("\n") == 1 and "inconsistent" in captured.err


def test_bound_is_an_option(capsys):
    gains = noisy(300, 11)
    tokens = [f"{s}={g!r}" for s, g in gains.items()]
    resid = ps.solve(gains)["resid_ppm"]
    assert ps.main(tokens + ["--max-resid-ppm", f"{resid * 1.01}"]) == 0
    assert ps.main(tokens + ["--max-resid-ppm", f"{resid * 0.99}"]) == 2
    capsys.readouterr()


# ------------------------------------------------------------------------------
# bad readings
# ------------------------------------------------------------------------------

GOOD = [f"{s}={g!r}" for s, g in held_gains(GM).items()]


def fails(argv, capsys, words):
    assert ps.main(argv) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.count("\n") == 1 and captured.err.startswith("ppp_solver: ")
    assert words in captured.err


@pytest.mark.parametrize("tokens,words", [
    (GOOD[:5], "no reading of state 6"),
    (GOOD[1:], "no reading of state 1"),
    (GOOD + [GOOD[2]], "state 3 is read twice"),
    (GOOD[:5] + ["5=10.0"], "state 5 is read twice"),
    (GOOD[:5] + ["7=10.0"], "state 7 is not one of 1 to 6"),
    (GOOD[:5] + ["0=10.0"], "state 0 is not one of 1 to 6"),
    (GOOD[:5] + ["6.5=10.0"], "state 6.5 is not one of 1 to 6"),
    (GOOD[:5] + ["six=10.0"], "is not a number"),
    (GOOD[:5] + ["6=4.99"], "outside 5 to 20"),
    (GOOD[:5] + ["6=20.01"], "outside 5 to 20"),
    (GOOD[:5] + ["6=-10.0"], "outside 5 to 20"),
    (GOOD[:5] + ["6=1O.0"], "is not a number"),
    (GOOD[:5] + ["6=nan"], "not finite"),
    (GOOD[:5] + ["6=inf"], "not finite"),
    (GOOD[:5] + ["6="], "is not STATE=GAIN"),
    (GOOD[:5] + ["6:10.0"], "is not STATE=GAIN"),
    (GOOD[:5] + ["6=0.4,-0.4,0.1"], "has 3 values"),
    (GOOD[:5] + ["6=-0.4,0.4"], "outside 5 to 20"),
    (GOOD[:5] + ["6=0.4,x"], "is not a number"),
])
def test_bad_tokens(tokens, words, capsys):
    fails(tokens, capsys, words)


@pytest.mark.parametrize("name,words", [
    ("solver_bad_header.csv", "is not state,gain_vv"),
    ("solver_missing_state.csv", "no reading of state 5"),
    ("solver_duplicate_state.csv", "state 3 is read twice"),
    ("solver_state_range.csv", "state 7 is not one of 1 to 6"),
    ("solver_gain_range.csv", "outside 5 to 20"),
    ("solver_not_number.csv", "is not a number"),
    ("solver_short_row.csv", "has 2 fields, not 3"),
    ("solver_empty.csv", "holds no readings"),
    ("no_such_file.csv", "can't read"),
])
def test_bad_csv(name, words, capsys):
    fails(["--csv", os.path.join(CASES, name)], capsys, words)


@pytest.mark.parametrize("name,sample,words", [
    ("solver_values_missing.csv", 2, "no reading of state 5"),
    ("solver_values.csv", 3, "no row testmode_gain of sample 3"),
    ("no_such_values.csv", 1, "can't read"),
    ("solver_values_garbled.csv", 1, "names no state and sample"),
    ("solver_gains.csv", 1, "is not a signoff values table"),
])
def test_bad_values(name, sample, words, capsys):
    fails(["--values", os.path.join(CASES, name), "--sample", str(sample)], capsys, words)


def test_readings_given_once(capsys):
    fails([], capsys, "give the readings once")
    fails(GOOD + ["--csv", os.path.join(CASES, "solver_gains.csv")], capsys, "give the readings once")


def test_options_are_checked(capsys):
    fails(GOOD + ["--step-mv", "0"], capsys, "is not a positive step")
    fails(GOOD + ["--max-resid-ppm", "-1"], capsys, "is not a bound")
    fails(GOOD + ["--sample", "one"], capsys, "invalid int value")
    fails(GOOD + ["--gain", "10"], capsys, "unrecognized arguments")


def test_command_line_exit_codes():
    good = subprocess.run([sys.executable, SOLVER, *GOOD], capture_output=True, text=True)
    assert good.returncode == 0
    assert figures(good.stdout)["mm_ab_pct"] == pytest.approx(truth(GM)["mm_ab_pct"], abs=1e-5)
    bad = subprocess.run([sys.executable, SOLVER, *GOOD[:5]], capture_output=True, text=True)
    assert bad.returncode == 1 and bad.stdout == ""
