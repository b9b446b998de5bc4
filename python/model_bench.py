# ------------------------------------------------------------------------------
# model_bench.py  model bench: block runs, SV model, rotating run
# ------------------------------------------------------------------------------
"""The `model` command bench of skylark_trio.toml.

Runs in $SIGNOFF_DIR at one corner and sample. The block runs and the rotating run use
the same header (seed) and netlist, and the block decks place the chip's leaf instances
in the chip's own order (the 24 output buffers of skylark_trio_lb, then ppp_analog), so
that every device takes the same mismatch draw. Both print the threshold shift of one
input device of stage A to show it.
"""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from ppp_meas import MeasureError, dem_line, read_figures
from ppp_solver import ReadingError, solve

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STAGES = "abc"
PHASES = ["in", "fbk", "azi", "azf", "amp", "sht", "nul"]

# stage index of the input and feedback roles, steps 1..6 (the model's sequence)
INPUT = [0, 0, 1, 1, 2, 2]
FEEDBACK = [1, 2, 2, 0, 0, 1]
AZ = [2, 1, 0, 2, 1, 0]

PROBE = "m.{path}xcore.x6.msky130_fd_pr__pfet_g5v0d10v5"
CMTOP = 0          # the dem deck's input CM, as a share of VDD - 1.8 V
INPUT_CM = 0.0     # the same in volts, for the block decks
REF = 1.0
VIN = 0.04
SC_HD = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                     "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

# ------------------------------------------------------------------------------
# netlist pieces
# ------------------------------------------------------------------------------


def buffer_order(path=os.path.join(ROOT, "spice", "skylark_trio.spice")):
    """The output buffers' phase names in skylark_trio_lb's instance order."""
    names = []
    with open(path, encoding="utf-8") as fh:
        for line in fh:
            m = re.match(r"^XBO_(\w+)\s+s_(\w+)\s", line)
            if m:
                if m.group(1).lower() != m.group(2).lower():
                    raise MeasureError(f"buffer {m.group(1)} drives s_{m.group(2)}")
                names.append(m.group(2).lower())
    if len(names) != 24 or len(set(names)) != 24:
        raise MeasureError(f"expected 24 distinct output buffers, found {len(names)}")
    return names


def phase_levels(config):
    """1.8 V phase levels {phase: 0 or 1} for a configuration.

    config: {"pho": 0/1, "phd": 0/1, "a": set of phases, "b": ..., "c": ...}.
    """
    levels = {"sync": 0, "pho": int(config["pho"]), "phd": int(config["phd"])}
    for s in STAGES:
        on = set(config[s])
        unknown = on - set(PHASES)
        if unknown:
            raise MeasureError(f"unknown phases {sorted(unknown)} for stage {s}")
        if len(on & {"in", "fbk", "azi", "azf"}) > 1:
            raise MeasureError(f"stage {s}: two gate switches closed")
        for p in PHASES:
            levels[f"{p}_{s}"] = int(p in on)
    return levels


def role_config(roles, pho=1, phd=0):
    """Phases of a configuration from one role per stage (as in the held states)."""
    table = {"input": {"in", "amp"}, "feedback": {"fbk", "amp"},
             "az_ref": {"azf", "nul"}, "az_cm": {"azi", "nul"}, "az_ref_sht": {"azf", "sht"}, "az_cm_sht": {"azi", "sht"}}
    config = {"pho": pho, "phd": phd}
    for s, role in zip(STAGES, roles):
        if role not in table:
            raise MeasureError(f"unknown role {role}")
        config[s] = table[role]
    return config


def state_roles(step, short=False):
    """Roles of held state `step`. With `short`, the auto-zero stage has its outputs
    shorted (SHT) instead of nulling, for a deck whose nulling inputs are held."""
    roles = [None, None, None]
    roles[INPUT[step - 1]] = "input"
    roles[FEEDBACK[step - 1]] = "feedback"
    roles[AZ[step - 1]] = ("az_cm" if step % 2 == 0 else "az_ref") + ("_sht" if short else "")
    return roles


def alter_phases(levels, dvdd):
    return "\n".join(f"alter @vs_{p}[dc] = {dvdd if v else 0}" for p, v in levels.items())


