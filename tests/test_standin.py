# ===========================================================================
# test_standin.py  Stand-in rerun of the link decks with sound clamp cards
# ===========================================================================

import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases"
PDK    = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT    = Path(PDK) / "sky130A" / "libs.tech" / "combined" / "continuous"
LIMITS = CASES / "standin_limits.toml"

sys.path.insert(0, str(ROOT / "benches"))
import standin  # noqa: E402
import swing    # noqa: E402

spec = importlib.util.spec_from_file_location("swing_cases", ROOT / "tests" / "test_swing.py")
swing_cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(swing_cases)

LIMIT_VALUES = {"low": 0.540, "high": 0.660, "edge": 0.540}


# ---------------------------------------------------------------------------
# Small sign-off folders whose decks replay a synthetic pad waveform
# ---------------------------------------------------------------------------

def pwl(times, values):
    points = " ".join(f"{t:.6e} {v:.6e}" for t, v in zip(times, values))
    return f"pwl({points})"


def deck(high=None, held=0.600, waves=True, include=True, extra="", low=None):
    """A run deck that writes its waves and, unless held is None, a held level
    from an operating point as the link bench does."""
    rows = swing_cases.waves(high=high or {}, low=low or {})
    times, pad, data = rows[:, 0], rows[:, 1], rows[:, 2]
    lines = ["* run at tt, 1.2 V, 27 C"]
    if include:
        lines.append(f".include {KIT}/models_diodes.spice")
    lines += [
        ".include cells.spice",
        f"vpad pad 0 {pwl(times, pad)}",
        f"vin in 0 {pwl(times, data)}",
        "vdd VDD 0 1.2",
        f"vheld held 0 {held if held is not None else 0}",
        extra,
        ".tran 1n 185n 0 1n",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
    ]
    if waves:
        lines.append("wrdata link_waves.txt v(pad) v(in) v(VDD)")
    if held is not None:
        lines += ["op",
                  "let held_v = v(held)",
                  'echo "plot $curplot" > link_held.txt',
                  "print held_v >> link_held.txt"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def folder(tmp_path, decks, fault=None):
    signoff = tmp_path / "signoff"
    runs = signoff / "faults" / fault / "run" if fault else signoff
    (runs / "spice").mkdir(parents=True)
    (runs / "spice" / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    for name, text in decks.items():
        run = runs / "spec" / "link" / name
        run.mkdir(parents=True)
        (run / "run.sp").write_text(text)
        (run / "cells.spice").write_text("* no cells\n")
    return signoff


def normal_decks(**changes):
    levels = {"tt": {3: 0.571}, "hot": {23: 0.652},
              "tt_sample_1": {3: 0.588}, "tt_sample_2": {23: 0.631}}
    decks = {name: deck(high=high) for name, high in levels.items()}
    decks.update(changes)
    return decks


def run_main(tmp_path, signoff):
    out = tmp_path / "out"
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "standin.py"),
                             "--signoff", str(signoff), "--limits", str(LIMITS),
                             "--out", str(out), "--jobs", "2"],
                            cwd=ROOT, capture_output=True, text=True)
    return result, out


# ---------------------------------------------------------------------------
# Whole runs
# ---------------------------------------------------------------------------

def test_replays_every_run(tmp_path):
    result, out = run_main(tmp_path, folder(tmp_path, normal_decks()))
    assert result.returncode == 0, result.stderr
    assert result.stdout.rstrip().endswith("STANDIN DONE")
    assert re.search(r"corner rows .*\n  least    0\.5710 V at tt .*met\n"
                     r"  greatest 0\.6520 V at hot .*met", result.stdout)
    assert re.search(r"sample rows .*\n  least    0\.5880 V at tt_sample_1 .*\n"
                     r"  greatest 0\.6310 V at tt_sample_2 ", result.stdout)
    rerun = (out / "tt" / "run.sp").read_text()
    assert f".include {out / 'models_diodes.spice'}" in rerun
    assert "continuous/models_diodes.spice" not in rerun


