# ------------------------------------------------------------------------------
# test_model_bench.py  model bench's decks and the SV model
# ------------------------------------------------------------------------------
import os
import re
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


# deck walk
def _walk(deck):
    """{echo name: source settings when it is printed}, from the element lines and the
    alters of the control block in deck order."""
    settings, seen = {}, {}
    for line in deck.splitlines():
        element = re.match(r"^(V\w+)\s+\S+\s+\S+\s+dc\s+(\S+)(?:\s+ac\s+(\S+)(?:\s+(\S+))?)?\s*$", line, re.I)
        alter = re.match(r"^alter @(\w+)\[(\w+)\] = (\S+)$", line)
        echo = re.match(r'^echo "(\w+) = ', line)
        if element:
            name = element.group(1).lower()
            settings[name, "dc"] = element.group(2)
            if element.group(3):
                settings[name, "acmag"] = element.group(3)
                settings[name, "acphase"] = element.group(4) or "0"
        elif alter:
            settings[alter.group(1), alter.group(2)] = alter.group(3)
        elif echo:
            seen[echo.group(1)] = dict(settings)
    return seen


def _az_levels():
    # every nulling input its own value, so that a swapped level or stage shows
    return {name: round(0.5 + 0.01 * k, 2) for k, name in enumerate(mb.AZ_NAMES)}


def _drive(at):
    return tuple(float(at[source, "acmag"]) for source in ("vsp", "vsn")) + (float(at["vsn", "acphase"]),)


def test_gm_deck_holds_each_stage_at_the_auto_zero_of_its_role():
    az = _az_levels()
    seen = _walk(mb.gm_deck("h.spice", "n.spice", mb.buffer_order(), 1.8, az))
    for k, s in enumerate(mb.STAGES):
        for role, which in (("input", "cm"), ("feedback", "ref")):
            for figure in (f"i0_{role}_{s}_a", f"g_{role}_{s}_s"):
                at = seen[figure]
                for o in mb.STAGES:
                    level = which if o == s else "ref"
                    assert float(at[f"vap_{o}", "dc"]) == az[f"azp_{level}_{o}"], (figure, o)
                    assert float(at[f"van_{o}", "dc"]) == az[f"azn_{level}_{o}"], (figure, o)


def test_gm_deck_drives_one_volt_differential_into_the_input_stage():
    seen = _walk(mb.gm_deck("h.spice", "n.spice", mb.buffer_order(), 1.8, _az_levels()))
    for s in mb.STAGES:
        assert _drive(seen[f"g_input_{s}_s"]) == (0.5, 0.5, 180.0)
        assert float(seen[f"g_input_{s}_s"]["vfbs", "acmag"]) == 0.0
        assert _drive(seen[f"g_feedback_{s}_s"])[:2] == (0.0, 0.0)
        assert float(seen[f"g_feedback_{s}_s"]["vfbs", "acmag"]) == 1.0


def test_held_deck_drives_one_volt_differential_for_the_gain():
    seen = _walk(mb.held_deck("h.spice", "n.spice", mb.buffer_order(), 1.8, _az_levels()))
    for n in range(1, 7):
        assert _drive(seen[f"gain_out_{n}"]) == (0.5, 0.5, 180.0)
        assert float(seen[f"gain_out_{n}"]["vinj", "acmag"]) == 0.0
        assert _drive(seen[f"loop_{n}"])[:2] == (0.0, 0.0)
        assert float(seen[f"loop_{n}"]["vinj", "acmag"]) == 1.0


def test_block_decks_set_the_input_sources_at_half_a_volt_each():
    for deck in (mb.az_deck("h.spice", "n.spice", mb.buffer_order(), 1.8),
                 mb.gm_deck("h.spice", "n.spice", mb.buffer_order(), 1.8, _az_levels()),
                 mb.held_deck("h.spice", "n.spice", mb.buffer_order(), 1.8, _az_levels())):
        sources = [l.split() for l in deck.splitlines() if re.match(r"^Vs[pn]\s", l)]
        assert [t[5:] for t in sources] == [["ac", "0.5"], ["ac", "0.5", "180"]]


# ngspice runs
def _deck(body):
    return "\n".join(["* spice() test", "V1 a 0 dc 2", "R1 a b 1k", "R2 b 0 1k"] + body + [".end", ""])


def test_spice_returns_the_log_of_a_good_run(tmp_path):
    log = mb.spice(str(tmp_path), "good", _deck([".control", "op", "let t = v(b)", 'echo "vb = $&t"', ".endc"]), 30)
    assert read_figures(log, ["vb"])["vb"] == pytest.approx(1.0)
    assert "vb = 1" in (tmp_path / "good.log").read_text()


def test_spice_fails_on_a_deck_ngspice_rejects(tmp_path):
    with pytest.raises(MeasureError, match="exit 1"):
        mb.spice(str(tmp_path), "model", _deck(["M1 b a 0 0 nomodel w=1u l=1u", ".control", "op", ".endc"]), 30)


def test_spice_fails_on_an_error_in_the_control_block(tmp_path):
    # ngspice exits 0 here and prints the error
    with pytest.raises(MeasureError, match="Error"):
        mb.spice(str(tmp_path), "vector", _deck([".control", "op", "let t = v(nowhere)", 'echo "vb = $&t"', ".endc"]), 30)


def test_spice_fails_on_a_run_past_its_time(tmp_path):
    with pytest.raises(MeasureError, match="ran past"):
        mb.spice(str(tmp_path), "long", _deck(["C1 b 0 1n", ".control", "tran 1p 1 0 1p", ".endc"]), 0.5)


