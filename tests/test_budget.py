# ===========================================================================
# test_budget.py  Swing budget terms on synthetic run folders
# ===========================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "study" / "budget.py"
CASES  = ROOT / "tests" / "cases"
HEADER = ROOT / "tests" / "fixtures" / "ff_hot_header.sp"
PDK    = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT    = Path(PDK) / "sky130A" / "libs.tech" / "combined" / "continuous"

sys.path.insert(0, str(ROOT / "benches" / "study"))
import budget  # noqa: E402

swing  = budget.swing
NS     = 1e-9
VDD    = 1.2
PROBES = ["xdut.xdrv.tgt", "xdut.xdrv.g16"]

# Data bits 2 and 10 pull the pad low, so bits 3 and 11 charge it
PATTERN = "0010000000" + "1" + "0" * 21
SINGLE  = "001" + "0" * 29
FIRST   = dict(peak=0.75, rise=1.25, off=1.6)
SECOND  = dict(peak=0.66, rise=1.65, off=2.3)
LEVELS  = {"held_v": "0.58000", "swing_min_v": "0.58000", "swing_max_v": "0.60000"}


# ---------------------------------------------------------------------------
# Synthetic run folders
# ---------------------------------------------------------------------------

def run_folder(folder, charges, pattern=PATTERN, target=0.6, held=0.58, lead=None):
    """Waves of straight segments from the operating point, charges as bit: shape."""
    # The pad stays at the held level until the data start unless a lead
    # level is given, so that bit 0 is no charge from a low pad and only the
    # named bits are
    lead = held if lead is None else lead
    pad = {0.0: lead, swing.START: lead}
    data = {0.0: VDD}
    gate = {0.0: VDD}
    level, previous = lead, "1"
    for k, bit in enumerate(pattern):
        edge = swing.START + k * swing.UNIT
        if bit != previous:
            data[edge - 0.05 * NS] = VDD * int(previous)
            data[edge + 0.05 * NS] = VDD * int(bit)
        if bit == "1":
            pad[edge + 0.1 * NS] = level = 0.0
        elif k in charges:
            shape = charges[k]
            pad[edge + shape["rise"] * NS] = shape["peak"]
            pad[edge + 3 * NS] = level = 0.6
            gate.update({edge: VDD, edge + 0.1 * NS: 0.0,
                         edge + (shape["off"] - 0.1) * NS: 0.0,
                         edge + (shape["off"] + 0.1) * NS: VDD})
        pad[edge + swing.UNIT] = level
        previous = bit
    end = swing.START + len(pattern) * swing.UNIT
    data[end] = VDD * int(previous)
    gate[end] = VDD

    times = numpy.array(sorted(set(pad) | set(data) | set(gate)))
    waves = [times, sampled(pad, times), sampled(data, times), numpy.full(len(times), VDD)]
    probes = [times, numpy.full(len(times), target), sampled(gate, times)]
    folder.mkdir(parents=True, exist_ok=True)
    write(folder / "link_waves.txt", "time v(pad) v(in) v(VDD)", waves)
    write(folder / "probe_waves.txt", "time " + " ".join(f"v({probe})" for probe in PROBES), probes)
    (folder / "link_held.txt").write_text(f"plot op1\nheld_v = {held:.10e}\n")
    return folder


def sampled(points, times):
    ordered = sorted(points)
    return numpy.interp(times, ordered, [points[t] for t in ordered])


def write(path, names, columns):
    rows = numpy.column_stack(columns)
    lines = [" ".join(f"{value: .10e}" for value in row) + " \n" for row in rows]
    path.write_text(f" {names}\n" + "".join(lines))


def term(trip=1.0, loop=0.6, peak=0.75, ref=0.6, settled=0.6):
    return {"bit": 3, "ref": ref, "trip_ns": trip, "loop_ns": loop, "peak": peak, "settled": settled}


# ---------------------------------------------------------------------------
# Printed figures
# ---------------------------------------------------------------------------

def test_printed_figures_read():
    text = "Circuit: power tt\np_link_uw = 124.38\nsaving_pct = 23.2\nother = x\n"
    assert budget.printed(text, ["p_link_uw", "saving_pct"], "log") == {"p_link_uw": 124.38,
                                                                        "saving_pct": 23.2}


