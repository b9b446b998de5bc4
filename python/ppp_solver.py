# ------------------------------------------------------------------------------
# ppp_solver.py  pairwise Gm mismatches from the six held gains
# ------------------------------------------------------------------------------
import argparse
import csv
import math
import re
import sys

import numpy as np

# input and feedback stage of each held state
ROLES = {1: ("A", "B"), 2: ("A", "C"), 3: ("B", "C"),
         4: ("B", "A"), 5: ("C", "A"), 6: ("C", "B")}

GAIN_MIN = 5.0
GAIN_MAX = 20.0
STEP_MV = 80.0            # +40 mV to -40 mV
MAX_RESID_PPM = 200.0
VALUES_ROW = "testmode_gain"

# ln gm of each stage less that of C, in the unknowns (d_AB, d_BC), where
# d_AB = ln(gm_A/gm_B), d_BC = ln(gm_B/gm_C) and d_CA = -(d_AB + d_BC)
PLACE = {"A": (1.0, 1.0), "B": (0.0, 1.0), "C": (0.0, 0.0)}

# unknowns (ln of the common gain, d_AB, d_BC), one row a state
DESIGN = np.array([[1.0, *(np.subtract(PLACE[ROLES[state][0]], PLACE[ROLES[state][1]]))]
                   for state in range(1, 7)])


class ReadingError(Exception):
    """The readings can't be solved: missing, doubled, garbled or out of range."""


# ------------------------------------------------------------------------------
# readings
# ------------------------------------------------------------------------------

def _number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ReadingError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReadingError(f"{what}: {text} is not finite")
    return value


def _state(text):
    value = _number(text, "state")
    if value != int(value) or not 1 <= value <= 6:
        raise ReadingError(f"state {str(text).strip()} is not one of 1 to 6")
    return int(value)


def gain_from_out(out_pos, out_neg, step_mv=STEP_MV):
    """Held gain from OUT-REF (V) read at +40 mV and at -40 mV."""
    return (out_pos - out_neg) / (step_mv * 1e-3)


def collect(pairs):
    """{state: gain} from (state text, gain) pairs; each state exactly once, gains in range."""
    gains = {}
    for state_text, gain in pairs:
        state = _state(state_text)
        if state in gains:
            raise ReadingError(f"state {state} is read twice")
        if not GAIN_MIN <= gain <= GAIN_MAX:
            raise ReadingError(f"state {state}: gain {gain:.6g} lies outside {GAIN_MIN:g} to {GAIN_MAX:g}")
        gains[state] = gain
    missing = [state for state in ROLES if state not in gains]
    if missing:
        raise ReadingError(f"no reading of state {', '.join(map(str, missing))}")
    return gains


def parse_tokens(tokens, step_mv=STEP_MV):
    """Command-line readings: STATE=GAIN, or STATE=OUTPOS,OUTNEG (OUT-REF in V)."""
    pairs = []
    for token in tokens:
        match = re.fullmatch(r"([^=]+)=(.+)", token.strip())
        if not match:
            raise ReadingError(f"'{token}' is not STATE=GAIN or STATE=OUTPOS,OUTNEG")
        fields = match.group(2).split(",")
        if len(fields) == 1:
            gain = _number(fields[0], f"state {match.group(1)} gain")
        elif len(fields) == 2:
            out_pos = _number(fields[0], f"state {match.group(1)} OUT at +40 mV")
            out_neg = _number(fields[1], f"state {match.group(1)} OUT at -40 mV")
            gain = gain_from_out(out_pos, out_neg, step_mv)
        else:
            raise ReadingError(f"'{token}' has {len(fields)} values, not 1 or 2")
        pairs.append((match.group(1), gain))
    return collect(pairs)


def read_csv(path, step_mv=STEP_MV):
    """Readings from a CSV file with the header state,gain_vv or state,outp_v,outn_v.

    Lines starting with # are comments.
    """
    try:
        with open(path, newline="") as stream:
            lines = [line for line in stream if line.strip() and not line.lstrip().startswith("#")]
    except OSError as exc:
        raise ReadingError(f"can't read {path}: {exc.strerror}") from None
    table = list(csv.reader(lines))
    if not table:
        raise ReadingError(f"{path} holds no readings")
    header = [name.strip().lower() for name in table[0]]
    if header not in (["state", "gain_vv"], ["state", "outp_v", "outn_v"]):
        raise ReadingError(f"{path}: header '{','.join(table[0])}' is not state,gain_vv or state,outp_v,outn_v")
    pairs = []
    for number, row in enumerate(table[1:], start=2):
        if len(row) != len(header):
            raise ReadingError(f"{path}: reading {number - 1} has {len(row)} fields, not {len(header)}")
        if len(header) == 2:
            gain = _number(row[1], f"{path}: state {row[0].strip()} gain")
        else:
            gain = gain_from_out(_number(row[1], f"{path}: state {row[0].strip()} OUT at +40 mV"),
                                 _number(row[2], f"{path}: state {row[0].strip()} OUT at -40 mV"), step_mv)
        pairs.append((row[0], gain))
    return collect(pairs)


