# ===========================================================================
# test_longrun.py  Long-run bench measurement on synthetic waveforms
# ===========================================================================

import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "longrun.py"
CASES  = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "benches"))
import longrun  # noqa: E402

VDD    = 1.2
RAMP   = 100e-9
EDGE   = 0.1e-9
LIMITS = {"low": 0.540, "high": 0.660}

# Power-up of the nominal case: the pad follows VDD, then falls into the band
# through 0.66 V at 0.38 us and holds 0.600 V
POWERUP = [(0.0, 0.0), (RAMP, 1.0), (0.3e-6, 0.70), (0.5e-6, 0.600)]
ENTRY   = 0.38e-6


# ---------------------------------------------------------------------------
# Synthetic bench output
# ---------------------------------------------------------------------------

def waves(levels=None, powerup=POWERUP, held=0.600, periods=longrun.PERIODS, ramp=RAMP,
          offset=0.0):
    """Rows of time, pad, input and supply: power-up, hold, then the periods.

    levels sets the settled high level of a period by its index, 0.600 V
    otherwise. offset moves every input edge."""
    levels = levels or {}
    start = ramp + longrun.SETTLE
    end = start + 2 * longrun.PERIODS * longrun.UNIT
    pad = list(powerup) + [(start - 0.05e-9, held)]
    data = [(0.0, 0.0)]
    for k in range(periods):
        rise = start + 2 * k * longrun.UNIT + offset
        fall = rise + longrun.UNIT
        level = levels.get(k, 0.600)
        data += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD),
                 (fall - EDGE / 2, VDD), (fall + EDGE / 2, 0.0)]
        pad += [(rise + 0.5e-9, 0.05), (rise + 1e-9, 0.002), (fall - 0.05e-9, 0.002),
                (fall + 2e-9, level), (fall + longrun.UNIT - 0.05e-9, level)]
    stop = start + 2 * periods * longrun.UNIT if periods < longrun.PERIODS else end
    supply = [(0.0, 0.0), (ramp, VDD), (stop, VDD)]
    times = sorted({t for t, _ in pad + data + supply if t <= stop} | {stop})
    times = numpy.array(times)
    return numpy.column_stack([times,
                               numpy.interp(times, *zip(*pad)),
                               numpy.interp(times, *zip(*data)),
                               numpy.interp(times, *zip(*supply))])


def wave_text(rows):
    text = " time              v(pad)            v(in)             v(VDD)           \n"
    return text + "".join(" ".join(f"{value: .10e}" for value in row) + " \n" for row in rows)


def op_text(level, plot="op1"):
    return f"plot {plot}\nop_v = {level:.10e}\n"


def folder(path, rows=None, op=0.600, name="tt"):
    """A run folder under path, as the bench writes it."""
    run = path / name
    run.mkdir(parents=True, exist_ok=True)
    (run / longrun.WAVES).write_text(wave_text(waves() if rows is None else rows))
    (run / longrun.OP).write_text(op if isinstance(op, str) else op_text(op))
    return run


def figures(rows, op=0.600):
    columns = dict(zip(["time", "pad", "in", "vdd"], (list(column) for column in rows.T)))
    return longrun.figures(columns, op, RAMP, LIMITS)


def command(path, *arguments):
    done = subprocess.run([sys.executable, str(SCRIPT), "--measure", "--out", str(path),
                           "--corner", "tt", "--ramp", "100n", *arguments],
                          capture_output=True, text=True, stdin=subprocess.DEVNULL, cwd=ROOT)
    return done.returncode, done.stdout, done.stderr


def failed_row(output):
    return ["tt", "FAILED"] in [line.split() for line in output.splitlines()]


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def test_nominal_case_file():
    result = longrun.measure_only(CASES, [("longrun_nominal", "tt", RAMP)], LIMITS)
    assert not result[1]
    figures_of = result[0]["longrun_nominal"][0]
    assert figures_of["entry"] == pytest.approx(ENTRY, abs=1e-12)
    assert figures_of["held"] == pytest.approx(0.600, abs=1e-9)
    assert figures_of["op"] == pytest.approx(0.6012, abs=1e-9)
    assert figures_of["diff_mv"] == pytest.approx(-1.2, abs=1e-6)
    assert figures_of["least"] == pytest.approx(0.571, abs=1e-9)
    assert figures_of["greatest"] == pytest.approx(0.634, abs=1e-9)


def test_nominal_run_passes(tmp_path):
    folder(tmp_path, op=0.6012)
    code, output, _ = command(tmp_path)
    assert code == 0, output
    row = [line for line in output.splitlines() if line.startswith("tt ")][0].split()
    assert row[:12] == ["tt", "100n", "0.380", "0.6000", "met", "0.6012", "met", "-1.20",
                        "0.6000", "met", "0.6000", "met"]
    assert "1 runs, 0 failures, 0 levels outside 0.540 V to 0.660 V" in output
    assert output.rstrip().endswith("LONGRUN DONE")