def test_missing_figure_fails():
    with pytest.raises(budget.BudgetError, match="no figure saving_pct"):
        budget.printed("p_link_uw = 124.38\n", ["p_link_uw", "saving_pct"], "log")


@pytest.mark.parametrize("value, message", [("12.4.3", "not a number"), ("$&p_link", "not a number"),
                                            ("nan", "not finite"), ("inf", "not finite")])
def test_garbled_figure_fails(value, message):
    with pytest.raises(budget.BudgetError, match=message):
        budget.printed(f"p_link_uw = {value}\n", ["p_link_uw"], "log")


def test_figure_printed_twice_fails():
    with pytest.raises(budget.BudgetError, match="printed twice"):
        budget.printed("p_link_uw = 124.38\np_link_uw = 120.2\n", ["p_link_uw"], "log")


# ---------------------------------------------------------------------------
# Probe file
# ---------------------------------------------------------------------------

def test_probe_file_read(tmp_path):
    path = tmp_path / "probe_waves.txt"
    path.write_text(" time v(a) v(b)\n 0 0.6 1.2 \n 1e-9 0.61 0.0 \n")
    times, waves = budget.read_probes(path, ["a", "b"])
    assert times == (0.0, 1e-9)
    assert waves == {"a": (0.6, 0.61), "b": (1.2, 0.0)}


def test_missing_probe_file_fails(tmp_path):
    with pytest.raises(budget.BudgetError, match="No such file"):
        budget.read_probes(tmp_path / "probe_waves.txt", PROBES)


def test_garbled_probe_file_fails():
    with pytest.raises(budget.BudgetError, match=r":4: not a number"):
        budget.read_probes(CASES / "budget_probes_garbled.txt", PROBES)


@pytest.mark.parametrize("row", ["2e-9 0.6", "2e-9 0.6 1.2 0.0", "2e-9 0.6 nan"])
def test_bad_row_fails(tmp_path, row):
    path = tmp_path / "probe_waves.txt"
    path.write_text(f"time v(a) v(b)\n0 0.6 1.2\n1e-9 0.6 1.2\n{row}\n")
    with pytest.raises(budget.BudgetError, match=":4: bad row"):
        budget.read_probes(path, ["a", "b"])


@pytest.mark.parametrize("text, message", [
    ("time v(a)\n0 0.6\n1e-9 0.6\n", ":1: columns"),
    ("v(a) v(b)\n0 0.6 1.2\n1e-9 0.6 1.2\n", ":1: columns"),
    ("time v(a) v(b)\n0 0.6 1.2\n1e-9 0.6 1.2", "no line end"),
    ("time v(a) v(b)\n1e-9 0.6 1.2\n0 0.6 1.2\n", "time runs backwards"),
    ("time v(a) v(b)\n0 0.6 1.2\n", "fewer than two rows"),
])
def test_malformed_probe_file_fails(tmp_path, text, message):
    path = tmp_path / "probe_waves.txt"
    path.write_text(text)
    with pytest.raises(budget.BudgetError, match=message):
        budget.read_probes(path, ["a", "b"])


# ---------------------------------------------------------------------------
# Crossing
# ---------------------------------------------------------------------------

def test_rising_crossing_by_hand():
    # 0.4 to 1.2 V over 1 to 2 ns passes 0.6 V a quarter in, at 1.25 ns
    assert budget.crossing([0, 1, 2], [0, 0.4, 1.2], 0.6, 0, 2) == pytest.approx(1.25)


def test_falling_crossing_by_hand():
    # 1.2 to 0 V over 0 to 1 ns passes 0.3 V at 0.75 ns
    assert budget.crossing([0, 1, 2], [1.2, 0, 0], 0.3, 0, 2, rising=False) == pytest.approx(0.75)


def test_first_of_two_crossings_taken():
    times, values = [0, 1, 2, 3, 4], [0, 1, 0, 1, 0]
    assert budget.crossing(times, values, 0.5, 0, 4) == pytest.approx(0.5)
    assert budget.crossing(times, values, 0.5, 1, 4) == pytest.approx(2.5)


