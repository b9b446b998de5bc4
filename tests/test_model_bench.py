# ------------------------------------------------------------------------------
# test_model_bench.py  model bench's decks and the SV model
# ------------------------------------------------------------------------------
import os
import shutil
import subprocess

import pytest

import model_bench as mb
from ppp_meas import MeasureError, read_figures



# buffer order
def test_buffer_order_follows_the_top_level():
    order = mb.buffer_order()
    assert order[:4] == ["sync", "pho", "phd", "in_a"]
    assert order[-1] == "nul_c"


def test_buffer_order_rejects_a_short_list(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text("XBO_PHO s_pho VSS VSS DVDD DVDD pho sky130_fd_sc_hd__buf_1\n")
    with pytest.raises(MeasureError, match="24"):
        mb.buffer_order(str(top))


def test_buffer_order_rejects_a_crossed_buffer(tmp_path):
    lines = open(os.path.join(mb.ROOT, "spice", "skylark_trio.spice")).read()
    top = tmp_path / "top.spice"
    top.write_text(lines.replace("XBO_PHD s_phd", "XBO_PHD s_pho"))
    with pytest.raises(MeasureError, match="drives"):
        mb.buffer_order(str(top))


# configurations
def test_held_states_follow_the_sequence():
    assert mb.state_roles(1) == ["input", "feedback", "az_ref"]
    assert mb.state_roles(2) == ["input", "az_cm", "feedback"]
    assert mb.state_roles(4) == ["feedback", "input", "az_cm"]
    assert mb.state_roles(6) == ["az_cm", "feedback", "input"]


def test_phase_levels_of_a_held_state():
    levels = mb.phase_levels(mb.role_config(mb.state_roles(3)))
    assert levels["pho"] == 1 and levels["phd"] == 0
    assert (levels["azf_a"], levels["nul_a"], levels["amp_a"]) == (1, 1, 0)
    assert (levels["in_b"], levels["amp_b"], levels["fbk_b"]) == (1, 1, 0)
    assert (levels["fbk_c"], levels["amp_c"], levels["in_c"]) == (1, 1, 0)
    assert sum(levels.values()) == 7


def test_phase_levels_reject_two_gate_switches():
    with pytest.raises(MeasureError, match="two gate"):
        mb.phase_levels({"pho": 1, "phd": 0, "a": {"in", "fbk"}, "b": set(), "c": set()})


def test_phase_levels_reject_an_unknown_phase():
    with pytest.raises(MeasureError, match="unknown"):
        mb.phase_levels({"pho": 1, "phd": 0, "a": {"inp"}, "b": set(), "c": set()})


def test_held_deck_holds_each_role_at_its_auto_zero():
    az = {n: 0.7 for n in mb.AZ_NAMES}
    az["azp_cm_a"], az["azp_ref_a"] = 0.111, 0.222
    deck = mb.held_deck("h.spice", "n.spice", mb.buffer_order(), 1.8, az)
    states = deck.split("alter @vs_sync[dc]")[1:]
    assert len(states) == 6
    assert "alter @vap_a[dc] = 0.111" in states[0]   # step 1: A input, at the CM
    assert "alter @vap_a[dc] = 0.222" in states[3]   # step 4: A feedback, at REF
    assert "alter @vap_a[dc] = 0.111" in states[5]   # step 6: A auto-zeroed at the CM


# parameters
def _gm(g_in=1.2e-4, g_fb=-1.2e-4):
    gm = {}
    for s in "abc":
        gm.update({f"g_input_{s}_s": g_in, f"g_feedback_{s}_s": g_fb, f"cg_{s}_f": 3e-13,
                   f"i0_input_{s}_a": 1.2e-10, f"i0_feedback_{s}_a": -2.4e-10})
    return gm


def _held(**over):
    held = {}
    for n in range(1, 7):
        held.update({f"loop_{n}": 1e6, f"loop_100k_{n}": 0.8, f"cout_{n}_f": 1e-11,
                     f"gain_out_{n}": 10.0, f"gain_fb_{n}": 1.0})
    held.update(over)
    return held


def test_parameters_refer_offsets_to_the_gates():
    text = mb.model_parameters({}, _gm(), _held(gain_fb_3=0.95))
    values = dict(line.split() for line in text.splitlines())
    assert len(values) == 40
    assert float(values["os_cm_a"]) == pytest.approx(-1e-6)
    assert float(values["os_ref_b"]) == pytest.approx(-2e-6)
    assert float(values["gm_ref_c"]) == pytest.approx(1.2e-4)
    assert float(values["crossover_2"]) == pytest.approx(8e4)
    assert float(values["beta_1"]) == pytest.approx(0.1)
    assert float(values["beta_3"]) == pytest.approx(0.095)


def test_parameters_reject_a_feedback_stage_of_the_wrong_sign():
    with pytest.raises(MeasureError, match="wrong sign"):
        mb.model_parameters({}, _gm(g_fb=1.2e-4), _held())


def test_parameters_reject_a_negative_loop_gain():
    with pytest.raises(MeasureError, match="state 4"):
        mb.model_parameters({}, _gm(), _held(loop_4=-3.0))


# rotating deck
def test_rotating_deck_takes_the_run_netlist(tmp_path):
    deck = mb.rotating_deck("/h/header.spice", "/n/cells.spice", str(tmp_path))
    assert ".include /h/header.spice" in deck and ".include /n/cells.spice" in deck
    assert "spice/ppp_core.spice" not in deck
    assert "probe_delvto_v" in deck
    assert "$ROOT" not in (tmp_path / "skylark_trio.spice").read_text()


def test_rotating_deck_fails_when_dem_changes(tmp_path):
    dem = tmp_path / "dem.sp"
    dem.write_text(open(os.path.join(mb.ROOT, "benches", "dem.sp")).read().replace(".control", "* none"))
    with pytest.raises(MeasureError, match="no longer"):
        mb.rotating_deck("h", "n", str(tmp_path), str(dem))


# the SV model
@pytest.fixture(scope="module")
def model_binary(tmp_path_factory):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not on PATH")
    folder = tmp_path_factory.mktemp("model")
    return str(folder), mb.build_model(str(folder))


def _run(model, text):
    return read_figures(mb.run_model(model[0], text, model[1]), mb.MODEL_NAMES)


def _fails(model, text):
    return mb.run_model(model[0], text, model[1])


def _params(**over):
    p = {f"gm_{w}_{s}": 1.2e-4 for w in ("cm", "ref") for s in "abc"}
    p.update({f"os_{w}_{s}": 0.0 for w in ("cm", "ref") for s in "abc"})
    p.update({f"cg_{s}": 0.0 for s in "abc"})
    p.update({f"loop_{n}": 1e9 for n in range(1, 7)})
    p.update({f"crossover_{n}": 8e4 for n in range(1, 7)})
    p.update({f"cout_{n}": 1e-11 for n in range(1, 7)})
    p.update({f"beta_{n}": 0.1 for n in range(1, 7)})
    p["vin"] = 0.04
    p.update(over)
    return "".join(f"{k} {v:.12e}\n" for k, v in p.items())


def test_model_of_equal_stages_has_no_error(model_binary):
    fig = _run(model_binary, _params())
    assert abs(fig["model_gain_err_pct"]) < 1e-6
    assert abs(fig["model_ripple_mv"]) < 1e-6


def test_model_cm_term_passes_straight_through(model_binary):
    p = {f"gm_cm_{s}": 1.2e-4 * 1.001 for s in "abc"}
    fig = _run(model_binary, _params(**p))
    assert fig["model_gain_err_pct"] == pytest.approx(0.1, abs=1e-5)
    assert fig["model_cm_term_pct"] == pytest.approx(0.1, abs=1e-5)


def test_model_mismatch_leaves_delta_squared_over_two(model_binary):
    # A 2% above B and C: pairs AB and CA see 2%, BC none; the residual is (2 x 0.02^2) / 6
    fig = _run(model_binary, _params(gm_cm_a=1.224e-4, gm_ref_a=1.224e-4))
    assert fig["model_dem_residual_pct"] == pytest.approx(100 * 2 * 0.02 ** 2 / 6, rel=0.02)
    assert fig["model_gain_err_pct"] == pytest.approx(fig["model_dem_residual_pct"], rel=0.05)
    assert fig["model_mm_ab_pct"] == pytest.approx(2.0, rel=1e-6)
    assert fig["model_mm_ca_pct"] == pytest.approx(-100 * 0.02 / 1.02, rel=1e-5)
    assert fig["model_held_gain_1"] == pytest.approx(1.02, rel=1e-6)   # A over B
    assert fig["model_held_gain_4"] == pytest.approx(1 / 1.02, rel=1e-6)   # B over A
    # OUT at +40 mV steps by 10 x 40 mV x 2% about the average
    assert fig["model_ripple_mv"] == pytest.approx(8.0 * (1.02 - (1 + 2 * 0.02 ** 2 / 6)) / 0.02, rel=0.05)


def test_model_offsets_cancel_when_equal_at_both_common_modes(model_binary):
    fig = _run(model_binary, _params(os_cm_a=5e-6, os_ref_a=5e-6))
    assert abs(fig["model_offset_uv"]) < 1e-3


def test_model_offset_is_the_difference_between_common_modes(model_binary):
    # stage A's residual 6 uV at the CM, 0 at REF: input twice out of six steps
    fig = _run(model_binary, _params(os_cm_a=6e-6))
    assert fig["model_offset_uv"] == pytest.approx(-2.0, rel=1e-3)


def test_model_finite_loop_gain(model_binary):
    fig = _run(model_binary, _params(**{f"loop_{n}": 1e4 for n in range(1, 7)}))
    assert fig["model_gain_err_pct"] == pytest.approx(-0.01, rel=1e-3)


def test_model_boundary_charge_at_each_new_feedback_stage(model_binary):
    # 0.3 pF from REF to FB at steps 2, 4 and 6, out of 10 pF at OUT with beta 0.1, held
    # 3 half ticks and restored at 80 kHz: each costs 0.1 x 0.03 x (0.9375 + 1.989) / 20
    fig = _run(model_binary, _params(**{f"cg_{s}": 3e-13 for s in "abc"}))
    per_step = 0.1 * 0.03 * (0.9375e-6 + 1 / (2 * 3.141592653589793 * 8e4)) / 20e-6
    assert fig["model_boundary_term_pct"] == pytest.approx(-100 * 3 * per_step / 6, rel=1e-4)
    assert fig["model_gain_err_pct"] == pytest.approx(fig["model_boundary_term_pct"], rel=1e-3)
    assert fig["model_held_gain_2"] == pytest.approx(1.0, abs=1e-6)


def test_model_boundary_charge_only_where_the_feedback_stage_changes(model_binary):
    # stage C alone has gate capacitance: it takes the feedback role at step 2 only
    fig = _run(model_binary, _params(cg_c=3e-13))
    per_step = 0.1 * 0.03 * (0.9375e-6 + 1 / (2 * 3.141592653589793 * 8e4)) / 20e-6
    assert fig["model_boundary_term_pct"] == pytest.approx(-100 * per_step / 6, rel=1e-4)


def test_model_fails_on_a_missing_parameter(model_binary):
    text = "".join(l for l in _params().splitlines(True) if not l.startswith("loop_3"))
    with pytest.raises(MeasureError, match="39 of 40"):
        _fails(model_binary, text)


def test_model_fails_on_a_duplicate(model_binary):
    with pytest.raises(MeasureError, match="twice"):
        _fails(model_binary, _params() + "vin 0.04\n")


def test_model_fails_on_a_garbled_file(model_binary):
    with pytest.raises(MeasureError):
        _fails(model_binary, _params().replace("vin 4.0", "vin four"))


def test_model_fails_on_an_unknown_name(model_binary):
    with pytest.raises(MeasureError, match="unknown"):
        _fails(model_binary, _params() + "gm_cm_d 1e-4\n")
