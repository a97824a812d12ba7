# ===========================================================================
# test_static.py  Static VDD current on synthetic waveforms
# ===========================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "static.py"
CASES  = ROOT / "tests" / "cases"
PDK    = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT    = Path(PDK) / "sky130A" / "libs.tech" / "combined" / "continuous"

sys.path.insert(0, str(ROOT / "benches"))
import static  # noqa: E402

SETTLED = {"static_high_ua": 20.338, "static_low_ua": 4.5763,
           "pad_high_v": 0.6195, "pad_low_v": 0.0}


def run(*arguments):
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return done.returncode, figures, done.stderr


def drift(case):
    """Move of the high-state current between the windows, as a share of the tolerance."""
    waves = static.read_waves(CASES / case)
    early = -static.window(waves["time"], waves["i(vdhigh)"], static.EARLY)
    late = -static.window(waves["time"], waves["i(vdhigh)"], static.LATE)
    return (late - early) / (static.RELATIVE * max(early, late) + static.FLOOR)


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def test_settled_currents_are_reported():
    code, figures, _ = run("--waves", CASES / "static_settled.txt")
    assert code == 0
    for name, value in SETTLED.items():
        assert figures[name] == pytest.approx(value, rel=1e-6, abs=1e-9)
    assert figures["static_high_early_ua"] == pytest.approx(20.338, rel=1e-6)


def test_group_currents_and_the_rest():
    code, figures, _ = run("--waves", CASES / "static_groups.txt")
    assert code == 0
    assert figures["output_high_ua"] == pytest.approx(15.785, rel=1e-6)
    assert figures["output_low_ua"] == pytest.approx(0.0232, rel=1e-3)
    assert figures["rest_high_ua"] == pytest.approx(20.338 - 15.785, abs=1e-4)
    assert figures["rest_low_ua"] == pytest.approx(4.5763 - 0.0232, abs=1e-4)


# ---------------------------------------------------------------------------
# Settling test, just inside and just past its tolerance
# ---------------------------------------------------------------------------

def test_drift_just_inside_the_tolerance_passes():
    assert 0.95 < drift("static_inside.txt") < 1.0
    assert run("--waves", CASES / "static_inside.txt")[0] == 0


def test_drift_just_past_the_tolerance_fails():
    assert 1.0 < drift("static_past.txt") < 1.05
    code, figures, error = run("--waves", CASES / "static_past.txt")
    assert code == 1 and not figures
    assert "bond node high: current still moving" in error


def test_moving_pad_fails():
    waves = static.read_waves(CASES / "static_settled.txt")
    waves["v(padhigh)"] = [0.6195 + 0.02 * time / waves["time"][-1] for time in waves["time"]]
    with pytest.raises(static.StaticError, match="bond node high: pad still moving"):
        static.figures(waves)


# ---------------------------------------------------------------------------
# States and bad input
# ---------------------------------------------------------------------------

def test_wrong_pad_state_fails():
    code, figures, error = run("--waves", CASES / "static_wrong_state.txt")
    assert code == 1 and not figures
    assert "bond node high: pad at 0.000 V" in error


def test_missing_file_fails(tmp_path):
    code, figures, error = run("--waves", tmp_path / static.WAVES)
    assert code == 1 and not figures
    assert "no such file" in error


def test_garbled_file_fails():
    code, figures, error = run("--waves", CASES / "static_garbled.txt")
    assert code == 1 and not figures
    assert "not a number" in error


def test_short_run_fails(tmp_path):
    lines = (CASES / "static_settled.txt").read_text().split("\n")
    path = tmp_path / static.WAVES
    path.write_text("\n".join(lines[:14]) + "\n")
    code, figures, error = run("--waves", path)
    assert code == 1 and not figures
    assert "does not cover" in error


def test_cut_file_fails(tmp_path):
    path = tmp_path / static.WAVES
    path.write_text((CASES / "static_settled.txt").read_text()[:-40])
    code, figures, error = run("--waves", path)
    assert code == 1 and not figures
    assert "no line end" in error


# ---------------------------------------------------------------------------
# Deck and run
# ---------------------------------------------------------------------------

def cells():
    return (ROOT / "cells" / "link.spice").read_text() + (ROOT / "cells" / "lsdown.spice").read_text()


def test_bench_holds_no_cell_include():
    assert ".include" not in (ROOT / "benches" / "static.sp").read_text().lower()


def test_groups_are_fed_on_their_own():
    deck, used = static.build_deck("tt", "", cells(), static.parse_groups(
        ["replica=xmrh,xmr,xmrs", "sink=xms1,xms2"]))
    assert used == ["replica"]
    assert "vsplit_replica VDD VDD_replica 0" in deck
    assert "let high_replica = i(v.xhigh.xdrv.vsplit_replica)" in deck
    assert "v(vddhigh) high_replica low_replica" in deck


@pytest.mark.parametrize("group, message", [
    ("replica=xmrh,xnone", "'xnone' matches no device"),
    ("replica=:nonet", "':nonet' matches no device"),
    ("Replica=xmrh", "lower-case name"),
    ("rest=xmrh", "is taken"),
])
def test_bad_groups_fail(group, message):
    with pytest.raises(static.StaticError, match=message):
        static.build_deck("tt", "", cells(), static.parse_groups([group]))


def test_failed_ngspice_run_fails(tmp_path):
    # A link of an unknown cell stops ngspice, after a header with the kit's
    # diode file only
    deck = tmp_path / "signoff" / "spec" / "link" / "tt" / "run.sp"
    deck.parent.mkdir(parents=True)
    deck.write_text(f"* run at tt\n.include {KIT}/models_diodes.spice\n.param vdd=1.2\n"
                    ".include cells.spice\n")
    broken = tmp_path / "cells.spice"
    broken.write_text(".subckt link in pad core VDD VSS\nxdrv in pad VDD VSS nosuch\n.ends link\n")
    code, figures, error = run("--cells", broken, "--signoff", tmp_path / "signoff",
                               "--out", tmp_path / "run")
    assert code == 1 and not figures
    assert "ngspice failed" in error
    assert not (tmp_path / "run" / static.WAVES).exists()
