#!/usr/bin/env python3
# ===========================================================================
# window.py  Power-up window of the link bench, shortened, at each corner
# ===========================================================================
#
# Reruns the sign-off's link decks with the supply ramp, the power-up hold and
# the high window of benches/link.sp rewritten to each window, with the
# sign-off's diode cards or the stand-in cards, and prints the levels of
# benches/swing.py for each window beside those of the first one, so that a
# window too short for the power-up shows as a level that moved.

import argparse
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "study"))
import budget   # noqa: E402
import standin  # noqa: E402
import swing    # noqa: E402

FIGURES = ("powerup_v", "swing_min_v", "swing_max_v", "levels_low_max_v")

# swing.py reads its bit timing from module constants, set here per run
MEASURE = threading.Lock()


class WindowError(Exception):
    pass


# ---------------------------------------------------------------------------
# Deck rewrite
# ---------------------------------------------------------------------------

def parse_window(text):
    """RAMP:RISE:START in microseconds, each after the one before."""
    try:
        ramp, rise, start = (float(part) for part in text.split(":"))
    except ValueError:
        raise WindowError(f"window '{text}' is not RAMP:RISE:START in us")
    if not 0 < ramp < rise < start:
        raise WindowError(f"window '{text}': the ramp must end before the input rises, "
                          f"and the input must rise before the data start")
    return ramp, rise, start


def label(window):
    return ":".join(f"{time:g}" for time in window)


def one(pattern, deck, what):
    found = list(re.finditer(pattern, deck, re.MULTILINE))
    if len(found) != 1:
        raise WindowError(f"{len(found)} lines of {what} in the deck, expected 1")
    return found[0]


def rewrite(deck, ramp, rise, start):
    """The deck with the ramp, the high window, the data start and the run moved."""
    bits = swing.BITS * swing.UNIT * 1e6
    source = r"^xsource\s+in\s+prbs7\s.*?\b"
    edits = [
        (r"^vdd\s+VDD\s+0\s+pwl\(0 0 (\S+) \{vdd\}\)\s*$", f"{ramp:g}u", "the supply ramp"),
        (source + r"start=(\S+)", f"{start:g}u", "the data start"),
        (source + r"window_start=(\S+)", f"{rise:g}u", "the window start"),
        (source + r"window_end=(\S+)", f"{start:g}u", "the window end"),
        (r"^\.tran\s+\S+\s+(\S+)\s+\S+", f"{start + bits:g}u", "the run end"),
        (r"^\.tran\s+\S+\s+\S+\s+(\S+)", f"{rise - 0.1:g}u", "the first written time"),
    ]
    for pattern, value, what in edits:
        match = one(pattern, deck, what)
        deck = deck[:match.start(1)] + value + deck[match.end(1):]
    return deck


def move_mv(figures, reference):
    """The largest change of the levels against the reference window, in mV.

    Every figure of FIGURES must be in both; a missing one is an error."""
    missing = [name for name in FIGURES if name not in figures or name not in reference]
    if missing:
        raise WindowError(f"no figure {', '.join(missing)}")
    return max(abs(figures[name] - reference[name]) for name in FIGURES) * 1e3


# ---------------------------------------------------------------------------
# One run
# ---------------------------------------------------------------------------

def run_one(source, target, cards, ramp, rise, start):
    deck = rewrite((source / "run.sp").read_text(), ramp, rise, start)
    if cards is not None:
        deck = standin.rewrite_deck(deck, cards)
    if target.exists():
        shutil.rmtree(target)
    target.mkdir(parents=True)
    for item in source.iterdir():
        if item.is_file() and item.suffix in (".spice", ".sp") and item.name != "run.sp":
            shutil.copy2(item, target / item.name)
    began = time.monotonic()
    budget.run_deck(target, deck)
    seconds = time.monotonic() - began

    with MEASURE:
        swing.WINDOW_START = rise * 1e-6
        swing.START = start * 1e-6
        try:
            figures = swing.measure(*swing.read_waves(str(target / swing.WAVES)))
        except swing.MeasureError as error:
            raise WindowError(f"{target}: {error}") from error
    return {name: float(figures[name]) for name in FIGURES}, seconds


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="link bench levels against the power-up window")
    parser.add_argument("--signoff", default="build/signoff/link", type=Path)
    parser.add_argument("--out", default="build/window", type=Path)
    parser.add_argument("--corners", default=",".join(budget.CORNERS))
    parser.add_argument("--windows", default="0.1:1.1:2,0.1:0.6:1.5",
                        help="RAMP:RISE:START in us, comma-separated; the first is the reference")
    parser.add_argument("--cards", choices=("standin", "signoff"), default="standin")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args()

    try:
        windows = [parse_window(text) for text in args.windows.split(",")]
        corners = args.corners.split(",")
        out = args.out.resolve()
        out.mkdir(parents=True, exist_ok=True)
        cards = budget.stand_in_cards(args.signoff, out) if args.cards == "standin" else None
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            jobs = {(corner, window): pool.submit(
                        run_one, args.signoff / "spec" / "link" / corner,
                        out / f"{corner}_{label(window).replace(':', '_')}", cards, *window)
                    for corner in corners for window in windows}
            results = {key: job.result() for key, job in jobs.items()}
    except (WindowError, budget.BudgetError, standin.StandinError, OSError) as error:
        print(f"window.py: {error}", file=sys.stderr)
        return 1

    print(f"cards: {args.cards}; levels in V, moves in mV against window "
          f"{label(windows[0])} us")
    print(f"{'corner':<8} {'window us':<12} {'held':>7} {'least':>7} {'great':>7} {'low':>7} "
          f"{'move mV':>7} {'run s':>6}")
    for corner in corners:
        reference, _ = results[(corner, windows[0])]
        for window in windows:
            figures, seconds = results[(corner, window)]
            move = move_mv(figures, reference)
            print(f"{corner:<8} {label(window):<12} {figures['powerup_v']:7.4f} "
                  f"{figures['swing_min_v']:7.4f} {figures['swing_max_v']:7.4f} "
                  f"{figures['levels_low_max_v']:7.4f} {move:7.2f} {seconds:6.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