@pytest.mark.parametrize("end, expected", [(1.26, 1.25), (1.24, None)])
def test_crossing_just_past_the_end(end, expected):
    found = budget.crossing([0, 1, 2], [0, 0.4, 1.2], 0.6, 0, end)
    assert found == (None if expected is None else pytest.approx(expected))


@pytest.mark.parametrize("start, expected", [(1.24, 1.25), (1.26, None)])
def test_crossing_just_before_the_start(start, expected):
    found = budget.crossing([0, 1, 2], [0, 0.4, 1.2], 0.6, start, 2)
    assert found == (None if expected is None else pytest.approx(expected))


def test_no_crossing_gives_none():
    assert budget.crossing([0, 1, 2], [0, 0.4, 0.5], 0.6, 0, 2) is None


# ---------------------------------------------------------------------------
# Terms of one corner
# ---------------------------------------------------------------------------

def test_terms_by_hand(tmp_path):
    # 0 to 0.75 V in 1.25 ns passes 0.6 V at 1.00 ns, and the gate is back at 1.6 ns
    figures, terms = budget.measure(run_folder(tmp_path / "tt", {3: FIRST}, SINGLE), PROBES)
    assert figures["held_v"] == "0.58000"
    assert [entry["bit"] for entry in terms] == [3]
    assert terms[0]["trip_ns"] == pytest.approx(1.00, abs=1e-6)
    assert terms[0]["loop_ns"] == pytest.approx(0.60, abs=1e-6)
    assert terms[0]["peak"] == pytest.approx(0.75)
    assert terms[0]["settled"] == pytest.approx(0.60)


@pytest.mark.parametrize("charges", [{3: FIRST, 11: SECOND}, {3: SECOND, 11: FIRST}])
def test_worst_terms_in_both_orders(tmp_path, charges):
    # Second bit: 0.6 / 0.66 of 1.65 ns is a 1.50 ns trip, 2.3 ns less that a 0.80 ns loop
    row = budget.worst(*budget.measure(run_folder(tmp_path / "tt", charges), PROBES))
    assert row["trip_ns"] == pytest.approx(1.50, abs=1e-6)
    assert row["loop_ns"] == pytest.approx(0.80, abs=1e-6)
    assert row["peak"] == pytest.approx(0.75)
    assert row["over_mv"] == pytest.approx(150.0)
    assert row["settle_mv"] == pytest.approx(150.0)
    assert (row["held"], row["least"], row["great"]) == pytest.approx((0.58, 0.58, 0.60))


def test_first_bit_charges_from_a_low_lead(tmp_path):
    # The input is high from the operating point, so the pad is low before bit 0
    folder = run_folder(tmp_path / "tt", {0: SECOND, 3: FIRST}, SINGLE, lead=0.0)
    _, terms = budget.measure(folder, PROBES)
    assert [entry["bit"] for entry in terms] == [0, 3]
    assert terms[0]["trip_ns"] == pytest.approx(1.50, abs=1e-6)
    assert terms[1]["trip_ns"] == pytest.approx(1.00, abs=1e-6)


@pytest.mark.parametrize("held, least, great", [(0.58, 0.58, 0.60), (0.62, 0.60, 0.62)])
def test_held_level_below_and_above_the_bits(tmp_path, held, least, great):
    # Every pad-high bit settles at 0.6 V, so only the held level moves the least or greatest
    folder = run_folder(tmp_path / "tt", {3: FIRST, 11: SECOND}, held=held, lead=0.6)
    row = budget.worst(*budget.measure(folder, PROBES))
    assert (row["held"], row["least"], row["great"]) == pytest.approx((held, least, great))


def test_target_never_reached_is_shown(tmp_path):
    folder = run_folder(tmp_path / "tt", {3: FIRST, 11: SECOND}, target=0.8)
    row = budget.worst(*budget.measure(folder, PROBES))
    assert row["trip_ns"] is None and row["loop_ns"] is None


def test_no_charge_from_a_low_pad_fails(tmp_path):
    folder = run_folder(tmp_path / "tt", {}, pattern="0" * 31 + "1")
    with pytest.raises(budget.BudgetError, match="no charge from a low pad"):
        budget.measure(folder, PROBES)


