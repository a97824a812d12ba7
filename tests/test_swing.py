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
START   = 20.0e-9
UNIT    = 5.0e-9
BITS    = 32
END     = START + BITS * UNIT
VDD     = 1.2
RAMP    = 0.1e-9
PATTERN = "00101010111111100000010000011000"

# Bits 15 to 20 are the longest pad-high run, bits 22 to 26 the next
LONGEST = range(15, 21)
SECOND  = range(22, 27)


# ---------------------------------------------------------------------------
# Synthetic bench output
# ---------------------------------------------------------------------------

def waves(pattern=PATTERN, high=None, low=None, shift=0.0, end=END, begin=0.0,
          initial="1", toggles=(START,), lead_level=0.002, supply=((0.0, VDD),)):
    """Rows of time, pad, input and supply for one pattern.

    The input starts at the initial level at begin and toggles at each time
    in toggles, which by default ends the high lead with the low first bit."""
    high = high or {}
    low = low or {}
    levels = [low.get(k, 0.002) if bit == "1" else high.get(k, 0.600)
              for k, bit in enumerate(pattern)]

    pad = [(begin, lead_level), (START - 0.05e-9, lead_level)]
    data = [(begin, VDD * int(initial))]
    previous = initial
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

    times = sorted({t for t, _ in pad + data + list(supply)}
                   | {START + k * UNIT for k in range(len(pattern) + 1)})
    times = numpy.array([t for t in times if begin <= t <= end])
    columns = [times,
               numpy.interp(times, *zip(*pad)),
               numpy.interp(times, *zip(*data)),
               numpy.interp(times, *zip(*supply))]
    return numpy.column_stack(columns)


def held_text(held):
    return f"plot op1\nheld_v = {held:.10e}\n"


def write(folder, rows, held=0.600):
    """Waves and, unless held is None, the held level beside them."""
    text = " time              v(pad)            v(in)             v(VDD)\n"
    text += "".join(" ".join(f"{value: .10e}" for value in row) + " \n" for row in rows)
    (folder / "link_waves.txt").write_text(text)
    if held is not None:
        (folder / "link_held.txt").write_text(held_text(held))
    return text


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figures(folder, rows, held=0.600):
    write(folder, rows, held)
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


def garble(folder, row, column, text):
    """Waves with one field of one data row replaced."""
    lines = write(folder, waves()).splitlines(keepends=True)
    fields = lines[row].split()
    fields[column] = text
    lines[row] = " ".join(fields) + "\n"
    (folder / "link_waves.txt").write_text("".join(lines))


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def test_nominal_pattern(tmp_path):
    values = figures(tmp_path, waves())
    assert sorted(values) == ["droop_mv", "held_v", "levels_low_max_v",
                              "swing_edge_min_v", "swing_max_v", "swing_min_v"]
    assert close(values["held_v"], 0.600)
    assert close(values["swing_min_v"], 0.600)
    assert close(values["swing_max_v"], 0.600)
    assert abs(values["droop_mv"]) < 0.05
    assert close(values["levels_low_max_v"], 0.002)
    assert close(values["swing_edge_min_v"], 0.598)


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


@pytest.mark.parametrize("held, figure, inside", [(0.5401, "swing_min_v", True),
                                                  (0.5399, "swing_min_v", False),
                                                  (0.6599, "swing_max_v", True),
                                                  (0.6601, "swing_max_v", False)])
def test_held_level_at_each_band_limit(tmp_path, held, figure, inside):
    values = figures(tmp_path, waves(), held=held)
    assert values["held_v"] == held
    assert values[figure] == held
    assert (0.540 <= values[figure] <= 0.660) == inside


@pytest.mark.parametrize("held, high, least, greatest", [
    (0.5710, {3: 0.5712, 30: 0.6340}, 0.5710, 0.6340),
    (0.5712, {3: 0.5710, 30: 0.6340}, 0.5710, 0.6340),
    (0.6340, {3: 0.5710, 30: 0.6338}, 0.5710, 0.6340),
    (0.6338, {3: 0.5710, 30: 0.6340}, 0.5710, 0.6340),
])
def test_held_level_or_a_bit_is_the_extreme(tmp_path, held, high, least, greatest):
    values = figures(tmp_path, waves(high=high), held=held)
    assert values["held_v"] == held
    assert values["swing_min_v"] == least
    assert values["swing_max_v"] == greatest


def test_held_level_comes_from_its_own_file(tmp_path):
    values = figures(tmp_path, waves(lead_level=0.700), held=0.604)
    assert values["held_v"] == 0.604
    assert close(values["swing_min_v"], 0.600)
    assert close(values["swing_max_v"], 0.604)
    assert close(values["levels_low_max_v"], 0.002)


def test_held_line_as_ngspice_prints_it(tmp_path):
    write(tmp_path, waves())
    (tmp_path / "link_held.txt").write_text("plot op2\nheld_v = 6.1944309918e-01\n")
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "held_v = 0.61944\n" in result.stdout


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


# Bit 4 is a lone pad-low bit between pad-high bits
@pytest.mark.parametrize("low_level, inside", [(0.0595, True), (0.0605, False)])
def test_edge_swing_just_past_the_limit(tmp_path, low_level, inside):
    values = figures(tmp_path, waves(low={4: low_level}))
    assert close(values["swing_edge_min_v"], 0.600 - low_level)
    assert (values["swing_edge_min_v"] >= 0.540) == inside
    assert close(values["swing_min_v"], 0.600)


@pytest.mark.parametrize("first, second", [(0.150, 0.080), (0.080, 0.150)])
def test_edge_swing_least_in_both_orders(tmp_path, first, second):
    values = figures(tmp_path, waves(low={2: first, 14: second}))
    assert close(values["swing_edge_min_v"], 0.600 - 0.150)