@pytest.mark.parametrize("changed", [dict(high={23: 0.6605}), dict(held=0.6605)])
def test_band_miss_is_printed_not_failed(tmp_path, changed):
    decks = normal_decks(hot=deck(**changed))
    result, _ = run_main(tmp_path, folder(tmp_path, decks))
    assert result.returncode == 0, result.stderr
    assert re.search(r"greatest 0\.6605 V at hot .*MISS", result.stdout)


def test_missing_run_folder(tmp_path):
    decks = normal_decks()
    del decks["tt_sample_2"]
    result, _ = run_main(tmp_path, folder(tmp_path, decks))
    assert result.returncode != 0
    assert "tt_sample_2: missing" in result.stderr


@pytest.mark.parametrize("run, changed, message", [
    ("hot", dict(include=False), "0 includes of models_diodes.spice"),
    ("tt_sample_1", dict(extra="xbad pad in nosuchcell"), "tt_sample_1: "),
    ("tt", dict(waves=False), "link_waves.txt: no such file"),
    ("hot", dict(held=None), "link_held.txt: no such file, so no held level"),
])
def test_bad_run_fails(tmp_path, run, changed, message):
    decks = normal_decks(**{run: deck(**changed)})
    result, _ = run_main(tmp_path, folder(tmp_path, decks))
    assert result.returncode != 0
    assert message in result.stderr and "STANDIN FAILED" in result.stderr


def test_garbled_waveform_file(tmp_path):
    garbled = deck().replace(
        "wrdata link_waves.txt v(pad) v(in) v(VDD)",
        'echo "time v(pad) v(in) v(vdd)" > link_waves.txt\n'
        'echo "0 0.6 x 1.2" >> link_waves.txt\n'
        'echo "185e-9 0.6 0 1.2" >> link_waves.txt')
    result, _ = run_main(tmp_path, folder(tmp_path, normal_decks(hot=garbled)))
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_garbled_held_file(tmp_path):
    garbled = deck().replace("print held_v >> link_held.txt",
                             'echo "held_v: 0.6" >> link_held.txt')
    result, _ = run_main(tmp_path, folder(tmp_path, normal_decks(tt=garbled)))
    assert result.returncode != 0
    assert "link_held.txt:2: cannot read 'held_v: 0.6'" in result.stderr


def test_missing_spiceinit(tmp_path):
    signoff = folder(tmp_path, normal_decks())
    (signoff / "spice" / ".spiceinit").unlink()
    result, _ = run_main(tmp_path, signoff)
    assert result.returncode != 0 and ".spiceinit: missing" in result.stderr


# ---------------------------------------------------------------------------
# Files of a run folder
# ---------------------------------------------------------------------------

POST = [sys.executable, "benches/swing.py"]


def stale_run(tmp_path, text):
    """One run folder whose deck is text, beside waves and a held level of
    0.5 V left over from an earlier run."""
    signoff = folder(tmp_path, {"tt": text})
    source = signoff / "spec" / "link" / "tt"
    swing_cases.write(source, swing_cases.waves(), held=0.500)
    cards = tmp_path / "models_diodes.spice"
    cards.write_text("* stand-in cards\n")
    return source, tmp_path / "out" / "tt", cards, signoff / "spice" / ".spiceinit"


def test_stale_held_level_is_not_copied(tmp_path):
    source, target, cards, spiceinit = stale_run(tmp_path, deck(held=None))
    with pytest.raises(standin.StandinError, match="link_held.txt: no such file, so no held level"):
        standin.run_one(source, target, cards, spiceinit, POST)
    assert not (target / "link_held.txt").exists()
    assert (target / "cells.spice").is_file()


def test_stale_waves_are_not_copied(tmp_path):
    source, target, cards, spiceinit = stale_run(tmp_path, deck(waves=False))
    with pytest.raises(standin.StandinError, match="link_waves.txt: no such file"):
        standin.run_one(source, target, cards, spiceinit, POST)


