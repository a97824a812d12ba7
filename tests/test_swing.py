# ===========================================================================
# test_swing.py  Swing and droop measurement on synthetic waveforms
# ===========================================================================

import os
import pathlib
import subprocess
import sys

import numpy
import pytest

ROOT    = pathlib.Path(__file__).resolve().parents[1]
SCRIPT  = ROOT / "benches" / "swing.py"
WINDOW  = 1.1e-6
START   = 2.0e-6
UNIT    = 5.0e-9
BITS    = 32
VDD     = 1.2
RAMP    = 0.1e-9
LEAD    = 0.1e-9
PATTERN = "00101010111111100000010000011000"

# Bits 15 to 20 are the longest pad-high run, bits 22 to 26 the next
LONGEST = range(15, 21)
SECOND  = range(22, 27)


# ---------------------------------------------------------------------------
# Synthetic bench output
# ---------------------------------------------------------------------------

def waves(pattern=PATTERN, high=None, low=None, powerup=0.600, shift=0.0,
          end=START + BITS * UNIT, begin=WINDOW - 100e-9, toggles=(WINDOW, START)):
    """Rows of time, pad, input and supply for one pattern.

    The input starts low at begin and toggles at each time in toggles, which
    by default make the high window before the data."""
    high = high or {}
    low = low or {}
    levels = [low.get(k, 0.002) if bit == "1" else high.get(k, 0.600)
              for k, bit in enumerate(pattern)]

    pad = [(begin, powerup), (WINDOW - 0.05e-9, powerup),
           (WINDOW + 1e-9, 0.002), (START - 0.05e-9, 0.002)]
    data = [(begin, 0.0)]
    previous = "0"
    for crossing in toggles:
        after = "1" if previous == "0" else "0"
        data += [(crossing - RAMP / 2, VDD * int(previous)),
                 (crossing + RAMP / 2, VDD * int(after))]
        previous = after
    for k, bit in enumerate(pattern):
        edge = START + k * UNIT
        pad += [(edge + 0.05e-9, levels[k] + 0.08),
                (edge + 1e-9, levels[k] + 0.03),
                (edge + 3e-9, levels[k]),
                (edge + UNIT - 0.05e-9, levels[k])]
        if bit != previous:
            crossing = edge + shift
            data += [(crossing - RAMP / 2, VDD * int(previous)),
                     (crossing + RAMP / 2, VDD * int(bit))]
        previous = bit
    data.append((START + len(pattern) * UNIT, VDD * int(previous)))

    times = sorted({t for t, _ in pad + data} | {START + k * UNIT for k in range(len(pattern) + 1)})
    times = numpy.array([t for t in times if begin <= t <= end])
    columns = [times,
               numpy.interp(times, *zip(*pad)),
               numpy.interp(times, *zip(*data)),
               numpy.full(len(times), VDD)]
    return numpy.column_stack(columns)


def write(folder, rows):
    text = " time              v(pad)            v(in)             v(VDD)\n"
    text += "".join(" ".join(f"{value: .10e}" for value in row) + " \n" for row in rows)
    (folder / "link_waves.txt").write_text(text)
    return text


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figures(folder, rows):
    write(folder, rows)
    result = run(folder)
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split("=")
        values[name.strip()] = float(value)
    return values


def fails(folder):
    result = run(folder)
    assert result.returncode != 0
    assert result.stderr.strip()
    assert "=" not in result.stdout
    return result.stderr


def close(value, expected):
    return abs(value - expected) < 0.05e-3


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def test_nominal_pattern(tmp_path):
    values = figures(tmp_path, waves())
    assert sorted(values) == ["droop_mv", "levels_low_max_v", "powerup_v",
                              "swing_max_v", "swing_min_v"]
    assert close(values["powerup_v"], 0.600)
    assert close(values["swing_min_v"], 0.600)
    assert close(values["swing_max_v"], 0.600)
    assert abs(values["droop_mv"]) < 0.05
    assert close(values["levels_low_max_v"], 0.002)


