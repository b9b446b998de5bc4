# ------------------------------------------------------------------------------
# test_held_vectors.py  held vectors parsed and written as decks
# ------------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))
import held_vectors as hv  # noqa: E402

# step 1 (A input, B feedback, C AZF in NUL) and step 4 (B input, A feedback, C AZI in NUL)
# The other vectors are distinct fillers.
STATE1 = "110" "1000100" "0100100" "0001001"
STATE4 = "010" "0100100" "1000100" "0010001"


def lines(change=None):
    vectors = {ts: STATE1 for ts in (0, 1, 7)} | {2: "0" * 23 + "1", 3: "0" * 22 + "10", 4: STATE4, 5: "1" * 24, 6: "0" * 24}
    vectors |= change or {}
    return "\n".join(f"held {ts} {bits}" for ts, bits in vectors.items()) + "\n"


def test_parse_known_vectors():
    found = hv.parse("some log line\n" + lines())
    assert found[4]["in_b"] == 1 and found[4]["fbk_a"] == 1 and found[4]["azi_c"] == 1
    assert found[4]["in_a"] == 0 and found[4]["nul_c"] == 1 and found[4]["sync"] == 0
    assert found[1]["sync"] == 1 and found[1]["azf_c"] == 1 and found[1]["amp_c"] == 0


def test_deck_levels():
    text = hv.deck(4, hv.parse(lines())[4])
    assert "Vheld_in_b in_b 0 {dvdd}" in text
    assert "Vheld_in_a in_a 0 0" in text
    assert "Vheld_azi_c azi_c 0 {dvdd}" in text
    assert ".param held_state = 4 held_sync = 0" in text
    assert text.count("\nVheld_") == 23


@pytest.mark.parametrize("bad", [
    lines({3: "0" * 23 + "x"}),         # an unknown bit
    lines({3: "0" * 23}),               # a bit short
    lines({7: STATE4}),                 # TS 7 must hold state 1
    "\n".join(lines().split("\n")[1:]),  # TS 0 missing
    "",
])
def test_garbled_or_missing_fails(bad):
    with pytest.raises(ValueError):
        hv.parse(bad)
