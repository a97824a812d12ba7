#!/usr/bin/env python3
# ===========================================================================
# longlow.py  High level after a long low run, nine corners
# ===========================================================================

import argparse
import concurrent.futures
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "study"))
import budget   # noqa: E402
import standin  # noqa: E402

FIGURES = ("held_v", "peak_v", "first_bit_v", "after_50ns_v", "after_100ns_v")


# ---------------------------------------------------------------------------
# One corner
# ---------------------------------------------------------------------------

def corner_deck(corner, signoff, cells, cards):
    body = budget.read_text(ROOT / "benches" / "study" / "longlow.sp").split("\n", 1)[1]
    return f"longlow {corner}\n" + budget.header(signoff, corner, cards) + cells + "\n" + body


def run_corner(corner, signoff, cells, folder, cards):
    log = budget.run_deck(folder, corner_deck(corner, signoff, cells, cards))
    return budget.printed(log, FIGURES, folder / "run.log")


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="high level after a long low run at the nine corners")
    parser.add_argument("cells", type=Path, help="netlist of link and its subcells")
    parser.add_argument("--signoff", default="build/signoff/link", type=Path)
    parser.add_argument("--out", default="build/longlow", type=Path)
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args()

    try:
        cells = budget.read_text(args.cells)
        out = args.out.resolve()
        out.mkdir(parents=True, exist_ok=True)
        cards = budget.stand_in_cards(args.signoff, out)
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            jobs = {corner: pool.submit(run_corner, corner, args.signoff, cells, out / corner, cards)
                    for corner in budget.CORNERS}
            results = {corner: job.result() for corner, job in jobs.items()}
    except (budget.BudgetError, standin.StandinError, OSError) as error:
        print(f"longlow.py: {error}", file=sys.stderr)
        return 1

    print(f"{'corner':<8} " + " ".join(f"{name:>13}" for name in FIGURES))
    for corner in budget.CORNERS:
        print(f"{corner:<8} " + " ".join(f"{results[corner][name]:13.4f}" for name in FIGURES))
    return 0


if __name__ == "__main__":
    sys.exit(main())
