# ===========================================================================
# test_chain.py  Enable chain delay and pulse width on synthetic waves
# ===========================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "study" / "chain.py"

sys.path.insert(0, str(ROOT / "benches" / "study"))
import chain  # noqa: E402

budget = chain.budget
swing  = chain.swing
NS     = 1e-9
VDD    = 1.2


# ---------------------------------------------------------------------------
# Synthetic waves
# ---------------------------------------------------------------------------

def trapezoid(corners, step=0.01 * NS, end=60 * NS):
    """Piecewise-linear wave through (time, volts) corners, sampled evenly."""
    times, values = [], []
    t = 0.0
    while t <= end:
        for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
            if t0 <= t <= t1:
                values.append(v0 + (v1 - v0) * (t - t0) / (t1 - t0))
                break
        else:
            values.append(corners[-1][1] if t > corners[-1][0] else corners[0][1])
        times.append(t)
        t += step
    return times, values, [VDD] * len(times)


def pulse(start, width, edge=0.2 * NS, high=True):
    low, top = (0.0, VDD) if high else (VDD, 0.0)
    return [(0.0, low), (start, low), (start + edge, top),
            (start + edge + width, top), (start + 2 * edge + width, low), (1.0, low)]


# ---------------------------------------------------------------------------
# Edges, delays and widths
# ---------------------------------------------------------------------------

def test_edges_at_half_supply_in_both_senses():
    times, values, supply = trapezoid(pulse(30 * NS, 2 * NS))
    rising = chain.edges(times, values, supply, rising=True)
    falling = chain.edges(times, values, supply, rising=False)
    assert rising == pytest.approx([30.1 * NS], abs=1e-12)
    assert falling == pytest.approx([32.3 * NS], abs=1e-12)


def test_edges_before_the_data_are_left_out():
    times, values, supply = trapezoid(pulse(10 * NS, 2 * NS))
    assert 10 * NS < swing.START
    assert chain.edges(times, values, supply, rising=True) == []


def test_delay_just_inside_and_just_past_the_limit():
    assert chain.delays([1.0 * NS], [2.99 * NS], 2.0 * NS) == pytest.approx([1.99 * NS])
    assert chain.delays([1.0 * NS], [3.01 * NS], 2.0 * NS) == []


def test_delay_takes_the_first_end_in_either_order():
    assert chain.delays([1 * NS], [4 * NS, 2 * NS], 5 * NS) == pytest.approx([1 * NS])
    assert chain.delays([1 * NS], [2 * NS, 4 * NS], 5 * NS) == pytest.approx([1 * NS])


def test_an_end_before_its_start_is_not_a_delay():
    assert chain.delays([5 * NS], [4 * NS], 5 * NS) == []


def test_width_of_a_high_and_a_low_pulse():
    times, values, supply = trapezoid(pulse(30 * NS, 2.5 * NS))
    assert chain.widths(times, values, supply, high=True) == pytest.approx([2.7 * NS], abs=1e-12)
    times, values, supply = trapezoid(pulse(30 * NS, 1.5 * NS, high=False))
    assert chain.widths(times, values, supply, high=False) == pytest.approx([1.7 * NS], abs=1e-12)


def test_a_wave_that_never_crosses_has_no_width():
    times = [i * 0.1 * NS for i in range(600)]
    values = [0.4] * len(times)
    assert chain.widths(times, values, [VDD] * len(times), high=True) == []


def test_spread_of_unequal_values_in_both_orders():
    one = chain.spread("pulse_ns", [2 * NS, 3 * NS])
    two = chain.spread("pulse_ns", [3 * NS, 2 * NS])
    assert one == two == "pulse_ns = 2.500  (2.000 to 3.000, 2 edges)"


def test_spread_of_nothing_fails():
    with pytest.raises(budget.BudgetError):
        chain.spread("pulse_ns", [])


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def test_missing_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"),
                             "--signoff", str(tmp_path), "--out", str(tmp_path / "out")],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1
    assert "none.spice" in result.stderr


def test_missing_signoff_folder_fails(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt lsdown in out vdd vss\n.ends\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(cells),
                             "--signoff", str(tmp_path / "nosignoff"), "--out", str(tmp_path / "out")],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1
    assert result.stderr.startswith("chain.py:")