def test_missing_link_waves_fail(tmp_path):
    folder = run_folder(tmp_path / "tt", {3: FIRST})
    (folder / "link_waves.txt").unlink()
    with pytest.raises(budget.BudgetError, match="no such file"):
        budget.measure(folder, PROBES)


def test_missing_held_level_fails(tmp_path):
    folder = run_folder(tmp_path / "tt", {3: FIRST})
    (folder / "link_held.txt").unlink()
    with pytest.raises(budget.BudgetError, match="no held level"):
        budget.measure(folder, PROBES)


@pytest.mark.parametrize("text, message", [
    ("plot op1\nheld_v = 5.8x000e-01\n", "not a number"),
    ("plot op1\nheld_v = nan\n", "not finite"),
    ("plot tran1\nheld_v = 5.8e-01\n", "did not converge"),
    ("plot op1\n", "expected the plot and the held level"),
])
def test_garbled_held_level_fails(tmp_path, text, message):
    folder = run_folder(tmp_path / "tt", {3: FIRST})
    (folder / "link_held.txt").write_text(text)
    with pytest.raises(budget.BudgetError, match=message):
        budget.measure(folder, PROBES)


def test_waves_after_the_operating_point_fail(tmp_path):
    folder = run_folder(tmp_path / "tt", {3: FIRST})
    lines = (folder / "link_waves.txt").read_text().split("\n")
    (folder / "link_waves.txt").write_text("\n".join(lines[:1] + lines[2:]))
    with pytest.raises(budget.BudgetError, match="not at the operating point"):
        budget.measure(folder, PROBES)


def test_input_low_at_the_operating_point_fails(tmp_path):
    folder = run_folder(tmp_path / "tt", {3: FIRST})
    lines = (folder / "link_waves.txt").read_text().split("\n")
    fields = lines[1].split()
    lines[1] = " ".join(fields[:2] + [f"{0.0: .10e}"] + fields[3:]) + " "
    (folder / "link_waves.txt").write_text("\n".join(lines))
    with pytest.raises(budget.BudgetError, match="not high at the operating point"):
        budget.measure(folder, PROBES)


def test_short_probe_file_fails(tmp_path):
    folder = run_folder(tmp_path / "tt", {3: FIRST})
    lines = (folder / "probe_waves.txt").read_text().split("\n")
    (folder / "probe_waves.txt").write_text("\n".join(lines[:8]) + "\n")
    with pytest.raises(budget.BudgetError, match="outside the file"):
        budget.measure(folder, PROBES)


# ---------------------------------------------------------------------------
# Worst of the terms
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_the_greatest_in_both_orders(order):
    terms = [term(trip=0.9, loop=0.7, peak=0.70, settled=0.62),
             term(trip=1.2, loop=0.5, peak=0.66, settled=0.55)][::order]
    row = budget.worst(LEVELS, terms)
    assert row["trip_ns"] == 1.2 and row["loop_ns"] == 0.7
    assert row["peak"] == 0.70
    assert row["over_mv"] == pytest.approx(100.0)
    assert row["settle_mv"] == pytest.approx(110.0)


@pytest.mark.parametrize("order", [1, -1])
def test_untripped_bit_is_not_skipped(order):
    terms = [term(trip=None, loop=None), term(trip=1.2, loop=0.5)][::order]
    row = budget.worst(LEVELS, terms)
    assert row["trip_ns"] is None and row["loop_ns"] is None


def test_worst_of_no_terms_fails():
    with pytest.raises(budget.BudgetError):
        budget.worst(LEVELS, [])


# ---------------------------------------------------------------------------
# Sign-off decks
# ---------------------------------------------------------------------------

def signoff(folder, corners=("tt",), include=".include cells.spice"):
    header = HEADER.read_text().replace("PDK_ROOT", PDK)
    for corner in corners:
        deck = folder / "spec" / "link" / corner / "run.sp"
        deck.parent.mkdir(parents=True)
        deck.write_text(f"link {corner}\n{header}{include}\n.end\n")
    return folder


