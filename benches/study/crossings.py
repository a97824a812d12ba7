#!/usr/bin/env python3
# ===========================================================================
# crossings.py  Link bench at the crossings of the specification's ranges
# ===========================================================================

import argparse
import concurrent.futures
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "study"))
import budget   # noqa: E402
import longrun  # noqa: E402
import standin  # noqa: E402
import swing    # noqa: E402

# Name, sign-off corner whose header is taken, passives, VDD, temperature.
# The first ten are the crossings of the swing closure, the others those of
# the architecture: ss and ff against the opposite passives, and every process
# at the other end of the supply range.
CROSSINGS = [
    ("ss_cold_rc_low",   "ss_cold", "low",  1.14, -40),
    ("ff_hot_1v14",      "ff_hot",  "low",  1.14, 125),
    ("sf_cold_rc_high",  "sf_cold", "high", 1.14, -40),
    ("sf_cold_rc_low",   "sf_cold", "low",  1.14, -40),
    ("sf_hot_rc_high",   "sf_hot",  "high", 1.14, 125),
    ("sf_hot_rc_low",    "sf_hot",  "low",  1.14, 125),
    ("fs_cold_rc_high",  "fs_cold", "high", 1.26, -40),
    ("fs_cold_rc_low",   "fs_cold", "low",  1.26, -40),
    ("fs_hot_rc_high",   "fs_hot",  "high", 1.26, 125),
    ("fs_hot_rc_low",    "fs_hot",  "low",  1.26, 125),
    ("ss_hot_rc_low",    "ss_hot",  "low",  1.14, 125),
    ("ff_cold_rc_high",  "ff_cold", "high", 1.26, -40),
    ("ff_hot_rc_high",   "ff_hot",  "high", 1.26, 125),
    ("tt_1v14",          "tt",      "nom",  1.14, 27),
    ("tt_1v26",          "tt",      "nom",  1.26, 27),
    ("ss_cold_1v26",     "ss_cold", "high", 1.26, -40),
    ("ss_hot_1v26",      "ss_hot",  "high", 1.26, 125),
    ("ff_cold_1v14",     "ff_cold", "low",  1.14, -40),
    ("sf_cold_1v26",     "sf_cold", "nom",  1.26, -40),
    ("sf_hot_1v26",      "sf_hot",  "nom",  1.26, 125),
    ("fs_cold_1v14",     "fs_cold", "nom",  1.14, -40),
    ("fs_hot_1v14",      "fs_hot",  "nom",  1.14, 125),
]


def crossing_header(text, passives, vdd, temp):
    """A sign-off corner header moved to other passives, supply and temperature."""
    tables = "typical" if passives == "nom" else passives
    changes = [
        (r"parameters_res_\w+\.spice", f"parameters_res_{passives}.spice"),
        (r"parameters_cap_\w+\.spice", f"parameters_cap_{passives}.spice"),
        (r"rescap/res_\w+?__cap_\w+?(__lin)?\.spice",
         lambda m: f"rescap/res_{tables}__cap_{tables}{m.group(1) or ''}.spice"),
        (r"^\.temp .*$", f".temp {temp}"),
        (r"^\.param vdd=.*$", f".param vdd={vdd}"),
    ]
    for pattern, replacement in changes:
        text, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
        if count == 0:
            raise budget.BudgetError(f"no line matches {pattern} in the corner header")
    return text


def run_crossing(item, signoff, cells, out, cards):
    name, corner, passives, vdd, temp = item
    folder = out / name
    head = crossing_header(budget.header(signoff, corner, cards), passives, vdd, temp)
    for path in re.findall(r"^\.include (\S+)$", head, re.MULTILINE):
        if not Path(path).is_file():
            raise budget.BudgetError(f"{name}: no model file {path}")
    budget.run_deck(folder, f"crossing {name}\n" + head + cells + "\n" + budget.bench_body(["pad"]))
    return swing.measure_folder(folder)


# ---------------------------------------------------------------------------
# Long-run bench at the crossings and in the mismatch samples
# ---------------------------------------------------------------------------

def longrun_arguments(parser):
    parser.add_argument("--longrun", nargs="?", const="also", choices=["also", "only"],
                        help="also run the long-run bench at the crossings and in the tt "
                             "mismatch samples, or only that")