@pytest.mark.parametrize("least, greatest", [(3, 30), (30, 3)])
def test_least_and_greatest_in_both_orders(least, greatest):
    result = figures(waves({least: 0.571, greatest: 0.634, 17: 0.590}))
    assert result["least"] == pytest.approx(0.571, abs=1e-9)
    assert result["greatest"] == pytest.approx(0.634, abs=1e-9)


def test_first_and_last_periods_count():
    result = figures(waves({0: 0.581, longrun.PERIODS - 1: 0.622}))
    assert result["least"] == pytest.approx(0.581, abs=1e-9)
    assert result["greatest"] == pytest.approx(0.622, abs=1e-9)


def test_edges_within_the_tolerance():
    result = figures(waves(offset=0.15e-9))
    assert result["least"] == pytest.approx(0.600, abs=1e-9)


# ---------------------------------------------------------------------------
# Held level against the operating point
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("difference", [4.99e-3, -4.99e-3])
def test_held_difference_just_inside_passes(tmp_path, difference):
    folder(tmp_path, op=0.600 - difference)
    code, output, _ = command(tmp_path)
    assert code == 0, output
    assert f"{difference * 1e3:+.2f}" in output
    assert "LONGRUN DONE" in output


@pytest.mark.parametrize("difference", [5.01e-3, -5.01e-3])
def test_held_difference_just_past_fails(tmp_path, difference):
    folder(tmp_path, op=0.600 - difference)
    code, output, _ = command(tmp_path)
    assert code == 1
    assert "held level 0.6000 V differs from the operating point" in output
    assert f"by {difference * 1e3:+.2f} mV, limit 5.0 mV" in output
    assert "LONGRUN FAILED" in output and "LONGRUN DONE" not in output


# ---------------------------------------------------------------------------
# Band judgement
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("level, verdict", [(0.5401, "met"), (0.5399, "MISS"),
                                            (0.6599, "met"), (0.6601, "MISS")])
def test_band_edges(level, verdict):
    assert longrun.in_band(level, LIMITS) == verdict


@pytest.mark.parametrize("level, verdict", [(0.5401, "met"), (0.5399, "MISS"),
                                            (0.6599, "met"), (0.6601, "MISS")])
def test_settled_level_miss_is_shown_and_does_not_fail(tmp_path, level, verdict):
    folder(tmp_path, rows=waves({12: level}))
    code, output, _ = command(tmp_path)
    assert code == 0, output
    row = [line for line in output.splitlines() if line.startswith("tt ")][0]
    column = 8 if level < 0.6 else 10
    assert row.split()[column:column + 2] == [f"{level:.4f}", verdict]
    assert f"{int(verdict == 'MISS')} levels outside" in output


@pytest.mark.parametrize("held, verdict", [(0.5401, "met"), (0.5399, "MISS"),
                                           (0.6599, "met"), (0.6601, "MISS")])
def test_held_level_against_the_band(tmp_path, held, verdict):
    powerup = [(0.0, 0.0), (RAMP, 1.0), (0.3e-6, 0.70), (0.5e-6, 0.600), (2e-6, held)]
    folder(tmp_path, rows=waves(powerup=powerup, held=held), op=held)
    code, output, _ = command(tmp_path)
    assert code == 0, output
    row = [line for line in output.splitlines() if line.startswith("tt ")][0].split()
    assert row[3:7] == [f"{held:.4f}", verdict, f"{held:.4f}", verdict]
    # A held level outside the band has left it after entering
    assert row[2] == ("left" if verdict == "MISS" else "0.380")


# ---------------------------------------------------------------------------
# Band entry during the hold
# ---------------------------------------------------------------------------

def test_pad_that_never_enters_the_band_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / longrun.WAVES).write_text((CASES / "longrun_never.txt").read_text())
    (tmp_path / "tt" / longrun.OP).write_text(op_text(0.0))
    code, output, _ = command(tmp_path)
    assert code == 1
    assert "the bias has not started: the pad never enters the band" in output
    assert "LONGRUN FAILED" in output


def test_pad_below_the_band_for_the_whole_hold_fails():
    powerup = [(0.0, 0.0), (RAMP, 0.3), (0.5e-6, 0.539)]
    with pytest.raises(longrun.LongrunError, match="bias has not started"):
        figures(waves(powerup=powerup, held=0.539), op=0.539)


def test_last_entry_is_taken():
    result = longrun.measure_only(CASES, [("longrun_reentry", "tt", RAMP)], LIMITS)
    assert not result[1]
    # In at 0.38 us, out below 0.54 V from 1.2 us, in again at 2.5 us
    assert result[0]["longrun_reentry"][0]["entry"] == pytest.approx(2.5e-6, abs=1e-12)