def deck_head(title, header, netlist, order, levels):
    lines = [
        f"* model bench: {title}",
        f".include {header}",
        f".include {netlist}",
        f".include {SC_HD}",
        f".include {ROOT}/spice/ppp_analog.spice",
        "",
        "Vvdd  VDD  0 {vdd}",
        "Vdvdd DVDD 0 {dvdd}",
        "Iib   VDD  IBIAS 5u",
        f"Vref  REF  0 {REF}",
        f"Vsp   sp   0 dc {INPUT_CM} ac 0.5",
        f"Vsn   sn   0 dc {INPUT_CM} ac 0.5 180",
        "Rsp   sp   INP 1k",
        "Rsn   sn   INN 1k",
        "Cload OUT  0 10p",
        "",
        "* the chip's output buffers, in its order, driven at the configuration's levels",
    ]
    for p in order:
        level = "{dvdd}" if levels.get(p, 0) else "0"
        lines.append(f"Vs_{p} s_{p} 0 dc {level}")
        lines.append(f"XBO_{p} s_{p} 0 0 DVDD DVDD {p} sky130_fd_sc_hd__buf_1")
    ports = " ".join(["pho", "phd"] + [f"{p}_{s}" for s in STAGES for p in PHASES])
    lines += ["", f"XANA VDD 0 DVDD IBIAS INP INN FB FBS REF OUT {ports} ppp_analog", ""]
    return lines


def aux_sources(values):
    """Sources holding each stage's nulling inputs, as its integrator holds them."""
    lines = ["* nulling inputs held at their auto-zero values"]
    for s in STAGES:
        lines.append(f"Vap_{s} xana.azp_{s} 0 dc {values[f'azp_ref_{s}']:.9g}")
        lines.append(f"Van_{s} xana.azn_{s} 0 dc {values[f'azn_ref_{s}']:.9g}")
        lines.append(f"Rzp_{s} xana.izp_{s} xana.vcmx 1g")
        lines.append(f"Rzn_{s} xana.izn_{s} xana.vcmx 1g")
    return lines


def x_ammeters():
    return ["* summing nodes joined through two ammeters, CM held by ppp_cmfb",
            "Vx1 xana.x1 xc 0", "Vx2 xana.x2 xc 0", "Rxc xc xana.vcmx 1g"]


def control(body):
    return [".options reltol=1e-5 abstol=1e-14 gmin=1e-15", ".control", "set noaskquit"] + body + [
        ".endc", ".end", ""]


def echo(name, expr):
    return [f"let t = {expr}", f'echo "{name} = $&t"']


def az_deck(header, netlist, order, dvdd, probe_path="xana."):
    """Every stage auto-zeroed at REF, then at the input CM: the nulling inputs."""
    ref = role_config(["az_ref"] * 3, pho=1, phd=1)
    cm = role_config(["az_cm"] * 3, pho=1, phd=1)
    lines = deck_head("auto-zero operating points", header, netlist, order, phase_levels(ref))
    lines += x_ammeters() + ["Vfbs FBS 0 dc 1.0", ""]
    body = echo("probe_delvto_v", f"@{PROBE.format(path=probe_path)}[delvto]")
    body += ["op"]
    for s in STAGES:
        body += echo(f"azp_ref_{s}", f"v(xana.azp_{s})") + echo(f"azn_ref_{s}", f"v(xana.azn_{s})")
    body += [alter_phases(phase_levels(cm), dvdd), "op"]
    for s in STAGES:
        body += echo(f"azp_cm_{s}", f"v(xana.azp_{s})") + echo(f"azn_cm_{s}", f"v(xana.azn_{s})")
    return "\n".join(lines + control(body))


def set_aux(values, s, which):
    return [f"alter @vap_{s}[dc] = {values[f'azp_{which}_{s}']:.9g}",
            f"alter @van_{s}[dc] = {values[f'azn_{which}_{s}']:.9g}"]


def gm_deck(header, netlist, order, dvdd, az):
    """Each stage alone on the summing nodes, as input (gates on INP/INN) and as
    feedback stage (FBS/REF), nulling inputs at the matching auto-zero values."""
    idle = role_config(["az_ref_sht"] * 3)
    lines = deck_head("stage transconductance", header, netlist, order, phase_levels(idle))
    lines += x_ammeters() + ["Vfbs FBS 0 dc 1.0 ac 0", ""] + aux_sources(az) + [""]
    body = []
    for k, s in enumerate(STAGES):
        for role, which in (("input", "cm"), ("feedback", "ref")):
            roles = ["az_ref_sht"] * 3
            roles[k] = role
            body += [alter_phases(phase_levels(role_config(roles)), dvdd)]
            for j, o in enumerate(STAGES):
                body += set_aux(az, o, which if j == k else "ref")
            if role == "input":
                body += ["alter @vsp[acmag] = 0.5", "alter @vsn[acmag] = 0.5", "alter @vfbs[acmag] = 0"]
            else:
                body += ["alter @vsp[acmag] = 0", "alter @vsn[acmag] = 0", "alter @vfbs[acmag] = 1"]
            # Every .ac solves its own operating point, so one .ac takes both frequencies
            # (1 Hz and 100 kHz, points 0 and 5 of a decade sweep).
            body += ["op"] + echo(f"i0_{role}_{s}_a", "i(vx1) - i(vx2)")
            body += ["ac dec 1 1 100k"] + echo(f"g_{role}_{s}_s", "real(i(vx1)[0] - i(vx2)[0])")
            if role == "feedback":
                body += echo(f"cg_{s}_f", "-imag(i(vfbs)[5])/(2*pi*1e5)")
        body += set_aux(az, s, "ref")
    return "\n".join(lines + control(body))