def test_just_inside_band(tmp_path):
    values = figures(tmp_path, waves(high={3: 0.5405, 30: 0.6595}))
    assert close(values["swing_min_v"], 0.5405)
    assert close(values["swing_max_v"], 0.6595)
    assert 0.540 <= values["swing_min_v"] and values["swing_max_v"] <= 0.660


def test_just_outside_band(tmp_path):
    values = figures(tmp_path, waves(high={3: 0.5395, 30: 0.6605}))
    assert close(values["swing_min_v"], 0.5395)
    assert close(values["swing_max_v"], 0.6605)
    assert values["swing_min_v"] < 0.540 and values["swing_max_v"] > 0.660


@pytest.mark.parametrize("least, greatest", [(1, 30), (30, 1)])
def test_least_and_greatest_in_both_orders(tmp_path, least, greatest):
    values = figures(tmp_path, waves(high={least: 0.571, greatest: 0.634, 23: 0.580}))
    assert close(values["swing_min_v"], 0.571)
    assert close(values["swing_max_v"], 0.634)


@pytest.mark.parametrize("powerup, least, greatest", [(0.512, 0.512, 0.600),
                                                      (0.688, 0.600, 0.688)])
def test_powerup_level_counts(tmp_path, powerup, least, greatest):
    values = figures(tmp_path, waves(powerup=powerup))
    assert close(values["powerup_v"], powerup)
    assert close(values["swing_min_v"], least)
    assert close(values["swing_max_v"], greatest)


@pytest.mark.parametrize("first, last", [(0.590, 0.617), (0.617, 0.590)])
def test_droop_sign_both_ways(tmp_path, first, last):
    steps = numpy.linspace(first, last, len(LONGEST))
    values = figures(tmp_path, waves(high=dict(zip(LONGEST, steps))))
    assert close(values["droop_mv"] / 1e3, last - first)


def test_droop_from_longest_run_only(tmp_path):
    high = {SECOND[0]: 0.560, SECOND[-1]: 0.640, LONGEST[0]: 0.601, LONGEST[-1]: 0.605}
    values = figures(tmp_path, waves(high=high))
    assert close(values["droop_mv"] / 1e3, 0.004)


def test_droop_tie_takes_earliest_run(tmp_path):
    pattern = "0111" + "000000" + "1111" + "000000" + "1" * 12
    high = {4: 0.600, 9: 0.603, 14: 0.600, 19: 0.609}
    values = figures(tmp_path, waves(pattern=pattern, high=high))
    assert close(values["droop_mv"] / 1e3, 0.003)


@pytest.mark.parametrize("first, second", [(0.011, 0.034), (0.034, 0.011)])
def test_low_levels_greatest_in_both_orders(tmp_path, first, second):
    values = figures(tmp_path, waves(low={2: first, 12: second}))
    assert close(values["levels_low_max_v"], 0.034)


def test_edge_within_grid_tolerance(tmp_path):
    values = figures(tmp_path, waves(shift=0.15e-9))
    assert close(values["swing_min_v"], 0.600)


# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

def test_missing_file(tmp_path):
    assert "no such file" in fails(tmp_path)