def test_edge_swing_of_a_falling_edge(tmp_path):
    # Pad high at 0.600 V, then low bits 2 to 4, the first at 0.200 V
    pattern = "0011" + PATTERN[4:]
    values = figures(tmp_path, waves(pattern=pattern, low={2: 0.200}))
    assert close(values["swing_edge_min_v"], 0.400)


def test_edge_swing_of_a_rising_edge(tmp_path):
    # Low bits 2 to 4, the last at 0.200 V, then the pad high at 0.600 V
    pattern = "0011" + PATTERN[4:]
    values = figures(tmp_path, waves(pattern=pattern, low={4: 0.200}))
    assert close(values["swing_edge_min_v"], 0.400)


def test_edge_swing_of_a_slow_first_bit(tmp_path):
    values = figures(tmp_path, waves(high={0: 0.585}, lead_level=0.050))
    assert close(values["swing_edge_min_v"], 0.535)
    assert close(values["swing_min_v"], 0.585)


def test_edge_swing_of_a_wrong_way_edge(tmp_path):
    values = figures(tmp_path, waves(high={3: 0.001}, low={2: 0.004}))
    assert close(values["swing_edge_min_v"], -0.003)


def test_edge_within_grid_tolerance(tmp_path):
    values = figures(tmp_path, waves(shift=0.15e-9))
    assert close(values["swing_min_v"], 0.600)


# ---------------------------------------------------------------------------
# Bad waveform file
# ---------------------------------------------------------------------------

def test_missing_file(tmp_path):
    (tmp_path / "link_held.txt").write_text(held_text(0.600))
    assert "link_waves.txt: no such file" in fails(tmp_path)


def test_missing_folder_variable(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr
    assert "=" not in result.stdout


def test_garbled_line(tmp_path):
    garble(tmp_path, 100, 1, "6.0e-0x")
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
    write(tmp_path, waves())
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
# Bad held level file
# ---------------------------------------------------------------------------

def test_missing_held_file(tmp_path):
    write(tmp_path, waves(), held=None)
    assert "link_held.txt: no such file, so no held level" in fails(tmp_path)


@pytest.mark.parametrize("text, message", [
    ("plot op1\nheld_v = 0.6x\n",              "not a number"),
    ("plot op1\nheld_v = \n",                  "not a number"),
    ("plot op1\nheld_v: 0.6\n",                "cannot read"),
    ("plot op1\nswing_v = 0.6\n",              "cannot read"),
    ("plot op1\nheld_v = 0.6\nheld_v = 0.6\n", "3 lines"),
    ("plot op1\n",                             "1 lines"),
    ("",                                       "0 lines"),
    ("held_v = 0.6\nplot op1\n",               "not an operating point plot"),
    ("plot tran1\nheld_v = 0.6\n",             "did not converge"),
    ("op1\nheld_v = 0.6\n",                    "not an operating point plot"),
    ("plot op1\nheld_v = nan\n",               "not finite"),
    ("plot op1\nheld_v = inf\n",               "not finite"),
])
def test_bad_held_file(tmp_path, text, message):
    write(tmp_path, waves())
    (tmp_path / "link_held.txt").write_text(text)
    assert message in fails(tmp_path)


# ---------------------------------------------------------------------------
# High input from the operating point to the data
# ---------------------------------------------------------------------------

def test_first_high_bit_after_the_lead_counts(tmp_path):
    values = figures(tmp_path, waves(high={0: 0.5395}))
    assert close(values["swing_min_v"], 0.5395)


@pytest.mark.parametrize("begin", [1e-12, -1e-12])
def test_file_does_not_start_at_zero(tmp_path, begin):
    write(tmp_path, waves(begin=begin))
    assert "not at the operating point" in fails(tmp_path)


@pytest.mark.parametrize("fall", [START - 0.15e-9, START + 0.15e-9])
def test_lead_end_within_tolerance(tmp_path, fall):
    values = figures(tmp_path, waves(toggles=(fall,)))
    assert close(values["swing_min_v"], 0.600)


def test_lead_ends_early(tmp_path):
    write(tmp_path, waves(toggles=(START - 0.25e-9,)))
    assert "not high from the operating point" in fails(tmp_path)


def test_lead_ends_late(tmp_path):
    write(tmp_path, waves(toggles=(START + 0.25e-9,)))
    assert "off the bit grid" in fails(tmp_path)


@pytest.mark.parametrize("toggles", [(), (5e-9, START)])
def test_input_low_at_the_operating_point(tmp_path, toggles):
    write(tmp_path, waves(initial="0", toggles=toggles))
    assert "not high at the operating point" in fails(tmp_path)


@pytest.mark.parametrize("toggles", [(5e-9, 10e-9, START), (0.5e-9, 1.5e-9, START)])
def test_edge_before_the_data(tmp_path, toggles):
    write(tmp_path, waves(toggles=toggles))
    message = fails(tmp_path)
    assert "not high from the operating point" in message
    assert f"{toggles[0]:.4e} s, {toggles[1]:.4e} s)" in message


def test_first_data_bit_high(tmp_path):
    write(tmp_path, waves(pattern="1" + PATTERN[1:], toggles=()))
    assert "not low on the first data bit" in fails(tmp_path)


def test_garbled_line_at_the_operating_point(tmp_path):
    garble(tmp_path, 1, 2, "1.2x")
    assert "not a number" in fails(tmp_path)


def test_input_low_with_the_supply_at_zero(tmp_path):
    write(tmp_path, waves(initial="0", toggles=(), supply=((0.0, 0.0), (1e-9, VDD))))
    assert "not high at the operating point" in fails(tmp_path)