def test_header_takes_the_stand_in_cards(tmp_path):
    cards = budget.stand_in_cards(signoff(tmp_path / "signoff"), tmp_path)
    head = budget.header(tmp_path / "signoff", "tt", cards)
    assert f".include {tmp_path / 'models_diodes.spice'}\n" in head
    assert "continuous/models_diodes.spice" not in head
    assert head.rstrip().endswith(".param vdd=1.26")
    assert ".include cells.spice" not in head


def test_missing_corner_deck_fails(tmp_path):
    with pytest.raises(budget.BudgetError, match="ss_cold/run.sp: No such file"):
        budget.header(signoff(tmp_path / "signoff"), "ss_cold", tmp_path / "cards")


def test_deck_without_cell_include_fails(tmp_path):
    folder = signoff(tmp_path / "signoff", include="* no cells")
    with pytest.raises(budget.BudgetError, match="no cell include"):
        budget.header(folder, "tt", tmp_path / "cards")


def test_deck_with_two_diode_includes_fails(tmp_path):
    folder = signoff(tmp_path / "signoff")
    deck = folder / "spec" / "link" / "tt" / "run.sp"
    line = f".include {KIT}/models_diodes.spice\n"
    deck.write_text(deck.read_text().replace(line, line + line))
    with pytest.raises(budget.BudgetError, match="2 includes"):
        budget.header(folder, "tt", tmp_path / "cards")
    with pytest.raises(budget.BudgetError, match="2 includes"):
        budget.stand_in_cards(folder, tmp_path)


def test_missing_kit_file_fails(tmp_path):
    folder = signoff(tmp_path / "signoff")
    deck = folder / "spec" / "link" / "tt" / "run.sp"
    deck.write_text(deck.read_text().replace(str(KIT), str(tmp_path / "nokit")))
    with pytest.raises(budget.BudgetError, match="No such file"):
        budget.stand_in_cards(folder, tmp_path)


def test_bench_writes_the_probes():
    body = budget.bench_body(PROBES)
    probes = "wrdata probe_waves.txt v(xdut.xdrv.tgt) v(xdut.xdrv.g16)"
    assert body.count(probes) == 1
    assert ".include prbs.sp" not in body and ".subckt prbs7 data" in body

    # The probes come from the transient run, before the held operating point
    held = ['echo "plot $curplot" > link_held.txt', "print held_v >> link_held.txt"]
    assert all(body.count(line) == 1 for line in held)
    order = [body.index(text) for text in ("\nrun\n", probes, "alter ein gain=0", *held)]
    assert order == sorted(order)


def test_bench_without_its_wave_line_fails(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    for name in ("link.sp", "prbs.sp"):
        text = (ROOT / "benches" / name).read_text()
        text = text.replace("wrdata link_waves.txt", "wrdata waves.txt")
        (tmp_path / "benches" / name).write_text(text)
    monkeypatch.setattr(budget, "ROOT", tmp_path)
    with pytest.raises(budget.BudgetError, match="0 lines 'wrdata link_waves.txt"):
        budget.bench_body(PROBES)


def test_bench_with_two_source_includes_fails(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    for name in ("link.sp", "prbs.sp"):
        text = (ROOT / "benches" / name).read_text()
        text = text.replace(".include prbs.sp", ".include prbs.sp\n.include prbs.sp")
        (tmp_path / "benches" / name).write_text(text)
    monkeypatch.setattr(budget, "ROOT", tmp_path)
    with pytest.raises(budget.BudgetError, match="2 lines '.include prbs.sp'"):
        budget.bench_body(PROBES)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(budget.BudgetError, match="ngspice"):
        budget.run_deck(tmp_path / "run", "empty\n.end\n")


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("arguments, message", [
    (["--signoff", "none"], "none/spec/link/tt/run.sp: No such file"),
    (["--probes", "xdut.xdrv.tgt"], "--probes must name the target and the M16 gate"),
])
def test_command_line_fails_in_one_line(tmp_path, arguments, message):
    done = subprocess.run([sys.executable, str(SCRIPT), "--out", str(tmp_path / "out"), *arguments],
                          cwd=tmp_path, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert done.returncode == 1 and not done.stdout
    assert done.stderr.count("\n") == 1 and message in done.stderr