def test_entry_from_below_by_hand():
    powerup = [(0.0, 0.0), (RAMP, 0.2), (1.1e-6, 0.52), (1.3e-6, 0.56), (2e-6, 0.600)]
    result = figures(waves(powerup=powerup))
    assert result["entry"] == pytest.approx(1.2e-6, abs=1e-12)


def test_pad_that_leaves_the_band_at_the_end_of_the_hold():
    powerup = POWERUP + [(3e-6, 0.600), (4e-6, 0.665)]
    result = figures(waves(powerup=powerup, held=0.665), op=0.665)
    assert result["entry"] is None


# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

def test_missing_waves_fail(tmp_path):
    run = folder(tmp_path)
    (run / longrun.WAVES).unlink()
    code, output, _ = command(tmp_path)
    assert code == 1 and "longrun_waves.txt: no such file" in output
    assert failed_row(output) and "LONGRUN FAILED" in output


def test_garbled_waves_fail(tmp_path):
    run = folder(tmp_path)
    (run / longrun.WAVES).write_text((CASES / "longrun_garbled.txt").read_text())
    code, output, _ = command(tmp_path)
    assert code == 1 and "not a number" in output and "LONGRUN FAILED" in output


def test_cut_waves_fail(tmp_path):
    run = folder(tmp_path)
    (run / longrun.WAVES).write_text(wave_text(waves())[:-30])
    code, output, _ = command(tmp_path)
    assert code == 1 and "last row has no line end" in output


@pytest.mark.parametrize("header", [" time v(pad) v(in)\n", " time v(in) v(pad) v(VDD)\n"])
def test_wrong_columns_fail(tmp_path, header):
    path = tmp_path / longrun.WAVES
    path.write_text(header + wave_text(waves()).split("\n", 1)[1])
    with pytest.raises(longrun.LongrunError, match="columns"):
        longrun.read_waves(path)


def test_missing_op_fails(tmp_path):
    run = folder(tmp_path)
    (run / longrun.OP).unlink()
    code, output, _ = command(tmp_path)
    assert code == 1 and "no such file, so no operating point" in output


@pytest.mark.parametrize("case, message", [
    ("longrun_op_tran.txt", "'plot tran1' is not an operating point plot"),
    ("longrun_op_garbled.txt", "not a number in 'op_v = 0.6o12'"),
])
def test_bad_op_fails(tmp_path, case, message):
    folder(tmp_path, op=(CASES / case).read_text())
    code, output, _ = command(tmp_path)
    assert code == 1 and message in output and "LONGRUN FAILED" in output


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("plot op1\n", "1 lines"),
    ("plot op1\nheld_v = 0.6\n", "cannot read"),
    ("plot op1\nop_v = nan\n", "not finite"),
])
def test_malformed_op_fails(tmp_path, text, message):
    path = tmp_path / longrun.OP
    path.write_text(text)
    with pytest.raises(longrun.LongrunError, match=message):
        longrun.read_op(path)


def test_too_few_periods_fail(tmp_path):
    run = folder(tmp_path)
    (run / longrun.WAVES).write_text((CASES / "longrun_short.txt").read_text())
    code, output, _ = command(tmp_path)
    assert code == 1 and "20 of 50 periods" in output


def test_edge_off_the_grid_fails():
    with pytest.raises(longrun.LongrunError, match="rising input edge at .* expected a rising"):
        figures(waves(offset=0.25e-9))


def test_input_high_during_the_hold_fails():
    rows = waves()
    rows[(rows[:, 0] >= 0.3e-6) & (rows[:, 0] <= 0.5e-6), 2] = VDD
    with pytest.raises(longrun.LongrunError, match="expected a rising edge at 4.1"):
        figures(rows)


def test_supply_ramp_of_another_length_fails():
    rows = waves()
    columns = dict(zip(["time", "pad", "in", "vdd"], (list(column) for column in rows.T)))
    with pytest.raises(longrun.LongrunError, match="does not ramp"):
        longrun.figures(columns, 0.600, 50e-9, LIMITS)


def test_missing_run_folder_fails(tmp_path):
    code, output, _ = command(tmp_path)
    assert code == 1 and failed_row(output) and "LONGRUN FAILED" in output


# ---------------------------------------------------------------------------
# Runs, deck and command line
# ---------------------------------------------------------------------------

def test_default_plan_adds_the_long_ramps():
    runs = longrun.plan(longrun.budget.CORNERS)
    assert len(runs) == 11
    assert runs[:9] == [(corner, corner, RAMP) for corner in longrun.budget.CORNERS]
    assert runs[9:] == [("ss_cold_ramp10u", "ss_cold", 10e-6),
                        ("sf_cold_ramp10u", "sf_cold", 10e-6)]