def held_deck(header, netlist, order, dvdd, az, steps=range(1, 7)):
    """Held states as DC circuits: loop closed, nulling inputs held."""
    lines = deck_head("held states", header, netlist, order, phase_levels(role_config(state_roles(1, True))))
    lines += ["* loop-gain injection in series at the FB tap, and a current into OUT",
              "Vinj FBS FB dc 0 ac 0", "Iout 0 OUT dc 0 ac 0", ""]
    lines += aux_sources(az) + [""]
    body = []
    for step in steps:
        roles = state_roles(step, True)
        body += [alter_phases(phase_levels(role_config(roles)), dvdd)]
        for k, s in enumerate(STAGES):
            which = "cm" if roles[k] in ("input", "az_cm_sht") else "ref"
            body += set_aux(az, s, which)
        # Every .ac solves its own operating point (a cold start each), so there are three:
        # the input's gain at 1 uHz, the loop gain at 1 uHz and 100 kHz (points 0 and 11),
        # and OUT's impedance at 1 MHz.
        body += ["alter @vsp[acmag] = 0.5", "alter @vsn[acmag] = 0.5", "alter @vinj[acmag] = 0",
                 "ac lin 1 1u 1u"]
        body += echo(f"gain_out_{step}", "real(v(OUT))") + echo(f"gain_fb_{step}", "real(v(FB))")
        body += ["alter @vsp[acmag] = 0", "alter @vsn[acmag] = 0", "alter @vinj[acmag] = 1",
                 "ac dec 1 1u 100k", "let tl = -v(FB)/v(FBS)"]
        body += echo(f"loop_{step}", "mag(tl[0])") + echo(f"loop_100k_{step}", "mag(tl[11])")
        body += ["alter @vinj[acmag] = 0", "alter @iout[acmag] = 1", "ac lin 1 1meg 1meg"]
        body += echo(f"cout_{step}_f", "1/(2*pi*1e6*mag(v(OUT)))") + ["alter @iout[acmag] = 0"]
    return "\n".join(lines + control(body))


# ------------------------------------------------------------------------------
# rotating run
# ------------------------------------------------------------------------------


def rotating_deck(header, netlist, folder, dem_path=os.path.join(ROOT, "benches", "dem.sp")):
    """benches/dem.sp on this run's netlist. Its cell includes give way to the header and
    the netlist, and the copy of skylark_trio.spice in `folder` has $ROOT filled in, since
    this deck is run here and not by signoff."""
    with open(dem_path, encoding="utf-8") as fh:
        text = fh.read()
    with open(os.path.join(ROOT, "spice", "skylark_trio.spice"), encoding="utf-8") as fh:
        top = fh.read().replace("$ROOT", ROOT)
    top_copy = os.path.join(folder, "skylark_trio.spice")
    with open(top_copy, "w", encoding="utf-8") as fh:
        fh.write(top)
    out, seen = [], set()
    for line in text.splitlines():
        m = re.match(r"^\.include\s+(\S+)", line)
        if m and m.group(1) == "spice/ppp_core.spice":
            out += [f".include {header}", f".include {netlist}", f".include {SC_HD}",
                    f".param cmtop = {CMTOP}"]
            seen.add("core")
        elif m and m.group(1) == "spice/skylark_trio.spice":
            out.append(f".include {top_copy}")
            seen.add("top")
        elif m:
            out.append(f".include {ROOT}/{m.group(1)}")
        elif line.strip() == ".control":
            out += [line] + echo("probe_delvto_v", f"@{PROBE.format(path='xdut.xlb.xana.')}[delvto]")
            seen.add("control")
        else:
            out.append(line)
    if seen != {"core", "top", "control"}:
        raise MeasureError(f"benches/dem.sp no longer has the lines this bench replaces ({sorted(seen)})")
    return "\n".join(out) + "\n"


