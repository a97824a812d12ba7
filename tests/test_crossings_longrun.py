# ===========================================================================
# test_crossings_longrun.py  Long-run options of the crossings study
# ===========================================================================

import argparse
import os
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
HEADER = ROOT / "tests" / "fixtures" / "ff_hot_header.sp"
PDK    = os.environ.get("PDK_ROOT", "/opt/pdk")

sys.path.insert(0, str(ROOT / "benches" / "study"))
import crossings  # noqa: E402

longrun = crossings.longrun


def signoff(folder, decks):
    """Sign-off decks of the ff_hot header, sample decks with their own draw."""
    header = HEADER.read_text().replace("PDK_ROOT", PDK)
    for deck in decks:
        text = header
        if deck.startswith("tt_sample_"):
            text = text.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1")
            text = text.replace(".option seed=1", f".option seed={deck.rsplit('_', 1)[1]}")
        path = folder / "spec" / "link" / deck / "run.sp"
        path.parent.mkdir(parents=True)
        path.write_text(f"link {deck}\n{text}.include cells.spice\n.end\n")
    return folder


def parse(*arguments):
    parser = argparse.ArgumentParser()
    crossings.longrun_arguments(parser)
    return parser.parse_args(arguments)


# ---------------------------------------------------------------------------
# Option
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("arguments, choice", [((), None), (("--longrun",), "also"),
                                               (("--longrun", "also"), "also"),
                                               (("--longrun", "only"), "only")])
def test_longrun_option(arguments, choice):
    assert parse(*arguments).longrun == choice


def test_unknown_longrun_choice_fails(capsys):
    with pytest.raises(SystemExit):
        parse("--longrun", "some")
    assert "invalid choice" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# Plan and headers
# ---------------------------------------------------------------------------

def test_plan_covers_the_crossings_and_the_samples():
    runs = crossings.longrun_plan(40)
    names = [name for name, _, _, _ in runs]
    assert len(names) == len(set(names)) == len(crossings.CROSSINGS) + 5 + 40
    short = [item for _, _, item, ramp in runs if item and ramp == longrun.RAMP]
    assert short == crossings.CROSSINGS
    long = [name for name, _, _, ramp in runs if ramp == longrun.LONG_RAMP]
    assert long == ["ss_cold_rc_low_ramp10u", "sf_cold_rc_high_ramp10u", "sf_cold_rc_low_ramp10u",
                    "ss_cold_1v26_ramp10u", "sf_cold_1v26_ramp10u"]
    samples = [(name, deck) for name, deck, item, _ in runs if item is None]
    assert samples == [(f"tt_sample_{k}", f"tt_sample_{k}") for k in range(1, 41)]


def test_sample_header_keeps_its_draw(tmp_path):
    folder = signoff(tmp_path / "signoff", ["tt_sample_7"])
    head = crossings.longrun_header(folder, "tt_sample_7", None, tmp_path / "cards.spice")
    assert ".param MC_MM_SWITCH=1\n" in head and ".option seed=7" in head
    assert f".include {tmp_path / 'cards.spice'}\n" in head


def test_crossing_header_is_moved(tmp_path):
    folder = signoff(tmp_path / "signoff", ["ff_hot"])
    cards = tmp_path / "cards.spice"
    cards.write_text("* stand-in cards\n")
    item = ("ff_hot_1v14", "ff_hot", "low", 1.14, 125)
    head = crossings.longrun_header(folder, "ff_hot", item, cards)
    assert head.rstrip().endswith(".param vdd=1.14")
    assert ".temp 125" in head


def test_crossing_without_its_model_file_fails(tmp_path):
    folder = signoff(tmp_path / "signoff", ["ff_hot"])
    item = ("ff_hot_1v14", "ff_hot", "low", 1.14, 125)
    with pytest.raises(crossings.budget.BudgetError, match="ff_hot_1v14: no model file"):
        crossings.longrun_header(folder, "ff_hot", item, tmp_path / "nokit.spice")


def test_missing_sample_deck_fails(tmp_path, capsys):
    folder = signoff(tmp_path / "signoff", crossings.budget.CORNERS)
    cells = tmp_path / "link.spice"
    cells.write_text("* cells\n")
    arguments = argparse.Namespace(limits=ROOT / "signoff" / "link.limits.toml",
                                   out=tmp_path / "out", cells=cells, signoff=folder, jobs=1)
    assert crossings.run_longruns(arguments) == 1
    captured = capsys.readouterr()
    assert "LONGRUN FAILED" in captured.out and "tt_sample_1/run.sp" in captured.err
