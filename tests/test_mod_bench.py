"""Tests of tools/mod_bench.py's own functions: the deck's includes inlined with the listed leaves left out, and
the stimulus read from the deck (no simulation)."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import mod_bench  # noqa: E402


def test_inline_follows_relative_includes_and_drops_leaves(tmp_path):
    (tmp_path / "lib").mkdir()
    (tmp_path / "lib" / "cells.spice").write_text(
        ".subckt leaf a b\nR1 a b 1\n.ends leaf\n.subckt level a b\nXL a b leaf\n.ends level\n")
    (tmp_path / "fixture.inc").write_text(".param amp = 0.2\n.include lib/cells.spice\n")
    (tmp_path / "deck.sp").write_text("title\n.param fin = 0.257169\n.include fixture.inc\n.include /abs/kept.lib\n")
    text = mod_bench.inline(str(tmp_path / "deck.sp"), {"leaf"})
    assert ".subckt level" in text and "XL a b leaf" in text
    assert ".subckt leaf" not in text and "R1 a b 1" not in text
    assert ".include /abs/kept.lib" in text and "fixture.inc" not in text
    assert mod_bench.deck_params(text, ("amp", "fin")) == {"amp": 0.2, "fin": 0.257169}


def test_missing_stimulus_parameter_fails():
    with pytest.raises(mod_bench.BenchError, match="ncyc"):
        mod_bench.deck_params(".param amp = 0.2\n.param fin = {x}\n", ("amp", "ncyc"))


def test_missing_include_fails(tmp_path):
    (tmp_path / "deck.sp").write_text(".include nowhere.inc\n")
    with pytest.raises(OSError):
        mod_bench.inline(str(tmp_path / "deck.sp"), set())


def test_the_deck_holds_the_stimulus():
    deck = Path(__file__).resolve().parent.parent / "benches" / "mod.sp"
    text = mod_bench.inline(str(deck), {"s1net"})
    stim = mod_bench.deck_params(text, ("amp", "fin", "ncyc"))
    assert stim["ncyc"] == mod_bench.WARMUP + mod_bench.CYCLES and 0 < stim["fin"] < 0.5 and stim["amp"] > 0
