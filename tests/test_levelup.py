# ===========================================================================
# test_levelup.py  Level-up bench figures on synthetic waveforms
# ===========================================================================

import os
import pathlib
import subprocess
import sys

import pytest

ROOT   = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "levelup.py"
CASES  = ROOT / "tests" / "cases"
VDD    = 1.14
LOW    = 0.54
RISE   = 5e-9
FALL   = 206e-9
END    = 410e-9


# ---------------------------------------------------------------------------
# Synthetic bench output
# ---------------------------------------------------------------------------

def ramp(time, start, stop, level_from, level_to, width):
    if time <= start:
        return level_from
    if time >= start + width:
        return level_to
    return level_from + (level_to - level_from) * (time - start) / width


def inverted(time, fall_delay, rise_delay):
    """An output that falls fall_delay after the input's 0.27 V crossing on
    its rising edge and rises rise_delay after it on the falling edge."""
    crossing_up = RISE + 0.5e-9
    crossing_down = FALL + 0.5e-9
    if time < crossing_down:
        return ramp(time, crossing_up + fall_delay - 0.05e-9, 0, VDD, 0.0, 0.1e-9)
    return ramp(time, crossing_down + rise_delay - 0.05e-9, 0, 0.0, VDD, 0.1e-9)


def write(folder, delays, stuck=None):
    lines = ["time v(in) v(out1) v(out2) v(out3) v(VDD)"]
    step = 0.01e-9
    count = int(round(END / step))
    for index in range(count + 1):
        time = index * step
        vin = (ramp(time, RISE, 0, 0.0, LOW, 1e-9) if time < FALL
               else ramp(time, FALL, 0, LOW, 0.0, 1e-9))
        outputs = []
        for number in (1, 2, 3):
            if stuck == number:
                outputs.append(VDD)
            else:
                outputs.append(inverted(time, *delays[number]))
        lines.append(" ".join(f"{value:.9e}" for value in [time, vin] + outputs + [VDD]))
    (folder / "levelup_waves.txt").write_text("\n".join(lines) + "\n")


def run(folder):
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    return done.returncode, {name: float(value) for name, value in figures.items()}, done.stderr


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def test_delays_named_by_the_output_edge(tmp_path):
    # Unequal rise and fall in both orders across the variants
    delays = {1: (1.2e-9, 0.7e-9), 2: (0.6e-9, 1.45e-9), 3: (1.51e-9, 1.0e-9)}
    write(tmp_path, delays)
    code, figures, error = run(tmp_path)
    assert code == 0, error
    for number, (fall, rise) in delays.items():
        assert figures[f"v{number}_fall_ns"] == pytest.approx(fall * 1e9, abs=0.02)
        assert figures[f"v{number}_rise_ns"] == pytest.approx(rise * 1e9, abs=0.02)


def test_just_past_the_row_is_reported_as_is(tmp_path):
    delays = {1: (1.49e-9, 1.51e-9), 2: (1.0e-9, 1.0e-9), 3: (1.0e-9, 1.0e-9)}
    write(tmp_path, delays)
    code, figures, _ = run(tmp_path)
    assert code == 0
    assert figures["v1_fall_ns"] < 1.5 < figures["v1_rise_ns"]


def test_stuck_output_fails(tmp_path):
    delays = {number: (1.0e-9, 1.0e-9) for number in (1, 2, 3)}
    write(tmp_path, delays, stuck=2)
    code, figures, error = run(tmp_path)
    assert code == 1 and not figures
    assert "no output falling" in error


def test_missing_file_fails(tmp_path):
    code, figures, error = run(tmp_path)
    assert code == 1 and not figures
    assert "no such file" in error


def test_garbled_file_fails(tmp_path):
    (tmp_path / "levelup_waves.txt").write_text(
        (CASES / "levelup_garbled.txt").read_text())
    code, figures, error = run(tmp_path)
    assert code == 1 and not figures
    assert "not a number" in error
