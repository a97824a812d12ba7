# ===========================================================================
# test_leakage.py  Settled supply current on synthetic waveforms
# ===========================================================================

import os
import pathlib
import subprocess
import sys

import pytest

ROOT   = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "leakage.py"
CASES  = ROOT / "tests" / "cases"
VDD    = 1.26
NAMES  = ["v1_low", "v1_high", "v2_low", "v2_high", "v3_low", "v3_high"]

sys.path.insert(0, str(ROOT / "benches"))
import leakage  # noqa: E402


# ---------------------------------------------------------------------------
# Synthetic bench output
# ---------------------------------------------------------------------------

def write(folder, currents, drift=None, outputs=None, end=200e-6, step=1e-6):
    """Rows of the leakage bench, each current constant in nA unless drift."""
    drift = drift or {}
    outputs = outputs or {name: (VDD if name.endswith("low") else 0.0) for name in NAMES}
    lines = [" ".join(leakage.COLUMNS)]
    count = int(round(end / step))
    for index in range(count + 1):
        time = index * step
        row = [time]
        for name in NAMES:
            # A source delivering current reads negative
            slope = drift.get(name, 0.0)
            row.append(-(currents[name] + slope * time / end) * 1e-9)
        row += [outputs[name] for name in NAMES] + [VDD]
        lines.append(" ".join(f"{value:.9e}" for value in row))
    (folder / leakage.WAVES).write_text("\n".join(lines) + "\n")


def run(folder):
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return done.returncode, figures, done.stderr


STEADY = {"v1_low": 23.0, "v1_high": 71.5, "v2_low": 23.3, "v2_high": 101.6,
          "v3_low": 23.3, "v3_high": 75.7}


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def test_steady_currents_are_reported(tmp_path):
    write(tmp_path, STEADY)
    code, figures, _ = run(tmp_path)
    assert code == 0
    for name, value in STEADY.items():
        assert figures[f"{name}_na"] == pytest.approx(value, rel=1e-6)


def test_hand_average_of_a_ramp():
    time = [0.0, 100e-6, 200e-6]
    values = [0.0, 1.0, 3.0]
    # The window from 150 to 200 us runs from 2.0 to 3.0, average 2.5
    assert leakage.average(time, values, (150e-6, 200e-6)) == pytest.approx(2.5)


# ---------------------------------------------------------------------------
# Settling test, just inside and just past its tolerance
# ---------------------------------------------------------------------------

def tolerance(current):
    return leakage.RELATIVE * current + leakage.FLOOR * 1e9


@pytest.mark.parametrize("share, passes", [(0.95, True), (1.05, False)])
def test_drift_near_the_tolerance(tmp_path, share, passes):
    # A linear drift of s over the 200 us run puts the window averages at
    # 0.475 s and 0.975 s above the start, and the tolerance is taken on the
    # later one
    current = STEADY["v2_high"]
    slope = share * tolerance(current) / (0.5 - share * leakage.RELATIVE * 0.975)
    drift = {"v2_high": slope}
    write(tmp_path, STEADY, drift=drift)
    code, _, error = run(tmp_path)
    assert (code == 0) == passes
    if not passes:
        assert "v2_high: current still moving" in error


@pytest.mark.parametrize("sign", [1, -1])
def test_drift_either_way_fails(tmp_path, sign):
    write(tmp_path, STEADY, drift={"v1_low": sign * 10.0})
    code, _, error = run(tmp_path)
    assert code == 1
    assert "v1_low: current still moving" in error


def test_small_currents_use_the_floor(tmp_path):
    small = {name: 0.01 for name in NAMES}
    write(tmp_path, small, drift={"v3_low": 0.15})
    assert run(tmp_path)[0] == 0
    write(tmp_path, small, drift={"v3_low": 0.25})
    assert run(tmp_path)[0] == 1


# ---------------------------------------------------------------------------
# States and bad input
# ---------------------------------------------------------------------------

def test_wrong_output_state_fails(tmp_path):
    outputs = {name: (VDD if name.endswith("low") else 0.0) for name in NAMES}
    outputs["v2_low"] = 0.0
    write(tmp_path, STEADY, outputs=outputs)
    code, _, error = run(tmp_path)
    assert code == 1
    assert "v2_low: output at 0.000 V" in error


def test_short_run_fails(tmp_path):
    write(tmp_path, STEADY, end=150e-6)
    code, _, error = run(tmp_path)
    assert code == 1
    assert "does not cover" in error


def test_missing_file_fails(tmp_path):
    code, figures, error = run(tmp_path)
    assert code == 1 and not figures
    assert "no such file" in error


def test_garbled_file_fails(tmp_path):
    text = (CASES / "leakage_garbled.txt").read_text()
    (tmp_path / leakage.WAVES).write_text(text)
    code, figures, error = run(tmp_path)
    assert code == 1 and not figures
    assert "not a number" in error


def test_cut_file_fails(tmp_path):
    write(tmp_path, STEADY)
    path = tmp_path / leakage.WAVES
    path.write_text(path.read_text()[:-40])
    code, _, _ = run(tmp_path)
    assert code == 1
