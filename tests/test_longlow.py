# ===========================================================================
# test_longlow.py  Decks and figures of the long-low-run study
# ===========================================================================

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "study" / "longlow.py"
CASES  = ROOT / "tests" / "cases"
LOG    = (CASES / "longlow_run.txt").read_text()
CELLS  = ".subckt link in pad core VDD VSS\n.ends\n"

sys.path.insert(0, str(ROOT / "benches" / "study"))
import budget   # noqa: E402
import longlow  # noqa: E402

spec = importlib.util.spec_from_file_location("budget_cases", ROOT / "tests" / "test_budget.py")
budget_cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(budget_cases)


def signoff(folder, corners=budget.CORNERS):
    return budget_cases.signoff(folder, corners)


def replay(logs):
    """A stand-in for ngspice that keeps the deck and returns a log per corner."""
    def run_deck(folder, deck):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.sp").write_text(deck)
        return logs.get(folder.name, LOG)
    return run_deck


def main(monkeypatch, tmp_path, *arguments):
    monkeypatch.setattr(sys, "argv", ["longlow.py", *map(str, arguments), "--jobs", "1",
                                      "--out", str(tmp_path / "out")])
    return longlow.main()


# ---------------------------------------------------------------------------
# One corner
# ---------------------------------------------------------------------------

def test_deck_of_one_corner(tmp_path):
    cards = budget.stand_in_cards(signoff(tmp_path / "signoff", ["tt", "ss_cold"]), tmp_path)
    deck = longlow.corner_deck("ss_cold", tmp_path / "signoff", CELLS, cards)
    assert deck.startswith("longlow ss_cold\nlink ss_cold\n")
    assert f".include {cards}\n" in deck
    parts = (".param vdd=1.26", CELLS, "xdut   in  pad  core  VDD  VSS  link")
    order = [deck.index(text) for text in parts]
    assert order == sorted(order)
    assert "longlow study" not in deck and ".include cells.spice" not in deck


def test_figures_of_one_corner(tmp_path, monkeypatch):
    # The five echo lines of the log, read as printed
    cards = budget.stand_in_cards(signoff(tmp_path / "signoff", ["tt"]), tmp_path)
    monkeypatch.setattr(budget, "run_deck", replay({}))
    figures = longlow.run_corner("tt", tmp_path / "signoff", CELLS, tmp_path / "tt", cards)
    assert figures == {"held_v": 0.60123, "peak_v": 0.6381, "first_bit_v": 0.5874,
                       "after_50ns_v": 0.5991, "after_100ns_v": 0.6003}


@pytest.mark.parametrize("log, message", [
    ((CASES / "longlow_garbled.txt").read_text(), "first_bit_v = \\$&first is not a number"),
    (LOG.replace("after_100ns_v = 0.6003\n", ""), "no figure after_100ns_v"),
    (LOG.replace("peak_v = 0.6381", "peak_v = nan"), "peak_v = nan is not finite"),
    (LOG + "held_v = 0.59\n", "held_v printed twice"),
])
def test_bad_log_fails(tmp_path, monkeypatch, log, message):
    cards = budget.stand_in_cards(signoff(tmp_path / "signoff", ["tt"]), tmp_path)
    monkeypatch.setattr(budget, "run_deck", replay({"tt": log}))
    with pytest.raises(budget.BudgetError, match=message):
        longlow.run_corner("tt", tmp_path / "signoff", CELLS, tmp_path / "tt", cards)


def test_missing_corner_deck_fails(tmp_path):
    folder = signoff(tmp_path / "signoff", ["tt"])
    with pytest.raises(budget.BudgetError, match="ff_hot/run.sp: No such file"):
        longlow.corner_deck("ff_hot", folder, CELLS, tmp_path / "cards")


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def test_table_of_nine_corners(tmp_path, monkeypatch, capsys):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS)
    logs = {"ss_cold": LOG.replace("held_v = 0.60123", "held_v = 0.55012")}
    monkeypatch.setattr(budget, "run_deck", replay(logs))
    assert main(monkeypatch, tmp_path, cells, "--signoff", signoff(tmp_path / "signoff")) == 0
    rows = capsys.readouterr().out.strip().split("\n")
    assert rows[0].split() == ["corner", *longlow.FIGURES]
    assert [row.split()[0] for row in rows[1:]] == budget.CORNERS
    assert rows[2].split() == ["ss_cold", "0.5501", "0.6381", "0.5874", "0.5991", "0.6003"]
    assert all(row.split()[1] == "0.6012" for row in rows[1:] if not row.startswith("ss_cold"))


def test_one_bad_corner_fails_the_table(tmp_path, monkeypatch, capsys):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS)
    garbled = (CASES / "longlow_garbled.txt").read_text()
    monkeypatch.setattr(budget, "run_deck", replay({"ss_cold": garbled}))
    assert main(monkeypatch, tmp_path, cells, "--signoff", signoff(tmp_path / "signoff")) == 1
    captured = capsys.readouterr()
    assert not captured.out
    assert captured.err.startswith("longlow.py: ") and "first_bit_v" in captured.err


def test_missing_corner_fails_the_table(tmp_path, monkeypatch, capsys):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS)
    monkeypatch.setattr(budget, "run_deck", replay({}))
    folder = signoff(tmp_path / "signoff", [corner for corner in budget.CORNERS if corner != "fs_hot"])
    assert main(monkeypatch, tmp_path, cells, "--signoff", folder) == 1
    captured = capsys.readouterr()
    assert not captured.out and "fs_hot/run.sp: No such file" in captured.err


@pytest.mark.parametrize("arguments, message", [
    (["missing.spice"], "missing.spice: No such file"),
    (["cells.spice", "--signoff", "none"], "none/spec/link/tt/run.sp: No such file"),
])
def test_command_line_fails_in_one_line(tmp_path, arguments, message):
    (tmp_path / "cells.spice").write_text(CELLS)
    done = subprocess.run([sys.executable, str(SCRIPT), *arguments, "--out", str(tmp_path / "out")],
                          cwd=tmp_path, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert done.returncode == 1 and not done.stdout
    assert done.stderr.startswith("longlow.py: ") and done.stderr.count("\n") == 1
    assert message in done.stderr