def test_held_level_of_the_rerun(tmp_path):
    source, target, cards, spiceinit = stale_run(tmp_path, deck(held=0.604))
    figures = standin.run_one(source, target, cards, spiceinit, POST)
    assert figures["held_v"] == 0.604
    assert (target / "link_held.txt").read_text() == "plot op1\nheld_v = 6.040000e-01\n"
    assert "held_v = 5.0" in (source / "link_held.txt").read_text()


# ---------------------------------------------------------------------------
# Cards, decks and figures
# ---------------------------------------------------------------------------

def test_cards_change_two_lines_only():
    kit = (KIT / "models_diodes.spice").read_text()
    cards = standin.standin_cards(kit)
    changed = [(a, b) for a, b in zip(kit.split("\n"), cards.split("\n")) if a != b]
    assert len(kit.split("\n")) == len(cards.split("\n"))
    assert sorted(b.split("=")[1].strip() for _, b in changed) == ["{600}", "{981}"]


def test_cards_missing_one_card():
    kit = (KIT / "models_diodes.spice").read_text()
    broken = kit.replace(".subckt  sky130_fd_pr__diode_pw2nd_05v5 a c", ".subckt  other a c")
    with pytest.raises(standin.StandinError, match="pw2nd_05v5: 0"):
        standin.standin_cards(broken)


def test_two_diode_includes():
    text = f".include {KIT}/models_diodes.spice\n.include {KIT}/models_diodes.spice\n"
    with pytest.raises(standin.StandinError, match="2 includes"):
        standin.rewrite_deck(text, Path("/x/models_diodes.spice"))


REST = "droop_mv = 1\nlevels_low_max_v = 0.01\nswing_edge_min_v = 0.59\n"


@pytest.mark.parametrize("text, message", [
    ("swing_min_v = 0.6\nswing_max_v = 0.6\n" + REST,                   "no figure held_v"),
    ("powerup_v = 0.6\nswing_min_v = 0.6\nswing_max_v = 0.6\n" + REST, "no figure held_v"),
    ("held_v = 0.6\nswing_min_v = 0.6x\nswing_max_v = 0.6\n" + REST,   "not a number"),
    ("held_v = 0.6\nswing_min_v: 0.6\nswing_max_v = 0.6\n" + REST,     "cannot read"),
    ("held_v = nan\nswing_min_v = 0.6\nswing_max_v = 0.6\n" + REST,    "not finite"),
    ("held_v = 0.6\nswing_min_v = nan\nswing_max_v = 0.6\n" + REST,    "not finite"),
])
def test_bad_figure_lines(text, message):
    with pytest.raises(standin.StandinError, match=message):
        standin.read_figures(text, "post.log")


def test_figure_lines_read():
    text = "held_v = 0.61944\nswing_min_v = 0.6\nswing_max_v = 0.62\n" + REST
    figures = standin.read_figures(text, "post.log")
    assert figures["held_v"] == 0.61944 and figures["levels_low_max_v"] == 0.01


# ---------------------------------------------------------------------------
# Worst pick and limits
# ---------------------------------------------------------------------------

def results(first, second):
    return [("a", "corner", {"swing_min_v": first[0], "swing_max_v": first[1]}),
            ("b", "corner", {"swing_min_v": second[0], "swing_max_v": second[1]}),
            ("s", "sample", {"swing_min_v": 0.500, "swing_max_v": 0.700})]


@pytest.mark.parametrize("first, second, least, greatest",
                         [((0.571, 0.640), (0.583, 0.652), ("a", 0.571), ("b", 0.652)),
                          ((0.583, 0.652), (0.571, 0.640), ("b", 0.571), ("a", 0.652))])
def test_worst_in_both_orders(first, second, least, greatest):
    assert standin.worst(results(first, second), "corner") == (least, greatest)


@pytest.mark.parametrize("first, second, expected",
                         [(0.031, 0.052, ("b", 0.052)), (0.052, 0.031, ("a", 0.052))])
