"""The ngspice runner fails loudly: an error in a deck is never a number."""
import shutil
from pathlib import Path

import pytest

from dsm import runner

CASES = Path(__file__).parent / "cases"


def test_ngspice_is_installed():
    assert shutil.which("ngspice"), "ngspice is needed by every bench"


def test_good_deck_gives_its_figure(tmp_path):
    log, _ = runner.run((CASES / "good_deck.sp").read_text(), "good", wd=tmp_path)
    assert runner.figures(log)["vb"] == pytest.approx(0.8)


def test_broken_deck_raises(tmp_path):
    with pytest.raises(runner.RunError):
        runner.run((CASES / "bad_deck.sp").read_text(), "bad", wd=tmp_path)


def test_missing_output_raises(tmp_path):
    with pytest.raises(runner.RunError):
        runner.run((CASES / "good_deck.sp").read_text(), "good", outputs=["nothing.txt"],
                   wd=tmp_path)


def test_missing_figure_raises():
    with pytest.raises(runner.RunError):
        runner.need({"a": 1.0}, "a", "b")


def test_outside_signoff_refuses(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(runner.RunError):
        runner.deck("", "x")


def test_niced_runs_at_its_level_and_only_inside(tmp_path, monkeypatch):
    seen = []

    class Done:
        returncode, stdout, stderr = 0, "x = 1\n", ""

    monkeypatch.setattr(runner.subprocess, "run", lambda cmd, **kw: seen.append(cmd) or Done())
    deck = "* t\n.end\n"
    with runner.niced(10):
        runner.run(deck, "a", wd=tmp_path)
    runner.run(deck, "b", wd=tmp_path)
    assert seen[0][:3] == ["nice", "-n", "10"] and seen[0][3] == "ngspice"
    assert seen[1][0] == "ngspice"