def read_values(paths, sample, row_name=VALUES_ROW):
    """One mismatch sample's gains from the values.csv of one or more `signoff sim` runs
    of the testmode bench (the states may be split between runs)."""
    pairs = []
    for path in [paths] if isinstance(paths, str) else paths:
        try:
            with open(path, newline="") as stream:
                table = list(csv.DictReader(stream))
        except OSError as exc:
            raise ReadingError(f"can't read {path}: {exc.strerror}") from None
        if not table or not {"row", "where", "value"} <= set(table[0]):
            raise ReadingError(f"{path} is not a signoff values table")
        for line in table:
            if line["row"] != row_name:
                continue
            where = line["where"] or ""
            state = re.search(r"\bstate=(\S+)", where)
            drawn = re.search(r"\bsample (\d+)$", where)
            if not state or not drawn:
                raise ReadingError(f"{path}: '{where}' names no state and sample")
            if int(drawn.group(1)) == sample:
                pairs.append((state.group(1), _number(line["value"], f"{path}: {where}")))
    if not pairs:
        raise ReadingError(f"no row {row_name} of sample {sample}")
    return collect(pairs)


# ------------------------------------------------------------------------------
# solver
# ------------------------------------------------------------------------------

def solve(gains, max_resid_ppm=MAX_RESID_PPM):
    """Least-squares fit of ln G_s = ln G + x_in - x_fb over the six states.

    Mismatches are (gm_A/gm_B - 1) in percent and so on, so that
    (1 + ab)(1 + bc)(1 + ca) = 1 exactly. The residual is the rms of the six fit errors of
    ln G_s, in ppm.
    """
    gains = collect(gains.items())
    logs = np.log([gains[state] for state in range(1, 7)])
    fit = np.linalg.lstsq(DESIGN, logs, rcond=None)[0]
    common, ab, bc = fit
    ca = -(ab + bc)
    resid = logs - DESIGN @ fit
    resid_ppm = float(np.sqrt(np.mean(resid ** 2)) * 1e6)
    return {
        **{f"gain_{state}_vv": gains[state] for state in range(1, 7)},
        "mm_ab_pct": math.expm1(ab) * 100,
        "mm_bc_pct": math.expm1(bc) * 100,
        "mm_ca_pct": math.expm1(ca) * 100,
        "gain_common_vv": math.exp(common),
        "resid_ppm": resid_ppm,
        "consistent": int(resid_ppm <= max_resid_ppm),
    }


def _fixed(value, places):
    # round first, so that a tiny negative value prints as 0.00000, not -0.00000
    return f"{round(value, places) + 0.0:.{places}f}"


def report(result):
    lines = [f"gain_{state}_vv      = {result[f'gain_{state}_vv']:.7f}" for state in range(1, 7)]
    lines += [
        f"mm_ab_pct      = {_fixed(result['mm_ab_pct'], 5)}",
        f"mm_bc_pct      = {_fixed(result['mm_bc_pct'], 5)}",
        f"mm_ca_pct      = {_fixed(result['mm_ca_pct'], 5)}",
        f"gain_common_vv = {result['gain_common_vv']:.7f}",
        f"resid_ppm      = {result['resid_ppm']:.1f}",
        f"consistent     = {result['consistent']}",
    ]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# command line
# ------------------------------------------------------------------------------

class _Parser(argparse.ArgumentParser):
    # a usage error exits 1 with one line, as bad readings do (2 means inconsistent)
    def error(self, message):
        raise ReadingError(message)


def main(argv=None):
    parser = _Parser(
        prog="ppp_solver.py",
        description="Pairwise Gm mismatches (A-B, B-C, C-A) from the six held-state gains.")
    parser.add_argument("readings", nargs="*", metavar="STATE=GAIN",
                        help="a gain, or OUT-REF in V at +40 and -40 mV as STATE=OUTPOS,OUTNEG")
    parser.add_argument("--csv", help="readings file: state,gain_vv or state,outp_v,outn_v")
    parser.add_argument("--values", action="append",
                        help="values.csv of a signoff sim of the testmode bench (may be repeated)")
    parser.add_argument("--sample", type=int, default=1, help="mismatch sample in --values (default 1)")
    parser.add_argument("--step-mv", type=float, default=STEP_MV,
                        help="input step between the two OUT readings (default 80)")
    parser.add_argument("--max-resid-ppm", type=float, default=MAX_RESID_PPM,
                        help="largest residual of a consistent set (default 200)")
    try:
        args = parser.parse_args(argv)
        if sum([bool(args.readings), bool(args.csv), bool(args.values)]) != 1:
            raise ReadingError("give the readings once: STATE=GAIN arguments, --csv or --values")
        if not (math.isfinite(args.step_mv) and args.step_mv > 0):
            raise ReadingError(f"--step-mv {args.step_mv:g} is not a positive step")
        if not args.max_resid_ppm >= 0:
            raise ReadingError(f"--max-resid-ppm {args.max_resid_ppm:g} is not a bound")
        if args.readings:
            gains = parse_tokens(args.readings, args.step_mv)
        elif args.csv:
            gains = read_csv(args.csv, args.step_mv)
        else:
            gains = read_values(args.values, args.sample)
        result = solve(gains, args.max_resid_ppm)
    except ReadingError as exc:
        print(f"ppp_solver: {exc}", file=sys.stderr)
        return 1

    print(report(result))
    if not result["consistent"]:
        print(f"ppp_solver: inconsistent readings, residual {result['resid_ppm']:.1f} ppm "
              f"above {args.max_resid_ppm:g} ppm", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