def test_greatest_low_in_both_orders(first, second, expected):
    runs = [("a", "corner", {"levels_low_max_v": first}),
            ("b", "corner", {"levels_low_max_v": second}),
            ("s", "sample", {"levels_low_max_v": 0.300})]
    assert standin.greatest_low(runs, "corner") == expected


@pytest.mark.parametrize("low, word", [(0.0599, "met"), (0.0601, "MISS")])
def test_low_guide_just_inside_and_past(low, word):
    figures = {"held_v": 0.6, "swing_min_v": 0.6, "swing_max_v": 0.6, "droop_mv": 0.0,
               "levels_low_max_v": low, "swing_edge_min_v": 0.598}
    text = standin.report([("a", "corner", figures)], LIMIT_VALUES, ("corner",))
    assert f"low      {low:.4f} V at a" in text
    assert text.rstrip().endswith(word)


@pytest.mark.parametrize("first, second, expected",
                         [(0.423, 0.512, ("a", 0.423)), (0.512, 0.423, ("b", 0.423))])
def test_least_edge_in_both_orders(first, second, expected):
    runs = [("a", "corner", {"swing_edge_min_v": first}),
            ("b", "corner", {"swing_edge_min_v": second}),
            ("s", "sample", {"swing_edge_min_v": 0.100})]
    assert standin.least_edge(runs, "corner") == expected


def test_least_edge_without_runs_of_the_kind_fails():
    with pytest.raises(standin.StandinError, match="no sample runs"):
        standin.least_edge([("a", "corner", {"swing_edge_min_v": 0.5})], "sample")


@pytest.mark.parametrize("edge, word", [(0.5401, "met"), (0.5399, "MISS")])
def test_edge_just_inside_and_past(edge, word):
    figures = {"held_v": 0.6, "swing_min_v": 0.6, "swing_max_v": 0.6, "droop_mv": 0.0,
               "levels_low_max_v": 0.002, "swing_edge_min_v": edge}
    text = standin.report([("a", "corner", figures)], LIMIT_VALUES, ("corner",))
    assert text.splitlines()[2].endswith(f"{edge:.4f}  {word}")
    assert re.search(rf"  edge     {edge:.4f} V at a .* {word}\n", text)


def test_edge_miss_from_a_slow_discharge(tmp_path):
    decks = normal_decks(hot=deck(low={4: 0.148}))
    result, _ = run_main(tmp_path, folder(tmp_path, decks))
    assert result.returncode == 0, result.stderr
    assert re.search(r"  edge     0\.4520 V at hot .*MISS", result.stdout)
    assert re.search(r"\nhot .* 0\.4520  MISS\n", result.stdout)


def test_no_edge_figure_fails():
    text = "held_v = 0.6\nswing_min_v = 0.6\nswing_max_v = 0.6\ndroop_mv = 1\nlevels_low_max_v = 0.01\n"
    with pytest.raises(standin.StandinError, match="no figure swing_edge_min_v"):
        standin.read_figures(text, "post.log")


def test_no_low_figure_fails():
    text = "held_v = 0.6\nswing_min_v = 0.6\nswing_max_v = 0.6\ndroop_mv = 1\n"
    with pytest.raises(standin.StandinError, match="no figure levels_low_max_v"):
        standin.read_figures(text, "post.log")


@pytest.mark.parametrize("least, greatest, expected", [(0.5401, 0.6599, "met"),
                                                       (0.5399, 0.6000, "MISS"),
                                                       (0.6000, 0.6601, "MISS")])
def test_limits_just_inside_and_past(least, greatest, expected):
    assert standin.verdict(least, greatest, LIMIT_VALUES) == expected


@pytest.mark.parametrize("held, expected", [(0.5401, "met"), (0.5399, "MISS"),
                                             (0.6599, "met"), (0.6601, "MISS")])