# ------------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------------

AZ_NAMES = [f"az{p}_{w}_{s}" for p in "pn" for w in ("ref", "cm") for s in STAGES]
GM_NAMES = [f"{q}_{r}_{s}_{u}" for s in STAGES for r in ("input", "feedback")
            for q, u in (("g", "s"), ("i0", "a"))] + [f"cg_{s}_f" for s in STAGES]


def held_names(steps):
    return [f"{q}_{n}{u}" for n in steps
            for q, u in (("gain_out", ""), ("gain_fb", ""), ("loop", ""), ("loop_100k", ""), ("cout", "_f"))]


HELD_SPLIT = ((1, 2), (3, 4), (5, 6))


def spice(folder, name, text, timeout):
    """Run one deck in `folder`; its "name = value" lines, or MeasureError."""
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w", encoding="utf-8") as fh:
        fh.write(text)
    try:
        proc = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise MeasureError(f"{name}: ngspice ran past {timeout} s") from exc
    log = proc.stdout + proc.stderr
    with open(os.path.join(folder, f"{name}.log"), "w", encoding="utf-8") as fh:
        fh.write(log)
    bad = [l for l in log.splitlines()
           if re.match(r"^\s*(Error|ERROR|Fatal)\b|.*(aborted|interrupted due to error|Timestep too small|no assignment found)", l)]
    if proc.returncode != 0 or bad:
        raise MeasureError(f"{name}: ngspice failed (exit {proc.returncode}): {bad[:1]}")
    return log


def header_param(header, name):
    with open(header, encoding="utf-8") as fh:
        for line in fh:
            m = re.match(rf"^\.param\s+{name}\s*=\s*(\S+)", line, re.I)
            if m:
                return float(m.group(1))
    raise MeasureError(f"no .param {name} in {header}")


def model_parameters(az, gm, held):
    """The model's parameter file: one "name value" a line, SI units."""
    lines = []
    for s in STAGES:
        g_cm = gm[f"g_input_{s}_s"]
        g_ref = -gm[f"g_feedback_{s}_s"]
        if g_cm <= 0 or g_ref <= 0:
            raise MeasureError(f"stage {s}: transconductance of the wrong sign ({g_cm}, {g_ref})")
        lines += [f"gm_cm_{s} {g_cm:.9e}", f"gm_ref_{s} {g_ref:.9e}",
                  f"os_cm_{s} {-gm[f'i0_input_{s}_a'] / g_cm:.9e}",
                  f"os_ref_{s} {gm[f'i0_feedback_{s}_a'] / g_ref:.9e}"]
    for s in STAGES:
        lines.append(f"cg_{s} {gm[f'cg_{s}_f']:.9e}")
    for n in range(1, 7):
        for name in (f"loop_{n}", f"loop_100k_{n}", f"cout_{n}_f", f"gain_out_{n}", f"gain_fb_{n}"):
            if held[name] <= 0:
                raise MeasureError(f"state {n}: {name} = {held[name]} is not positive")
        beta = held[f"gain_fb_{n}"] / held[f"gain_out_{n}"]
        lines += [f"loop_{n} {held[f'loop_{n}']:.9e}", f"crossover_{n} {1e5 * held[f'loop_100k_{n}']:.9e}",
                  f"cout_{n} {held[f'cout_{n}_f']:.9e}", f"beta_{n} {beta:.9e}"]
    lines.append(f"vin {VIN:.9e}")
    return "\n".join(lines) + "\n"


def build_model(folder):
    """Build model/ppp_model.sv with Verilator into `folder`; the binary's path."""
    obj = os.path.join(folder, "model_obj")
    sources = [os.path.join(ROOT, "model", "ppp_sequence.sv"), os.path.join(ROOT, "model", "ppp_model.sv")]
    build = subprocess.run(["verilator", "--binary", "-j", "1", "--top-module", "ppp_model",
                            "--Mdir", obj, "-o", "ppp_model"] + sources, capture_output=True, text=True)
    if build.returncode != 0:
        raise MeasureError("the model does not build: " + (build.stderr.strip().splitlines() or ["?"])[0])
    return os.path.join(obj, "ppp_model")


