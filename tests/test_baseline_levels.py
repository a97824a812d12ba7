# ===========================================================================
# test_baseline_levels.py  Gate pulses and levels of the baseline study
# ===========================================================================

import importlib.util
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "study" / "baseline"))
import levels  # noqa: E402

spec = importlib.util.spec_from_file_location("budget_cases", ROOT / "tests" / "test_budget.py")
budget_cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(budget_cases)

START = levels.swing.START
NS    = 1e-9
GATE  = "xdut.xdrv.g16"


def gate_wave(pulses, supply=1.2, step=0.05 * NS, end=40 * NS):
    """A gate at VDD with straight-edged low pulses, as (start, width) in ns."""
    times, gate = [], []
    t = START - 2 * NS
    while t <= START + end:
        low = any(begin * NS <= t - START < (begin + width) * NS for begin, width in pulses)
        times.append(t)
        gate.append(0.0 if low else supply)
        t += step
    return times, gate, [supply] * len(times)


# ---------------------------------------------------------------------------
# Widths
# ---------------------------------------------------------------------------

def test_two_pulses_measured():
    times, gate, supply = gate_wave([(2.0, 1.0), (12.0, 2.0)])
    widths = levels.gate_pulses(times, gate, supply)
    assert widths == pytest.approx([1.0 * NS, 2.0 * NS], abs=0.06 * NS)


def test_unequal_pulses_in_both_orders():
    first = levels.gate_pulses(*gate_wave([(2.0, 0.7), (12.0, 1.4)]))
    second = levels.gate_pulses(*gate_wave([(2.0, 1.4), (12.0, 0.7)]))
    assert first == pytest.approx(second[::-1], abs=0.06 * NS)
    assert first[1] > 1.8 * first[0]


def test_pulse_before_the_pattern_ignored():
    times, gate, supply = gate_wave([(-1.5, 1.0), (5.0, 1.0)])
    assert len(levels.gate_pulses(times, gate, supply)) == 1


def test_open_pulse_not_counted():
    times, gate, supply = gate_wave([(5.0, 1.0), (30.0, 20.0)])
    assert len(levels.gate_pulses(times, gate, supply)) == 1


def test_gate_that_never_falls_gives_none():
    times, gate, supply = gate_wave([])
    assert levels.gate_pulses(times, gate, supply) == []


# ---------------------------------------------------------------------------
# Run folders
# ---------------------------------------------------------------------------

def run_folder(folder, **options):
    return budget_cases.run_folder(folder, {3: budget_cases.FIRST, 11: budget_cases.SECOND},
                                   **options)


def test_run_folder_by_hand(tmp_path):
    # Gate pulses from 0.05 ns to 1.6 and 2.3 ns, 1.55 and 2.25 ns wide
    row = levels.read_run(run_folder(tmp_path / "tt"), GATE)
    assert row["held_v"] == pytest.approx(0.58)
    assert (row["swing_min_v"], row["swing_max_v"]) == pytest.approx((0.58, 0.60))
    assert row["charged_v"] == pytest.approx(0.60)
    assert row["pulse_ns"] == pytest.approx(1.90, abs=1e-6)


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(levels.swing.MeasureError):
        levels.read_run(tmp_path / "tt", GATE)


def test_missing_held_level_fails(tmp_path):
    folder = run_folder(tmp_path / "tt")
    (folder / "link_held.txt").unlink()
    with pytest.raises(levels.swing.MeasureError, match="no held level"):
        levels.read_run(folder, GATE)


def test_garbled_held_level_fails(tmp_path):
    folder = run_folder(tmp_path / "tt")
    (folder / "link_held.txt").write_text("plot op1\nheld_v = 0.5x8\n")
    with pytest.raises(levels.swing.MeasureError, match="not a number"):
        levels.read_run(folder, GATE)


def test_garbled_probe_file_fails(tmp_path):
    folder = tmp_path / "tt"
    folder.mkdir()
    (folder / "probe_waves.txt").write_text("time v(xdut.xdrv.g16)\n1e-9 1.2\n2e-9 abc\n")
    with pytest.raises(levels.budget.BudgetError):
        levels.budget.read_probes(folder / "probe_waves.txt", ["xdut.xdrv.g16"] * 2)