def test_held_level_just_inside_and_past(held, expected):
    rows = swing_cases.waves()
    figures = swing.measure(*(list(column) for column in rows.T), held)
    figures = {name: float(value) for name, value in figures.items()}
    assert figures["held_v"] == held
    assert standin.verdict(figures["swing_min_v"], figures["swing_max_v"],
                           LIMIT_VALUES) == expected
    text = standin.report([("a", "corner", figures)], LIMIT_VALUES, ("corner",))
    row = text.splitlines()[2]
    assert row.split()[:2] == ["a", f"{held:.4f}"] and row.endswith(f"  {expected}")
    side = "least   " if held < 0.6 else "greatest"
    assert re.search(rf"{side} {held:.4f} V at a .* {expected}\n", text)


def test_margins_as_share_of_band():
    low, high = standin.margins(0.552, 0.672, LIMIT_VALUES)
    assert low == pytest.approx(0.1)
    assert high == pytest.approx(-0.1)


def test_limits_from_the_locked_file():
    limits = standin.read_limits(ROOT / "signoff" / "link.limits.toml")
    assert (limits["low"], limits["high"], limits["samples"]) == (0.540, 0.660, 40)
    assert limits["edge"] == 0.540
    assert len(limits["corners"]) == 9


def test_garbled_limits(tmp_path):
    broken = tmp_path / "limits.toml"
    broken.write_text(LIMITS.read_text().replace("samples = 2", "samples = \"two\"", 1))
    with pytest.raises(standin.StandinError):
        standin.read_limits(broken)
    with pytest.raises(standin.StandinError):
        standin.read_limits(tmp_path / "none.toml")


@pytest.mark.parametrize("old, new", [
    ('figure = "link.swing_edge_min_v"\nmin    = 0.540', 'figure = "link.swing_edge_min_v"'),
    ("samples = 2\n", "samples = 3\n"),
])
def test_garbled_edge_limits(tmp_path, old, new):
    text = LIMITS.read_text()
    at = text.index("swing_edge_min")
    broken = tmp_path / "limits.toml"
    broken.write_text(text[:at] + text[at:].replace(old, new, 1))
    with pytest.raises(standin.StandinError):
        standin.read_limits(broken)


# ---------------------------------------------------------------------------
# Mismatch survives the rewrite
# ---------------------------------------------------------------------------

def sample_deck(seed):
    files = ["parameters_fet_tt.spice", "parameters_res_nom.spice", "parameters_cap_nom.spice",
             "models_global.spice", "models_fet.spice", "models_diodes.spice"]
    lines = [f"* run at tt, 1.2 V, 27 C, sample {seed}",
             ".param MC_MM_SWITCH=1", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {KIT}/{name}" for name in files]
    lines += [f".include {KIT.parent}/corners/tt.spice",
              f".option seed={seed}",
              "vd d 0 1.2", "vg g 0 0.6",
              "xm d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35",
              ".control", "op", "print i(vd)", ".endc", ".end", ""]
    return "\n".join(lines)


def drain_current(folder, seed, cards):
    folder.mkdir()
    (folder / "run.sp").write_text(standin.rewrite_deck(sample_deck(seed), cards))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                         env=dict(os.environ, HOME=str(folder)))
    match = re.search(r"^i\(vd\) = (\S+)", run.stdout, re.MULTILINE)
    assert run.returncode == 0 and match, run.stdout + run.stderr
    return match.group(1)


def test_samples_differ_and_repeat(tmp_path):
    cards = tmp_path / "models_diodes.spice"
    cards.write_text(standin.standin_cards((KIT / "models_diodes.spice").read_text()))
    first = drain_current(tmp_path / "a", 1, cards)
    second = drain_current(tmp_path / "b", 2, cards)
    again = drain_current(tmp_path / "c", 1, cards)
    assert first != second
    assert first == again


# ---------------------------------------------------------------------------
# Held level against a DC solution of the target divider
# ---------------------------------------------------------------------------