def longrun_plan(samples):
    """Runs as name, sign-off deck, crossing or None, and ramp.

    Crossings taken from a corner with a long ramp get it too."""
    runs = []
    for item in CROSSINGS:
        runs.append((item[0], item[1], item, longrun.RAMP))
        if item[1] in longrun.LONG_RUNS:
            runs.append((f"{item[0]}_ramp{longrun.time_text(longrun.LONG_RAMP)}", item[1], item,
                         longrun.LONG_RAMP))
    return runs + [(f"tt_sample_{k}", f"tt_sample_{k}", None, longrun.RAMP)
                   for k in range(1, samples + 1)]


def longrun_header(signoff, deck, item, cards):
    """Header of a sign-off deck, moved to a crossing when one is given."""
    head = budget.header(signoff, deck, cards)
    if item is None:
        return head
    name, _, passives, vdd, temp = item
    head = crossing_header(head, passives, vdd, temp)
    for path in re.findall(r"^\.include (\S+)$", head, re.MULTILINE):
        if not Path(path).is_file():
            raise budget.BudgetError(f"{name}: no model file {path}")
    return head


def run_longruns(args):
    """The long-run bench over the plan; the exit status."""
    try:
        limits = standin.read_limits(args.limits)
        runs = longrun_plan(limits["samples"])
        out = args.out.resolve() / "longrun"
        out.mkdir(parents=True, exist_ok=True)
        cells = budget.read_text(args.cells)
        cards = budget.stand_in_cards(args.signoff, out)
        headers = {name: longrun_header(args.signoff, deck, item, cards)
                   for name, deck, item, _ in runs}
    except (budget.BudgetError, standin.StandinError, OSError) as error:
        print(f"crossings.py: {error}", file=sys.stderr)
        print("LONGRUN FAILED")
        return 1

    results, errors = longrun.run_all(args.jobs, [
        (name, lambda name=name, ramp=ramp:
         longrun.run_one(name, headers[name], cells, ramp, out / name, limits))
        for name, _, _, ramp in runs])
    lines, passed = longrun.report([name for name, _, _, _ in runs], results, errors, limits)
    print("\n" + "\n".join(lines))
    print("LONGRUN DONE" if passed else "LONGRUN FAILED")
    return 0 if passed else 1


def main():
    parser = argparse.ArgumentParser(description="link bench at the crossings, stand-in diode cards")
    parser.add_argument("cells", type=Path, help="netlist of link and its subcells")
    parser.add_argument("--signoff", default="build/signoff/link", type=Path)
    parser.add_argument("--out", default="build/crossings", type=Path)
    parser.add_argument("--limits", default=ROOT / "signoff" / "link.limits.toml", type=Path)
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    longrun_arguments(parser)
    args = parser.parse_args()
    if args.longrun == "only":
        return run_longruns(args)

    try:
        limits = standin.read_limits(args.limits)
        out = args.out.resolve()
        out.mkdir(parents=True, exist_ok=True)
        cards = budget.stand_in_cards(args.signoff, out)
        cells = args.cells.read_text()
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            jobs = [(item[0], pool.submit(run_crossing, item, args.signoff, cells, out, cards))
                    for item in CROSSINGS]
            results = [(name, job.result()) for name, job in jobs]
    except (budget.BudgetError, standin.StandinError, swing.MeasureError, OSError) as error:
        print(f"crossings.py: {error}", file=sys.stderr)
        return 1

    print(f"{'crossing':<17} {'held V':>10} {'least V':>8} {'greatest V':>10} {'droop mV':>9}  verdict")
    misses = 0
    for name, figures in results:
        least, greatest = float(figures["swing_min_v"]), float(figures["swing_max_v"])
        verdict = standin.verdict(least, greatest, limits)
        misses += verdict == "MISS"
        print(f"{name:<17} {float(figures['held_v']):10.4f} {least:8.4f} {greatest:10.4f} "
              f"{float(figures['droop_mv']):9.2f}  {verdict}")
    print(f"\n{len(results)} crossings, {misses} outside {limits['low']:.3f} V to {limits['high']:.3f} V")
    if args.longrun:
        return run_longruns(args)
    return 0


if __name__ == "__main__":
    sys.exit(main())