def test_missing_folder_variable(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr
    assert "=" not in result.stdout


def test_garbled_line(tmp_path):
    lines = write(tmp_path, waves()).splitlines(keepends=True)
    lines[100] = lines[100].replace("e-06", "e-0x", 1)
    (tmp_path / "link_waves.txt").write_text("".join(lines))
    assert "not a number" in fails(tmp_path)


def test_short_row(tmp_path):
    lines = write(tmp_path, waves()).splitlines(keepends=True)
    lines[100] = " ".join(lines[100].split()[:3]) + "\n"
    (tmp_path / "link_waves.txt").write_text("".join(lines))
    assert "bad row" in fails(tmp_path)


def test_wrong_columns(tmp_path):
    text = write(tmp_path, waves()).replace("v(pad)", "v(core)", 1)
    (tmp_path / "link_waves.txt").write_text(text)
    assert "columns" in fails(tmp_path)


def test_empty_file(tmp_path):
    (tmp_path / "link_waves.txt").write_text("")
    fails(tmp_path)


def test_truncated_mid_row(tmp_path):
    text = write(tmp_path, waves())
    (tmp_path / "link_waves.txt").write_text(text[:len(text) // 2])
    fails(tmp_path)


def test_too_few_bits(tmp_path):
    write(tmp_path, waves(end=START + 20.5 * UNIT))
    assert "20 of 32 bits" in fails(tmp_path)


def test_input_never_toggles(tmp_path):
    write(tmp_path, waves(pattern="0" * BITS))
    assert "never toggles" in fails(tmp_path)


def test_no_run_for_droop(tmp_path):
    write(tmp_path, waves(pattern="01" * 16))
    assert "no run" in fails(tmp_path)


def test_edge_off_grid(tmp_path):
    write(tmp_path, waves(shift=0.3e-9))
    assert "off the bit grid" in fails(tmp_path)


# ---------------------------------------------------------------------------
# Power-up sample and high window
# ---------------------------------------------------------------------------

def test_powerup_sampled_before_the_window(tmp_path):
    values = figures(tmp_path, waves(powerup=0.617))
    assert close(values["powerup_v"], 0.617)
    assert close(values["swing_max_v"], 0.617)


def test_first_high_bit_after_the_window_counts(tmp_path):
    values = figures(tmp_path, waves(high={0: 0.5395}))
    assert close(values["swing_min_v"], 0.5395)


def test_file_starts_just_before_the_sample(tmp_path):
    values = figures(tmp_path, waves(begin=WINDOW - LEAD - 1e-12))
    assert close(values["powerup_v"], 0.600)


def test_file_starts_after_the_sample(tmp_path):
    write(tmp_path, waves(begin=WINDOW - LEAD + 1e-12))
    assert "after the power-up sample" in fails(tmp_path)


@pytest.mark.parametrize("rise, fall", [(WINDOW + 0.15e-9, START),
                                        (WINDOW, START - 0.15e-9),
                                        (WINDOW, START + 0.15e-9)])
def test_window_edges_within_tolerance(tmp_path, rise, fall):
    values = figures(tmp_path, waves(toggles=(rise, fall)))
    assert close(values["powerup_v"], 0.600)


def test_window_opens_late(tmp_path):
    write(tmp_path, waves(toggles=(WINDOW + 0.25e-9, START)))
    assert "not high through the window" in fails(tmp_path)


def test_window_opens_before_the_sample(tmp_path):
    write(tmp_path, waves(toggles=(WINDOW - 0.25e-9, START)))
    assert "not low at the end of the power-up hold" in fails(tmp_path)


def test_window_closes_early(tmp_path):
    write(tmp_path, waves(toggles=(WINDOW, START - 0.25e-9)))
    assert "not high through the window" in fails(tmp_path)


def test_window_closes_late(tmp_path):
    write(tmp_path, waves(toggles=(WINDOW, START + 0.25e-9)))
    assert "off the bit grid" in fails(tmp_path)


@pytest.mark.parametrize("toggles", [(), (WINDOW, 1.5e-6, 1.5e-6 + 10e-9, START)])
def test_window_missing_or_broken(tmp_path, toggles):
    write(tmp_path, waves(toggles=toggles))
    assert "not high through the window" in fails(tmp_path)


def test_input_high_during_hold(tmp_path):
    write(tmp_path, waves(toggles=(0.95e-6, START)))
    assert "not low at the end of the power-up hold" in fails(tmp_path)


def test_first_data_bit_high(tmp_path):
    write(tmp_path, waves(pattern="1" + PATTERN[1:], toggles=(WINDOW,)))
    assert "not low on the first data bit" in fails(tmp_path)


def test_garbled_line_in_the_window(tmp_path):
    lines = write(tmp_path, waves()).splitlines(keepends=True)
    lines[4] = lines[4].replace("e-06", "e-0x", 1)
    (tmp_path / "link_waves.txt").write_text("".join(lines))
    assert "not a number" in fails(tmp_path)
