# ------------------------------------------------------------------------------
# test_sequence_tables.py  Python role tables against the model's sequence
# ------------------------------------------------------------------------------
import os
import re

import pytest

import model_bench as mb
import ppp_solver as ps

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SEQUENCE = os.path.join(ROOT, "model", "ppp_sequence.sv")
STAGE_NAMES = {"STAGE_A": 0, "STAGE_B": 1, "STAGE_C": 2}
STEPS = range(1, 7)


class SequenceError(Exception):
    """model/ppp_sequence.sv no longer reads as the role functions expected here."""


# ------------------------------------------------------------------------------
# reading the package
# ------------------------------------------------------------------------------

def _function(text, name):
    found = re.findall(rf"function\s+automatic\s+\w+\s+{name}\s*\((.*?)\);(.*?)endfunction", text, re.S)
    if len(found) != 1:
        raise SequenceError(f"{len(found)} definitions of {name}")
    return found[0]


def stage_of_step(text, name):
    """{step: stage index} from a function of the form `case (step) 1, 2: return STAGE_A; ...`."""
    arguments, body = _function(text, name)
    if not re.fullmatch(r"\s*int\s+step\s*", arguments):
        raise SequenceError(f"{name}({arguments.strip()}) does not take the step alone")
    case = re.fullmatch(r"\s*case\s*\(\s*step\s*\)(.*?)endcase\s*", body, re.S)
    if not case:
        raise SequenceError(f"{name} is not a single case on the step")
    table, default = {}, None
    for line in case.group(1).strip().splitlines():
        arm = re.fullmatch(r"\s*(default|\d+(?:\s*,\s*\d+)*)\s*:\s*return\s+(\w+)\s*;\s*", line)
        if not arm or arm.group(2) not in STAGE_NAMES:
            raise SequenceError(f"{name}: can't read '{line.strip()}'")
        stage = STAGE_NAMES[arm.group(2)]
        if arm.group(1) == "default":
            if default is not None:
                raise SequenceError(f"{name}: two defaults")
            default = stage
            continue
        for step in map(int, arm.group(1).split(",")):
            if step not in STEPS or step in table:
                raise SequenceError(f"{name}: step {step} out of range or given twice")
            table[step] = stage
    missing = [step for step in STEPS if step not in table]
    if missing and default is None:
        raise SequenceError(f"{name}: no stage for steps {missing}")
    return {step: table.get(step, default) for step in STEPS}


def az_at_input_cm(text):
    """{step: True where the auto-zero is at the input CM}, from `return step % M == R;`."""
    arguments, body = _function(text, "az_at_input_cm")
    rule = re.fullmatch(r"\s*return\s+step\s*%\s*(\d+)\s*==\s*(\d+)\s*;\s*", body)
    if not re.fullmatch(r"\s*int\s+step\s*", arguments) or not rule:
        raise SequenceError(f"az_at_input_cm is not 'return step % M == R;': {body.strip()}")
    modulus, remainder = int(rule.group(1)), int(rule.group(2))
    return {step: step % modulus == remainder for step in STEPS}


def read_sequence(path=SEQUENCE):
    with open(path, encoding="utf-8") as fh:
        text = fh.read()
    roles = {name: stage_of_step(text, name) for name in ("input_stage", "feedback_stage", "az_stage")}
    for step in STEPS:
        if sorted(roles[name][step] for name in roles) != [0, 1, 2]:
            raise SequenceError(f"step {step}: the three roles are not on three stages")
    roles["az_at_input_cm"] = az_at_input_cm(text)
    if sorted(roles["az_at_input_cm"].values()) != [False] * 3 + [True] * 3:
        raise SequenceError("the auto-zero is not at the input CM in exactly three steps")
    return roles


@pytest.fixture(scope="module")
def sequence():
    return read_sequence()


# ------------------------------------------------------------------------------
# the Python copies
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("step", STEPS)
def test_model_bench_tables_follow_the_sequence(sequence, step):
    assert mb.INPUT[step - 1] == sequence["input_stage"][step]
    assert mb.FEEDBACK[step - 1] == sequence["feedback_stage"][step]
    assert mb.AZ[step - 1] == sequence["az_stage"][step]


@pytest.mark.parametrize("step", STEPS)
@pytest.mark.parametrize("short", [False, True])
def test_model_bench_state_roles_follow_the_sequence(sequence, step, short):
    level = "az_cm" if sequence["az_at_input_cm"][step] else "az_ref"
    expected = [None] * 3
    expected[sequence["input_stage"][step]] = "input"
    expected[sequence["feedback_stage"][step]] = "feedback"
    expected[sequence["az_stage"][step]] = level + ("_sht" if short else "")
    assert mb.state_roles(step, short) == expected


@pytest.mark.parametrize("step", STEPS)
def test_solver_roles_follow_the_sequence(sequence, step):
    letters = "ABC"
    assert ps.ROLES[step] == (letters[sequence["input_stage"][step]], letters[sequence["feedback_stage"][step]])


def test_solver_roles_cover_six_steps():
    assert sorted(ps.ROLES) == list(STEPS)


# ------------------------------------------------------------------------------
# the reader on a garbled package
# ------------------------------------------------------------------------------

def _garbled(tmp_path, old, new):
    text = open(SEQUENCE, encoding="utf-8").read()
    assert old in text
    path = tmp_path / "ppp_sequence.sv"
    path.write_text(text.replace(old, new, 1))
    return str(path)


def test_reader_takes_the_package_as_it_stands(sequence):
    assert sequence["input_stage"] == {1: 0, 2: 0, 3: 1, 4: 1, 5: 2, 6: 2}
    assert sequence["az_at_input_cm"] == {1: False, 2: True, 3: False, 4: True, 5: False, 6: True}


@pytest.mark.parametrize("old, new, message", [
    ("function automatic int az_stage", "function automatic int az_place", "0 definitions of az_stage"),
    ("1, 2:    return STAGE_A;", "1, 2:    return STAGE_D;", "can't read"),
    ("1, 2:    return STAGE_A;", "1, 2:    return 0;", "can't read"),
    ("1, 6:    return STAGE_B;", "1, 6, 2: return STAGE_B;", "given twice"),
    ("3, 4:    return STAGE_B;", "3, 7:    return STAGE_B;", "out of range"),
    ("1, 4:    return STAGE_C;", "1, 4:    return STAGE_B;", "three stages"),
    ("return step % 2 == 0;", "return step > 3;", "az_at_input_cm"),
    ("return step % 2 == 0;", "return step % 3 == 0;", "exactly three"),
])
def test_reader_fails_on_a_garbled_package(tmp_path, old, new, message):
    with pytest.raises(SequenceError, match=message):
        read_sequence(_garbled(tmp_path, old, new))


def test_reader_fails_without_a_default_for_the_missing_steps(tmp_path):
    path = _garbled(tmp_path, "default: return STAGE_C;\n        endcase\n    endfunction\n\n    function automatic int feedback_stage",
                    "endcase\n    endfunction\n\n    function automatic int feedback_stage")
    with pytest.raises(SequenceError, match=r"no stage for steps \[5, 6\]"):
        read_sequence(path)