# the bench's own checks
def _canned(delvto_blocks, delvto_rotating):
    az = {name: 0.7 for name in mb.AZ_NAMES} | {"probe_delvto_v": delvto_blocks}
    gm = {}
    for s in mb.STAGES:
        gm |= {f"g_input_{s}_s": 1.2e-4, f"g_feedback_{s}_s": -1.2e-4, f"i0_input_{s}_a": 1e-10,
               f"i0_feedback_{s}_a": -1e-10, f"cg_{s}_f": 3e-13}
    held = {f"{q}_{n}{u}": v for n in range(1, 7) for q, u, v in
            (("gain_out", "", 10.0), ("gain_fb", "", 1.0), ("loop", "", 1e6), ("loop_100k", "", 0.8), ("cout", "_f", 1e-11))}
    rotating = {"fbp_v": 0.04, "fbn_v": -0.04, "outp_v": 0.4, "outn_v": -0.4, "vin_v": 0.04,
                "probe_delvto_v": delvto_rotating}

    def lines(values):
        return "".join(f"{k} = {v!r}\n" for k, v in values.items())

    def spice(folder, name, text, timeout):
        if name == "rotating":
            return lines(rotating)
        if name == "blocks_az":
            return lines(az)
        if name == "blocks_gm":
            return lines(gm)
        return lines(held)

    return spice, lines({name: 0.0 for name in mb.MODEL_NAMES})


@pytest.fixture
def bench_env(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param dvdd = 1.8\n")
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
            "SIGNOFF_DIR": str(tmp_path)}


def test_bench_runs_through_when_both_runs_draw_alike(bench_env, monkeypatch, capsys):
    spice, model = _canned(3.1e-3, 3.1e-3)
    monkeypatch.setattr(mb, "spice", spice)
    monkeypatch.setattr(mb, "run_model", lambda folder, params: model)
    assert mb.main(bench_env) == 0
    assert "probe_delvto_rotating_mv = 3.100000" in capsys.readouterr().out


@pytest.mark.parametrize("blocks, rotating", [(3.1e-3, 3.2e-3), (3.2e-3, 3.1e-3)])
def test_bench_fails_when_the_runs_draw_different_mismatch(bench_env, monkeypatch, capsys, blocks, rotating):
    spice, model = _canned(blocks, rotating)
    monkeypatch.setattr(mb, "spice", spice)
    monkeypatch.setattr(mb, "run_model", lambda folder, params: model)
    assert mb.main(bench_env) == 1
    assert "different mismatch" in capsys.readouterr().err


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


def _with(name, text):
    """The parameter file with one value replaced by `text` as written."""
    lines = _params().splitlines(True)
    hits = [k for k, line in enumerate(lines) if line.split()[0] == name]
    assert len(hits) == 1
    lines[hits[0]] = f"{name} {text}\n"
    return "".join(lines)


@pytest.mark.parametrize("name, text", [("gm_cm_a", "1.2.3e-4"), ("vin", "0.04x"), ("os_cm_b", "1e-6-2e-6"),
                                        ("loop_2", "1e"), ("cg_c", "."), ("beta_5", "nan"), ("vin", "0,04")])
def test_model_fails_on_a_garbled_number(model_binary, name, text):
    with pytest.raises(MeasureError, match=f"{name} = '{re.escape(text)}' is not a number"):
        _fails(model_binary, _with(name, text))


def test_model_fails_on_an_overflowing_number(model_binary):
    with pytest.raises(MeasureError, match="vin = 1e999 is not finite"):
        _fails(model_binary, _with("vin", "1e999"))


def test_model_fails_on_a_line_of_three_words(model_binary):
    with pytest.raises(MeasureError, match="line 40 .* not one name and one value"):
        _fails(model_binary, _with("vin", "0.04 0.05"))


def test_model_reads_every_plain_number_form(model_binary):
    # loop gain 1e4 in six spellings leaves -0.01 %, as in the finite loop gain test
    lines = _params().splitlines(True)
    for spelling in ("1E4", "+1e+4", "10000", "10000.", ".1e5", "1e4"):
        k = next(k for k, line in enumerate(lines) if line.startswith("loop_") and "e+09" in line)
        lines[k] = f"{lines[k].split()[0]}\t{spelling}\n\n"
    fig = _run(model_binary, "".join(lines))
    assert fig["model_gain_err_pct"] == pytest.approx(-0.01, rel=1e-3)


@pytest.mark.parametrize("name, value, message", [
    ("loop_1", "-1", "loop_1 = -1 is not a positive loop gain"),
    ("loop_6", "0", "loop_6 = 0 is not a positive loop gain"),
    ("gm_ref_b", "-1.2e-4", "gm_ref_b = -0.00012 is not a positive transconductance"),
    ("cg_c", "-1e-15", "cg_c = -1e-15 is a negative capacitance"),
    ("crossover_3", "0", "crossover_3 = 0 is not a positive frequency"),
    ("cout_4", "-1e-11", "cout_4 = -1e-11 is not a positive capacitance"),
    ("beta_2", "1.5", "beta_2 = 1.5 lies outside 0 to 1"),
    ("vin", "-0.04", "vin = -0.04 is not a positive input"),
])
def test_model_fails_on_an_impossible_value(model_binary, name, value, message):
    with pytest.raises(MeasureError, match=message):
        _fails(model_binary, _with(name, value))
