# ------------------------------------------------------------------------------
# test_coupling.py  coupling imbalance reader on known netlists
# ------------------------------------------------------------------------------
import os
import subprocess
import sys

import pytest

import coupling

CASES = os.path.join(os.path.dirname(__file__), "cases")
SCRIPT = os.path.join(os.path.dirname(CASES), "..", "python", "coupling.py")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# known answers
def test_worst_pair_and_value():
    imbalance, control, pair = coupling.worst_imbalance(read("coupling_known.spice"))
    assert imbalance == pytest.approx(0.20, abs=1e-6)
    assert control == "fbk_b_hb"
    assert pair == ("izp_b", "izn_b")


def test_swapped_lines_same_answer():
    imbalance, control, pair = coupling.worst_imbalance(read("coupling_known_swapped.spice"))
    assert imbalance == pytest.approx(0.20, abs=1e-6)
    assert control == "fbk_b_hb"


def test_worst_found_late_in_order():
    imbalance, control, pair = coupling.worst_imbalance(read("coupling_known_late.spice"))
    assert imbalance == pytest.approx(0.40, abs=1e-6)
    assert control == "sht_c_h"
    assert pair == ("op_c", "on_c")


def test_units():
    assert coupling.parse_value("0.3fF") == pytest.approx(0.3e-15)
    assert coupling.parse_value("1.0e-16") == pytest.approx(1e-16)
    assert coupling.parse_value("2p") == pytest.approx(2e-12)


# inputs that must fail
def test_garbled_value_fails():
    with pytest.raises(coupling.NetlistError):
        coupling.worst_imbalance(read("coupling_garbled.spice"))


def test_missing_pair_net_fails():
    with pytest.raises(coupling.NetlistError):
        coupling.worst_imbalance(read("coupling_no_pair.spice"))


def test_no_capacitors_fails():
    text = "\n".join(line for line in read("coupling_known.spice").splitlines()
                     if not line.startswith("C"))
    with pytest.raises(coupling.NetlistError):
        coupling.worst_imbalance(text)


def test_command_exit_codes(tmp_path):
    env = dict(os.environ, SIGNOFF_NETLIST=os.path.join(CASES, "coupling_known.spice"))
    good = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)
    assert good.returncode == 0
    assert "imbalance_ff = 0.2000" in good.stdout
    env["SIGNOFF_NETLIST"] = str(tmp_path / "absent.spice")
    missing = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)
    assert missing.returncode != 0
    assert "imbalance_ff" not in missing.stdout
    env["SIGNOFF_NETLIST"] = os.path.join(CASES, "coupling_garbled.spice")
    garbled = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)
    assert garbled.returncode != 0
