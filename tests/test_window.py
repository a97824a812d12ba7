# ===========================================================================
# test_window.py  Deck rewrite and level move of the power-up window study
# ===========================================================================

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "study"))
import window  # noqa: E402

BENCH = (ROOT / "benches" / "link.sp").read_text()


# ---------------------------------------------------------------------------
# Window argument
# ---------------------------------------------------------------------------

def test_window_parsed():
    assert window.parse_window("0.2:0.4:0.8") == (0.2, 0.4, 0.8)


@pytest.mark.parametrize("text", ["0.4:0.2:0.8", "0.2:0.8:0.4", "0.4:0.4:0.8", "0.2:0.4:0.4",
                                  "0:0.4:0.8", "1:2", "a:b:c", "", "1:2:3:4"])
def test_bad_window_fails(text):
    with pytest.raises(window.WindowError):
        window.parse_window(text)


# ---------------------------------------------------------------------------
# Deck rewrite
# ---------------------------------------------------------------------------

SOURCE = "xsource  in  prbs7  start=2u unit=5n high={vdd} window_start=1.1u window_end=2u"


def test_rewrite_moves_ramp_window_start_and_run():
    deck = window.rewrite(BENCH, 0.2, 0.4, 0.8)
    assert "vdd      VDD  0  pwl(0 0 0.2u {vdd})" in deck
    assert "start=0.8u unit=5n high={vdd} window_start=0.4u window_end=0.8u" in deck
    # 32 bits of 5 ns after the start, written from 100 ns before the rise
    assert ".tran 100p 0.96u 0.3u 100p" in deck
    assert "pwl(0 0 0.1u {vdd})" not in deck


def test_rewrite_of_the_full_window_keeps_the_bench():
    assert window.rewrite(BENCH, 0.1, 1.1, 2) == BENCH


@pytest.mark.parametrize("line", ["vdd      VDD  0  pwl(0 0 0.1u {vdd})", SOURCE,
                                  ".tran 100p 2.16u 1u 100p"])
def test_missing_line_fails(line):
    assert line in BENCH
    with pytest.raises(window.WindowError):
        window.rewrite(BENCH.replace(line, "* removed"), 0.2, 0.4, 0.8)


@pytest.mark.parametrize("cut", [" window_start=1.1u", " window_end=2u"])
def test_source_without_window_fails(cut):
    with pytest.raises(window.WindowError):
        window.rewrite(BENCH.replace(SOURCE, SOURCE.replace(cut, "")), 0.2, 0.4, 0.8)


def test_doubled_line_fails():
    with pytest.raises(window.WindowError):
        window.rewrite(BENCH.replace(SOURCE, SOURCE + "\n" + SOURCE), 0.2, 0.4, 0.8)


# ---------------------------------------------------------------------------
# Level move
# ---------------------------------------------------------------------------

def levels(held=0.6, least=0.58, greatest=0.62, low=0.05):
    return {"powerup_v": held, "swing_min_v": least, "swing_max_v": greatest,
            "levels_low_max_v": low}


def test_move_is_zero_against_itself():
    assert window.move_mv(levels(), levels()) == 0


@pytest.mark.parametrize("first, second", [((0.010, 0.030), (0.030, 0.010))])
def test_move_is_the_largest_in_both_orders(first, second):
    # a 10 mV and a 30 mV change, in both orders over two levels
    reference = levels()
    for held_move, low_move in (first, second):
        moved = levels(held=0.6 + held_move, low=0.05 - low_move)
        assert window.move_mv(moved, reference) == pytest.approx(30.0)
        assert window.move_mv(reference, moved) == pytest.approx(30.0)


def test_missing_figure_fails():
    figures = levels()
    del figures["swing_min_v"]
    with pytest.raises(window.WindowError):
        window.move_mv(figures, levels())