TT_FILES = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
            "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
            "continuous/models_fet.spice", "continuous/models_bjt.spice",
            "continuous/models_diodes.spice", "continuous/models_resistors.spice",
            "continuous/models_capacitors.spice", "corners/tt.spice",
            "corners/tt/specialized_cells.spice", "rescap/res_typical__cap_typical.spice",
            "rescap/res_typical__cap_typical__lin.spice"]


def tt_header(cards):
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {KIT.parent}/{name}" for name in TT_FILES]
    lines += [".temp 27", ".param vdd=1.2", ""]
    return standin.rewrite_deck("\n".join(lines), cards)


def ngspice(folder, deck):
    (folder / "run.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                         env=dict(os.environ, HOME=str(folder)))
    assert run.returncode == 0 and not standin.LOG_ERRORS.search(run.stdout + run.stderr), \
        run.stdout[-2000:] + run.stderr[-2000:]
    return run.stdout


def test_held_level_against_divider_solution(tmp_path):
    cards = tmp_path / "models_diodes.spice"
    cards.write_text(standin.standin_cards((KIT / "models_diodes.spice").read_text()))
    fill = subprocess.run([sys.executable, "cells/fill.py", "--out", str(tmp_path),
                           "lsdown", "sigpad", "link"], cwd=ROOT, capture_output=True, text=True)
    assert fill.returncode == 0, fill.stderr
    netlists = [(tmp_path / "netlist" / f"{cell}.spice").read_text()
                for cell in ("lsdown", "sigpad", "link")]

    # Link bench at tt, the held level from its second operating point
    bench = tmp_path / "bench"
    bench.mkdir()
    body = (ROOT / "benches" / "link.sp").read_text().split("\n", 1)[1]
    body = body.replace(".include prbs.sp", (ROOT / "benches" / "prbs.sp").read_text())
    ngspice(bench, "link at tt\n" + tt_header(cards) + "\n".join(netlists) + body)
    measure = subprocess.run([sys.executable, "benches/swing.py"], cwd=ROOT, capture_output=True,
                             text=True, env=dict(os.environ, SIGNOFF_DIR=str(bench)))
    assert measure.returncode == 0, measure.stderr
    assert (bench / "link_held.txt").read_text().startswith("plot op")
    held = float(re.search(r"^held_v = (\S+)", measure.stdout, re.MULTILINE).group(1))

    # DC solution of the target divider alone, whose tap the replica loop
    # copies onto the bond node
    chain = [line for line in netlists[0].splitlines() if re.match(r"xr[tb]\d+ ", line)]
    assert len(chain) == 48 and chain[0].split()[1] == "VDD" and chain[-1].split()[2] == "VSS"
    solution = tmp_path / "solution"
    solution.mkdir()
    output = ngspice(solution, "target divider\n" + tt_header(cards) + "\n".join(chain) + "\n"
                     "vdd VDD 0 1.2\nvss VSS 0 0\n.control\nop\nprint v(tgt)\n.endc\n.end\n")
    divider = float(re.search(r"^v\(tgt\) = (\S+)", output, re.MULTILINE).group(1))
    assert abs(held - divider) < 3e-3, (held, divider)


# ---------------------------------------------------------------------------
# Planted faults under the stand-in cards
# ---------------------------------------------------------------------------

def fault_folder(tmp_path, decks, name="enable_inverter"):
    return folder(tmp_path, decks, fault=name)


def run_fault(tmp_path, signoff, name="enable_inverter", extra=()):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "standin.py"),
                             "--signoff", str(signoff), "--limits", str(LIMITS),
                             "--out", str(tmp_path / "out"), "--jobs", "2", "--fault", name,
                             *extra],
                            cwd=ROOT, capture_output=True, text=True)
    return result


@pytest.mark.parametrize("changed", [dict(high={3: 0.5399}), dict(held=0.5399)])
def test_fault_just_past_the_limit_is_caught(tmp_path, changed):
    decks = {"tt": deck(high={3: 0.571}), "hot": deck(**changed)}
    result = run_fault(tmp_path, fault_folder(tmp_path, decks))
    assert result.returncode == 0, result.stderr
    assert "fault enable_inverter: least 0.5399 V at hot against 0.540 V, caught" in result.stdout
    assert "sample rows" not in result.stdout


