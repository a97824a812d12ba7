# ===========================================================================
# test_sizing.py  Open-loop sizing figures of the baseline shifter
# ===========================================================================

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "study" / "baseline" / "sizing.py"
CASES  = ROOT / "tests" / "cases"
LOG    = (CASES / "sizing_pad.txt").read_text()

sys.path.insert(0, str(ROOT / "benches" / "study" / "baseline"))
import sizing  # noqa: E402

budget = sizing.budget


def sweep(path, current=lambda volts: 200e-6 - volts / 0.6 * 100e-6, first=0.0, last=0.6):
    """An M16 current file as wrdata writes it, drain voltage then current."""
    count = round((last - first) / sizing.STEP)
    volts = [first + k * (last - first) / count for k in range(count + 1)]
    path.write_text("".join(f" {v:.8e}  {current(v):.8e} \n" for v in volts))
    return path


# ---------------------------------------------------------------------------
# Mean M16 current
# ---------------------------------------------------------------------------

def test_mean_current_by_hand(tmp_path):
    # 200 to 100 uA over 0.6 V: 150 uA over voltage, 100 uA / ln 2 = 144.27 uA over time
    mean_v, mean_t, at_zero, at_swing = sizing.average_current(sweep(tmp_path / "m16.txt"))
    assert mean_v == pytest.approx(150e-6, rel=1e-9)
    assert mean_t == pytest.approx(100e-6 / math.log(2), rel=1e-4)
    assert (at_zero, at_swing) == pytest.approx((200e-6, 100e-6))


@pytest.mark.parametrize("first, last, passed", [(0.0, 0.596, True), (0.0, 0.594, False),
                                                 (0.004, 0.6, True), (0.006, 0.6, False),
                                                 (0.0, 0.606, False)])
def test_sweep_ends_just_inside_and_past(tmp_path, first, last, passed):
    path = sweep(tmp_path / "m16.txt", first=first, last=last)
    if passed:
        sizing.average_current(path)
    else:
        with pytest.raises(budget.BudgetError, match="sweep does not run from 0 to 0.6 V"):
            sizing.average_current(path)


@pytest.mark.parametrize("where", [0.0, 0.6])
@pytest.mark.parametrize("value", [0.0, -1e-9])
def test_current_out_of_the_pad_at_either_end_fails(tmp_path, where, value):
    path = sweep(tmp_path / "m16.txt", current=lambda volts: value if volts == where else 150e-6)
    with pytest.raises(budget.BudgetError, match="M16 current not into the pad"):
        sizing.average_current(path)


def test_least_current_just_above_zero_passes(tmp_path):
    path = sweep(tmp_path / "m16.txt", current=lambda volts: 1e-12 if volts == 0.3 else 150e-6)
    assert sizing.average_current(path)[0] > 0


def test_missing_current_file_fails(tmp_path):
    with pytest.raises(budget.BudgetError, match="m16_current.txt: No such file"):
        sizing.average_current(tmp_path / "m16_current.txt")


def test_garbled_current_file_fails():
    with pytest.raises(budget.BudgetError, match=r"sizing_current_garbled.txt:4: cannot read"):
        sizing.average_current(CASES / "sizing_current_garbled.txt")


@pytest.mark.parametrize("row, message", [
    ("0.01", "bad row"),
    ("0.01 1e-4 1e-4", "bad row"),
    ("0.01 nan", "bad row"),
    ("0.0 1e-4", "drain voltage does not rise"),
])
def test_bad_row_fails(tmp_path, row, message):
    path = tmp_path / "m16.txt"
    path.write_text(f"0.0 2e-4\n{row}\n" + sweep(tmp_path / "rest.txt", first=0.02).read_text())
    with pytest.raises(budget.BudgetError, match=f":2: {message}"):
        sizing.average_current(path)


def test_empty_current_file_fails(tmp_path):
    (tmp_path / "m16.txt").write_text("\n")
    with pytest.raises(budget.BudgetError, match="sweep does not run"):
        sizing.average_current(tmp_path / "m16.txt")


# ---------------------------------------------------------------------------
# Pad load and charge time
# ---------------------------------------------------------------------------

def test_pad_load_by_hand():
    # (69.4796 + 354.828) fC over 0.6 V is 707.179 fF
    assert sizing.read_load(LOG, "pad.log") == pytest.approx(707.179e-15)


@pytest.mark.parametrize("log, message", [
    (LOG.replace("load_ff = 707.179\n", ""), "no figure load_ff"),
    (LOG.replace("load_ff = 707.179", "load_ff = 707,179"), "not a number"),
    (LOG.replace("load_ff = 707.179", "load_ff = 0"), "not positive"),
    (LOG.replace("load_ff = 707.179", "load_ff = -3.2"), "not positive"),
])
def test_bad_pad_log_fails(log, message):
    with pytest.raises(budget.BudgetError, match=message):
        sizing.read_load(log, "pad.log")


def test_charge_time_by_hand():
    # 0.6 V x 704.7 fF / 462.9 uA = 0.9134 ns
    assert sizing.charge_time(704.7e-15, 462.9e-6, None) == pytest.approx(0.9134e-9, rel=1e-4)
    assert sizing.charge_time(704.7e-15, 462.9e-6, 1.2) == pytest.approx(1.2e-9)


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def test_m16_deck_sweeps_the_swing():
    deck = sizing.m16_deck("* head\n", 7.5)
    assert ".dc vdrain 0 0.6 0.01" in deck
    assert "xm16   drain  0  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=7.5  l=0.35" in deck


def test_pad_deck_with_and_without_the_outputs(tmp_path):
    pad = tmp_path / "sigpad.spice"
    pad.write_text(".subckt sigpad pad core VDD VSS\n.ends\n")
    alone = sizing.pad_deck("* head\n", pad, 7.5, 0)
    loaded = sizing.pad_deck("* head\n", pad, 7.5, 3)
    assert "xm16" not in alone and ".subckt sigpad" in alone
    assert "xm16   pad  VDD   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=7.5  l=0.35" in loaded
    assert "xm17   pad  VSS   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=3  l=0.35" in loaded


def test_missing_pad_netlist_fails(tmp_path):
    with pytest.raises(budget.BudgetError, match="sigpad.spice: No such file"):
        sizing.pad_deck("* head\n", tmp_path / "sigpad.spice", 7.5, 0)


def test_bench_without_its_pad_line_fails(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    text = (ROOT / "benches" / "padload.sp").read_text()
    (tmp_path / "benches" / "padload.sp").write_text(text.replace("xpad   pad", "xpad pad"))
    (tmp_path / "sigpad.spice").write_text(".subckt sigpad pad core VDD VSS\n.ends\n")
    monkeypatch.setattr(sizing, "ROOT", tmp_path)
    with pytest.raises(budget.BudgetError, match="padload.sp: 0 lines"):
        sizing.pad_deck("* head\n", tmp_path / "sigpad.spice", 7.5, 3)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("arguments, message", [
    ([], "build/signoff/link/spec/link/tt/run.sp: No such file"),
    (["--width", "0"], "M16 must be positive"),
    (["--m17-width", "-1"], "M17 not negative"),
    (["--charge-ns", "0"], "charge time 0 ns is not positive"),
])
def test_command_line_fails_in_one_line(tmp_path, arguments, message):
    done = subprocess.run([sys.executable, str(SCRIPT), *arguments, "--out", str(tmp_path / "out")],
                          cwd=tmp_path, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert done.returncode == 1 and not done.stdout
    assert done.stderr.startswith("sizing: ") and done.stderr.count("\n") == 1
    assert message in done.stderr
