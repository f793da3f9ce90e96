"""Scaled-reference rewrite tests."""
import os
import sys

import pytest

# The rewrite keeps the one irefsrc, moves its output to OUT_s, joins it to OUT through virsc
# and adds (scale - 1) times its current from the reference's supply. A deck with no irefsrc
# or two, or a scale that is not a positive number, fails.
ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "review"))
import iref_scaled  # noqa: E402

DECK = """Title
.include benches/lib/sources.spice
.include /abs/circuit.spice
vref refs 0 {vddio}
xiref irefs refs 0 irefsrc
viref irefs iref dc 0
.end"""


def test_rewrite_scales_the_reference():
    out = iref_scaled.scale_deck(DECK, 0.9, "/root").split("\n")
    assert "xiref irefs_s refs 0 irefsrc" in out
    assert "virsc irefs_s irefs dc 0" in out
    # 0.9 of the source: 0.1 of its current taken back (the sign matters)
    assert "firsc refs irefs virsc -0.1" in out
    assert ".include /root/benches/lib/sources.spice" in out
    assert ".include /abs/circuit.spice" in out
    assert "viref irefs iref dc 0" in out


def test_rewrite_up():
    out = iref_scaled.scale_deck(DECK, 1.1, "/root")
    assert "firsc refs irefs virsc 0.1\n" in out


@pytest.mark.parametrize("deck", [DECK.replace("xiref irefs refs 0 irefsrc\n", ""),
                                  DECK.replace("viref", "xiref2 a refs 0 irefsrc\nviref")])
def test_not_one_irefsrc_fails(deck):
    with pytest.raises(iref_scaled.DeckError):
        iref_scaled.scale_deck(deck, 0.9, "/root")


@pytest.mark.parametrize("scale", [0.0, -1.0, float("nan")])
def test_bad_scale_fails(scale):
    with pytest.raises(iref_scaled.DeckError):
        iref_scaled.scale_deck(DECK, scale, "/root")