def test_plan_of_chosen_corners_and_ramp():
    assert longrun.plan(["tt", "ss_cold"]) == [("tt", "tt", RAMP), ("ss_cold", "ss_cold", RAMP),
                                               ("ss_cold_ramp10u", "ss_cold", 10e-6)]
    assert longrun.plan(["tt_sample_3"], 2e-6) == [("tt_sample_3_ramp2u", "tt_sample_3", 2e-6)]
    assert longrun.plan(["sf_cold"], RAMP) == [("sf_cold", "sf_cold", RAMP)]


@pytest.mark.parametrize("text, seconds", [("100n", 100e-9), ("10u", 10e-6), ("1e-7", 1e-7),
                                           ("2.5us", 2.5e-6)])
def test_ramp_times(text, seconds):
    assert longrun.parse_time(text) == pytest.approx(seconds)


@pytest.mark.parametrize("text", ["0", "-1u", "10x", "u", ""])
def test_bad_ramp_fails(text):
    with pytest.raises(longrun.LongrunError, match="not a positive time"):
        longrun.parse_time(text)


def test_several_corners_on_the_command_line(tmp_path):
    folder(tmp_path, name="tt")
    folder(tmp_path, name="ss_hot")
    code, output, _ = command(tmp_path, "--corner", "ss_hot")
    assert code == 0, output
    names = [line.split()[0] for line in output.splitlines() if line.split()[1:2] == ["100n"]]
    assert names == ["tt", "ss_hot"]


def test_bad_ramp_on_the_command_line_fails(tmp_path):
    code, output, error = command(tmp_path, "--ramp", "10x")
    assert code == 1 and "not a positive time" in error and "LONGRUN FAILED" in output


def test_deck_takes_the_ramp():
    deck = longrun.build_deck("ss_cold_ramp10u", "* header\n", "* cells\n", 10e-6)
    assert deck.startswith("longrun ss_cold_ramp10u\n* header\n* cells\n")
    assert ".param ramp    = 1e-05\n" in deck and "100n" not in deck.split(".param ramp")[1][:20]


def test_bench_holds_both_analyses_in_one_parse():
    bench = (ROOT / "benches" / "longrun.sp").read_text()
    assert ".include" not in bench.lower()
    assert "vdd  VDD  0  dc {vdd}  pwl(0 0 {ramp} {vdd})" in bench
    assert "vin  in   0  dc 0  pulse(" in bench
    assert "reset" not in bench and "alterparam" not in bench
    steps = ["\nrun\n", "wrdata longrun_waves.txt v(pad) v(in) v(VDD)", "\nop\n",
             'echo "plot $curplot" > longrun_op.txt', "print op_v >> longrun_op.txt"]
    assert all(bench.count(step) == 1 for step in steps)
    order = [bench.index(step) for step in steps]
    assert order == sorted(order)


def test_bench_without_its_ramp_line_fails(tmp_path, monkeypatch):
    bench = tmp_path / "longrun.sp"
    bench.write_text((ROOT / "benches" / "longrun.sp").read_text().replace(".param ramp", "* ramp"))
    monkeypatch.setattr(longrun, "BENCH", bench)
    with pytest.raises(longrun.LongrunError, match="0 lines '.param ramp'"):
        longrun.build_deck("tt", "", "", RAMP)


# ---------------------------------------------------------------------------
# Deck run with an ideal link
# ---------------------------------------------------------------------------

# The ideal link drives the pad to half of VDD through 100 ohm and 1 pF while
# the input is low, and to 0 V while it is high
IDEAL = """.param vdd=1.2
.subckt link in pad core VDD VSS
bdrive  drive  VSS  v = v(VDD) / 2 * (v(in) < v(VDD) / 2 ? 1 : 0)
rdrive  drive  pad  100
cpad    pad    VSS  1p
rcore   pad    core 100
.ends
"""


def test_ideal_link_run(tmp_path):
    deck = longrun.build_deck("tt", IDEAL, "", RAMP)
    longrun.budget.run_deck(tmp_path, deck)
    result = longrun.measure(tmp_path, RAMP, LIMITS)
    assert result["op"] == pytest.approx(0.600, abs=1e-6)
    assert result["held"] == pytest.approx(0.600, abs=1e-6)
    assert abs(result["diff_mv"]) < 1e-3
    assert RAMP * 0.9 < result["entry"] < RAMP + 5e-9
    assert result["least"] == pytest.approx(0.600, abs=1e-4)
    assert result["greatest"] == pytest.approx(0.600, abs=1e-4)
    assert (tmp_path / longrun.OP).read_text().startswith("plot op1\n")
