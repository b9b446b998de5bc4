# ------------------------------------------------------------------------------
# test_flow_report.py  seq_flow figures from known router and STA reports
# ------------------------------------------------------------------------------
import os
import subprocess
import sys

import pytest

import flow_report

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
ROOT = os.path.dirname(HERE)
SCRIPT = os.path.join(ROOT, "python", "flow_report.py")
FLOW = os.path.join(ROOT, "flow", "seq_flow.sh")


def case(name):
    return os.path.join(CASES, name)


def read(name):
    with open(case(name)) as handle:
        return handle.read()


def relabel(text, corner):
    first, rest = text.split("\n", 1)
    return f"corner {corner}\n{rest}"


def run(*args, env=None):
    return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True, env=env)


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        if "=" in line and not line.startswith("#"):
            name, value = line.split("=")
            found[name.strip()] = float(value)
    return found


# ------------------------------------------------------------------------------
# Router
# ------------------------------------------------------------------------------
def test_route_takes_the_last_iteration():
    assert flow_report.route_violations(read("flow_route.log")) == 0


def test_route_left_violations_count():
    assert flow_report.route_violations(read("flow_route_left.log")) == 5


@pytest.mark.parametrize("name", ["flow_route_cut.log", "flow_route_garbled.log"])
def test_route_bad_log_fails(name):
    with pytest.raises(flow_report.ReportError):
        flow_report.route_violations(read(name))


def test_route_empty_log_fails():
    with pytest.raises(flow_report.ReportError):
        flow_report.route_violations("")


# ------------------------------------------------------------------------------
# One corner
# ------------------------------------------------------------------------------
def test_slow_worst_paths():
    timing = flow_report.read_timing(read("flow_sta_slow.rpt"), "slow")
    assert timing["setup"] == (pytest.approx(127.6634, abs=1e-4), "sht_c")
    assert timing["hold"] == (pytest.approx(0.3436, abs=1e-4), "tm3[2]$_DFF_PN0_")
    assert timing["violators"] == 0


def test_fast_worst_paths():
    timing = flow_report.read_timing(read("flow_sta_fast.rpt"), "fast")
    assert timing["setup"][0] == pytest.approx(129.7007, abs=1e-4)
    assert timing["hold"][0] == pytest.approx(0.1325, abs=1e-4)


def test_negative_slack_keeps_its_sign():
    text = read("flow_sta_fast.rpt").replace("0.1325   slack (MET)", "-0.1325   slack (VIOLATED)")
    timing = flow_report.read_timing(text, "fast")
    assert timing["hold"][0] == pytest.approx(-0.1325, abs=1e-4)


def test_sign_against_verdict_fails():
    text = read("flow_sta_fast.rpt").replace("0.1325   slack (MET)", "-0.1325   slack (MET)")
    with pytest.raises(flow_report.ReportError):
        flow_report.read_timing(text, "fast")


def test_wrong_corner_fails():
    with pytest.raises(flow_report.ReportError):
        flow_report.read_timing(read("flow_sta_slow.rpt"), "fast")


@pytest.mark.parametrize("name", [
    "flow_sta_garbled.rpt",
    "flow_sta_cut.rpt",
    "flow_sta_unconstrained.rpt",
    "flow_sta_no_derate.rpt",
    "flow_sta_no_paths.rpt",
])
def test_bad_report_fails(name):
    with pytest.raises(flow_report.ReportError):
        flow_report.read_timing(read(name), "slow")


# ------------------------------------------------------------------------------
# Worst over corners
# ------------------------------------------------------------------------------
def test_worst_over_corners_either_order():
    slow = flow_report.read_timing(read("flow_sta_slow.rpt"), "slow")
    fast = flow_report.read_timing(read("flow_sta_fast.rpt"), "fast")
    for timings in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        worst = flow_report.worst_over_corners(timings)
        assert worst["setup"][:2] == (pytest.approx(127.6634, abs=1e-4), "slow")
        assert worst["hold"][:2] == (pytest.approx(0.1325, abs=1e-4), "fast")


def test_worst_follows_the_values_not_the_names():
    slow = flow_report.read_timing(relabel(read("flow_sta_fast.rpt"), "slow"), "slow")
    fast = flow_report.read_timing(relabel(read("flow_sta_slow.rpt"), "fast"), "fast")
    worst = flow_report.worst_over_corners({"slow": slow, "fast": fast})
    assert worst["setup"][:2] == (pytest.approx(127.6634, abs=1e-4), "fast")
    assert worst["hold"][:2] == (pytest.approx(0.1325, abs=1e-4), "slow")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_cli_prints_three_figures(order):
    args = ["--route", case("flow_route.log")]
    for corner in order:
        args += ["--sta", corner, case(f"flow_sta_{corner}.rpt")]
    result = run(*args)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {
        "route_violations": 0,
        "setup_slack_ns": pytest.approx(127.6634, abs=1e-4),
        "hold_slack_ns": pytest.approx(0.1325, abs=1e-4),
    }
    assert "# setup worst at slow" in result.stdout
    assert "# hold worst at fast" in result.stdout


@pytest.mark.parametrize("route, slow", [
    ("flow_route.log", "missing.rpt"),
    ("missing.log", "flow_sta_slow.rpt"),
    ("flow_route.log", "flow_sta_garbled.rpt"),
    ("flow_route_cut.log", "flow_sta_slow.rpt"),
])
def test_cli_bad_input_prints_no_figure(route, slow):
    result = run("--route", case(route), "--sta", "slow", case(slow), "--sta", "fast", case("flow_sta_fast.rpt"))
    assert result.returncode != 0
    assert figures(result.stdout) == {}


def test_flow_without_orfs_fails(tmp_path):
    env = dict(os.environ, FLOW_HOME=str(tmp_path / "noflow"))
    result = subprocess.run(["bash", FLOW, str(tmp_path / "work")], capture_output=True, text=True, env=env)
    assert result.returncode != 0
    assert figures(result.stdout) == {}