@pytest.mark.parametrize("changed", [dict(high={3: 0.5401}), dict(held=0.5401)])
def test_fault_just_inside_the_limit_fails(tmp_path, changed):
    decks = {"tt": deck(high={3: 0.571}), "hot": deck(**changed)}
    result = run_fault(tmp_path, fault_folder(tmp_path, decks))
    assert result.returncode != 0
    assert "NOT caught" in result.stdout
    assert "fault enable_inverter is not caught" in result.stderr


def test_listed_miss_not_caught_is_printed(tmp_path):
    decks = {"tt": deck(high={3: 0.571}), "hot": deck(high={3: 0.5401})}
    result = run_fault(tmp_path, fault_folder(tmp_path, decks), extra=["--listed-miss"])
    assert result.returncode == 0, result.stderr
    assert "MISS: fault enable_inverter is not caught" in result.stdout


def test_listed_miss_caught_is_printed(tmp_path):
    decks = {"tt": deck(high={3: 0.571}), "hot": deck(high={3: 0.5399})}
    result = run_fault(tmp_path, fault_folder(tmp_path, decks), extra=["--listed-miss"])
    assert result.returncode == 0, result.stderr
    assert "caught by swing_min" in result.stdout and "MISS: fault" not in result.stdout


def test_listed_miss_missing_corner_fails(tmp_path):
    result = run_fault(tmp_path, fault_folder(tmp_path, {"tt": deck(high={3: 0.5})}),
                       extra=["--listed-miss"])
    assert result.returncode != 0
    assert "hot: missing" in result.stderr


def test_listed_miss_without_fault_fails():
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "standin.py"), "--listed-miss"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "--listed-miss needs --fault" in result.stderr


def test_fault_missing_corner_fails(tmp_path):
    result = run_fault(tmp_path, fault_folder(tmp_path, {"tt": deck(high={3: 0.5})}))
    assert result.returncode != 0
    assert "hot: missing" in result.stderr


def test_fault_of_another_name_fails(tmp_path):
    decks = {"tt": deck(high={3: 0.5}), "hot": deck(high={3: 0.5})}
    result = run_fault(tmp_path, fault_folder(tmp_path, decks), name="nosuchfault")
    assert result.returncode != 0
    assert "missing, run signoff first" in result.stderr


@pytest.mark.parametrize("first, second, expected",
                         [((0.539, 0.640), (0.571, 0.652), ("a", 0.539, True)),
                          ((0.571, 0.652), (0.539, 0.640), ("b", 0.539, True)),
                          ((0.541, 0.640), (0.571, 0.652), ("a", 0.541, False))])
def test_fault_least_in_both_orders(first, second, expected):
    assert standin.fault_caught(results(first, second), LIMIT_VALUES) == expected


def test_makefile_names_every_fault():
    import tomllib
    configured = tomllib.loads((ROOT / "signoff" / "link.toml").read_text())
    names = sorted(fault["name"] for fault in configured.get("fault", []))
    makefile = (ROOT / "Makefile").read_text()
    line = re.search(r"^FAULTS\s*:=\s*(.*)$", makefile, re.MULTILINE)
    missed = re.search(r"^FAULTS_MISSED\s*:=\s*(.*)$", makefile, re.MULTILINE)
    assert line and missed
    assert sorted(line.group(1).split() + missed.group(1).split()) == names and names


def test_every_listed_miss_has_a_pending_row():
    makefile = (ROOT / "Makefile").read_text()
    missed = re.search(r"^FAULTS_MISSED\s*:=\s*(.*)$", makefile, re.MULTILINE).group(1).split()
    pending = (ROOT / "signoff" / "pending").read_text().split("\n")
    keys = {line.split()[0] for line in pending if line.strip()}
    assert all(f"link:faults:{name}" in keys for name in missed)