def run_model(folder, params, binary=None):
    """Run the model on the parameter text `params` (built here unless `binary` is given)."""
    path = os.path.join(folder, "model_parameters.txt")
    with open(path, "w", encoding="utf-8") as fh:
        fh.write(params)
    binary = binary or build_model(folder)
    proc = subprocess.run([binary, f"+params={path}"], capture_output=True, text=True, timeout=60)
    log = proc.stdout + proc.stderr
    with open(os.path.join(folder, "model.log"), "w", encoding="utf-8") as fh:
        fh.write(log)
    if proc.returncode != 0 or "ppp_model:" in log:
        said = [l for l in log.splitlines() if "ppp_model:" in l] or log.strip().splitlines() or ["no output"]
        raise MeasureError("the model failed: " + said[-1].split("ppp_model:")[-1].strip())
    return log


MODEL_NAMES = ["model_gain_err_pct", "model_offset_uv", "model_cm_term_pct", "model_dem_residual_pct",
               "model_loop_term_pct", "model_boundary_term_pct", "model_ripple_mv", "model_mm_ab_pct", "model_mm_bc_pct",
               "model_mm_ca_pct"] + [f"model_held_gain_{n}" for n in range(1, 7)]


def main(env=os.environ):
    try:
        header, netlist, folder = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"]
    except KeyError as exc:
        print(f"model_bench: {exc.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        dvdd = header_param(header, "dvdd")
        order = buffer_order()

        # The decks run side by side, one ngspice thread each. The rotating run needs
        # nothing from the others, and the held-state operating points (a cold start for
        # every .ac) are split over three decks.
        with ThreadPoolExecutor(max_workers=2 + len(HELD_SPLIT)) as pool:
            rotating = pool.submit(spice, folder, "rotating", rotating_deck(header, netlist, folder), 1800)

            # block runs: auto-zero points, stage transconductances, held states at DC
            az = read_figures(spice(folder, "blocks_az", az_deck(header, netlist, order, dvdd), 1200),
                              AZ_NAMES + ["probe_delvto_v"])
            stages = pool.submit(spice, folder, "blocks_gm", gm_deck(header, netlist, order, dvdd, az), 1200)
            states = [(steps, pool.submit(spice, folder, "blocks_held_" + "".join(map(str, steps)),
                                          held_deck(header, netlist, order, dvdd, az, steps), 1200))
                      for steps in HELD_SPLIT]
            gm = read_figures(stages.result(), GM_NAMES)
            held = {}
            for steps, job in states:
                held.update(read_figures(job.result(), held_names(steps)))
            rot = read_figures(rotating.result(),
                               ["fbp_v", "fbn_v", "outp_v", "outn_v", "vin_v", "probe_delvto_v"])

        # the model
        model = read_figures(run_model(folder, model_parameters(az, gm, held)), MODEL_NAMES)
        line = dem_line(rot["fbp_v"], rot["fbn_v"], rot["outp_v"], rot["outn_v"], rot["vin_v"])
    except (MeasureError, OSError, subprocess.SubprocessError) as exc:
        print(f"model_bench: {exc}", file=sys.stderr)
        return 1

    if az["probe_delvto_v"] != rot["probe_delvto_v"]:
        print(f"model_bench: the block runs and the rotating run drew different mismatch "
              f"({az['probe_delvto_v']} and {rot['probe_delvto_v']} V)", file=sys.stderr)
        return 1

    dc = [held[f"gain_out_{n}"] for n in range(1, 7)]
    try:
        solved = solve({str(n): g for n, g in enumerate(dc, 1)})
    except ReadingError as exc:
        print(f"model_bench: the held gains do not solve: {exc}", file=sys.stderr)
        return 1
    print(f"probe_delvto_blocks_mv = {az['probe_delvto_v'] * 1e3:.6f}")
    print(f"probe_delvto_rotating_mv = {rot['probe_delvto_v'] * 1e3:.6f}")
    for n, g in enumerate(dc, 1):
        print(f"held_dc_gain_{n} = {g:.6f}")
    for pair in ("ab", "bc", "ca"):
        print(f"solver_mm_{pair}_pct = {solved[f'mm_{pair}_pct']:.6g}")
    print(f"solver_resid_ppm = {solved['resid_ppm']:.4g}")
    for name in MODEL_NAMES:
        print(f"{name} = {model[name]:.6g}")
    print(f"rotating_gain_err_pct = {line['gain_err_pct']:.6g}")
    print(f"rotating_offset_uv = {line['offset_uv']:.6g}")
    print(f"gain_err_delta_pp = {model['model_gain_err_pct'] - line['gain_err_pct']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
