#!/usr/bin/env python3
# ===========================================================================
# standin.py  Link runs of the sign-off rerun with sound clamp cards
# ===========================================================================

import argparse
import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# The sign-off's model set scales these two cards' series resistance down by
# 1e-12 once more than the kit's ngspice library does
CARDS = {
    "sky130_fd_pr__diode_pd2nw_05v5": 600,
    "sky130_fd_pr__diode_pw2nd_05v5": 981,
}
DIODE_FILE = "models_diodes.spice"
FIGURES    = ("held_v", "swing_min_v", "swing_max_v", "droop_mv", "levels_low_max_v",
              "swing_edge_min_v")

# Low level guide at the end of a low bit, a tenth of the swing
LOW_GUIDE  = 0.060
LOG_ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted"
                        r"|doanalyses:|no such file|could not find|unknown (subckt|model|device)",
                        re.IGNORECASE | re.MULTILINE)


class StandinError(Exception):
    pass


# ---------------------------------------------------------------------------
# Limits and expected runs, from the locked specification
# ---------------------------------------------------------------------------

def read_limits(path):
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StandinError(f"{path}: {error}") from error

    corners = [corner.get("name") for corner in limits.get("corner", [])]
    rows = {row.get("name"): row for row in limits.get("spec", [])}
    try:
        low = float(rows["swing_min"]["min"])
        high = float(rows["swing_max"]["max"])
        edge = float(rows["swing_edge_min"]["min"])
        samples = int(rows["swing_min_mismatch"]["samples"])
        for name in ("swing_max_mismatch", "swing_edge_min_mismatch"):
            if int(rows[name]["samples"]) != samples:
                raise StandinError(f"{path}: the mismatch rows differ in samples")
    except (KeyError, TypeError, ValueError) as error:
        raise StandinError(f"{path}: no swing rows with limits and samples ({error})") from error
    if not corners or not all(isinstance(name, str) for name in corners):
        raise StandinError(f"{path}: no named corners")
    if not low < high or not 0 < edge < high or samples < 1:
        raise StandinError(f"{path}: swing limits {low} to {high}, edge {edge}, "
                           f"{samples} samples")
    return {"low": low, "high": high, "edge": edge, "corners": corners, "samples": samples}


def expected_runs(limits):
    runs = [(name, "corner") for name in limits["corners"]]
    runs += [(f"tt_sample_{k}", "sample") for k in range(1, limits["samples"] + 1)]
    return runs


# ---------------------------------------------------------------------------
# Stand-in diode cards
# ---------------------------------------------------------------------------

def standin_cards(text):
    """The kit's diode file with the two pad cards' series resistance scaled."""
    lines = text.split("\n")
    current = None
    changed = {}
    for index, line in enumerate(lines):
        opening = re.match(r"\s*\.subckt\s+(\S+)", line, re.IGNORECASE)
        if opening:
            current = opening.group(1)
        elif re.match(r"\s*\.ends\b", line, re.IGNORECASE):
            current = None
        elif current in CARDS:
            match = re.match(r"(\s*\.param\s+rs_int\s*=\s*)\{\s*([0-9.]+)\s*\*\s*1e-12\s*\}\s*$",
                             line, re.IGNORECASE)
            if match:
                if float(match.group(2)) != CARDS[current]:
                    raise StandinError(f"{current}: rs_int {match.group(2)}e-12, "
                                       f"expected {CARDS[current]}e-12")
                lines[index] = f"{match.group(1)}{{{CARDS[current]}}}"
                changed[current] = changed.get(current, 0) + 1
    for card in CARDS:
        if changed.get(card) != 1:
            raise StandinError(f"{card}: {changed.get(card, 0)} series resistance lines "
                               f"found in the diode file, expected 1")
    return "\n".join(lines)


def diode_include(deck):
    found = [match for match in re.finditer(r"^\s*\.include\s+(\S+)\s*$", deck,
                                            re.IGNORECASE | re.MULTILINE)
             if Path(match.group(1).strip("'\"")).name == DIODE_FILE]
    if len(found) != 1:
        raise StandinError(f"{len(found)} includes of {DIODE_FILE}, expected 1")
    return found[0]


def rewrite_deck(deck, cards):
    include = diode_include(deck)
    return deck[:include.start()] + f".include {cards}" + deck[include.end():]


# ---------------------------------------------------------------------------
# One run
# ---------------------------------------------------------------------------

def read_figures(text, source):
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*([a-z_0-9]+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise StandinError(f"{source}:{number}: cannot read '{line.strip()}'")
        try:
            value = float(match.group(2))
        except ValueError:
            raise StandinError(f"{source}:{number}: not a number in '{line.strip()}'")
        if not math.isfinite(value):
            raise StandinError(f"{source}:{number}: not finite in '{line.strip()}'")
        figures[match.group(1)] = value
    for name in FIGURES:
        if name not in figures:
            raise StandinError(f"{source}: no figure {name}")
    return figures


def run_one(source, target, cards, spiceinit, post):
    deck_path = source / "run.sp"
    if not deck_path.is_file():
        raise StandinError(f"{source}: no run.sp")
    deck = rewrite_deck(deck_path.read_text(), cards)

    if target.exists():
        shutil.rmtree(target)
    target.mkdir(parents=True)
    for item in source.iterdir():
        if item.is_file() and item.suffix in (".spice", ".sp", ".txt", ".data") \
                and item.name not in ("run.sp", "link_waves.txt", "link_held.txt"):
            shutil.copy2(item, target / item.name)
    (target / "run.sp").write_text(deck)
    shutil.copy2(spiceinit, target / ".spiceinit")

    environment = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(target))
    with open(target / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=target, env=environment,
                                stdin=subprocess.DEVNULL, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    text = (target / "run.log").read_text(errors="replace")
    if status != 0:
        raise StandinError(f"{target}: ngspice ended with status {status}")
    error = LOG_ERRORS.search(text)
    if error:
        line = text[text.rfind("\n", 0, error.start()) + 1:].split("\n", 1)[0]
        raise StandinError(f"{target}/run.log: '{line.strip()}'")

    measure = subprocess.run(post, cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=str(target)),
                             stdin=subprocess.DEVNULL, capture_output=True, text=True)
    (target / "post.log").write_text(measure.stdout + measure.stderr)
    if measure.returncode != 0:
        raise StandinError(f"{target}: measurement failed: {measure.stderr.strip()}")
    return read_figures(measure.stdout, target / "post.log")


# ---------------------------------------------------------------------------
# Worst levels and margins
# ---------------------------------------------------------------------------

def worst(results, kind):
    """Least low level and greatest high level over the runs of one kind."""
    chosen = [(name, figures) for name, run_kind, figures in results if run_kind == kind]
    if not chosen:
        raise StandinError(f"no {kind} runs")
    least = min(chosen, key=lambda item: item[1]["swing_min_v"])
    greatest = max(chosen, key=lambda item: item[1]["swing_max_v"])
    return (least[0], least[1]["swing_min_v"]), (greatest[0], greatest[1]["swing_max_v"])


def extreme(results, kind, figure, choose):
    """Run name and value of one figure, the least or greatest by choose,
    over the runs of one kind."""
    chosen = [(name, figures) for name, run_kind, figures in results if run_kind == kind]
    if not chosen:
        raise StandinError(f"no {kind} runs")
    name, figures = choose(chosen, key=lambda item: item[1][figure])
    return name, figures[figure]


def greatest_low(results, kind):
    """Greatest low level at the end of a low bit over the runs of one kind."""
    return extreme(results, kind, "levels_low_max_v", max)


def least_edge(results, kind):
    """Least swing of an edge over the runs of one kind."""
    return extreme(results, kind, "swing_edge_min_v", min)


def margins(least, greatest, limits):
    band = limits["high"] - limits["low"]
    return (least - limits["low"]) / band, (limits["high"] - greatest) / band


def verdict(least, greatest, limits, edge=None):
    inside = limits["low"] <= least and greatest <= limits["high"]
    if edge is not None:
        inside = inside and edge >= limits["edge"]
    return "met" if inside else "MISS"


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def fault_caught(results, limits):
    """Least level over the corner runs of a fault, and whether swing_min fails."""
    (name, least), _ = worst(results, "corner")
    return name, least, least < limits["low"]


def report(results, limits, kinds=("corner", "sample")):
    lines = []
    head = (f"{'run':<14} {'held V':>10} {'least V':>9} {'greatest V':>10} {'droop mV':>9} "
            f"{'low V':>7} {'edge V':>7}  verdict")
    lines += [head, "-" * len(head)]
    for name, _, figures in results:
        word = verdict(figures["swing_min_v"], figures["swing_max_v"], limits,
                       figures["swing_edge_min_v"])
        lines.append(f"{name:<14} {figures['held_v']:>10.4f} {figures['swing_min_v']:>9.4f} "
                     f"{figures['swing_max_v']:>10.4f} {figures['droop_mv']:>9.2f} "
                     f"{figures['levels_low_max_v']:>7.4f} {figures['swing_edge_min_v']:>7.4f}  "
                     f"{word}")
    lines.append("")
    limit_text = f"{limits['low']:.3f} V to {limits['high']:.3f} V"
    for kind, rows in (("corner", "swing_min, swing_max, swing_edge_min"),
                       ("sample", "swing_min_mismatch, swing_max_mismatch, "
                                  "swing_edge_min_mismatch")):
        if kind not in kinds:
            continue
        (low_name, least), (high_name, greatest) = worst(results, kind)
        low_margin, high_margin = margins(least, greatest, limits)
        lines.append(f"{kind} rows ({rows}), limits {limit_text}")
        lines.append(f"  least    {least:.4f} V at {low_name:<12} margin {low_margin * 100:+6.1f} % "
                     f"of the band  {'met' if least >= limits['low'] else 'MISS'}")
        lines.append(f"  greatest {greatest:.4f} V at {high_name:<12} margin {high_margin * 100:+6.1f} % "
                     f"of the band  {'met' if greatest <= limits['high'] else 'MISS'}")
        edge_name, edge = least_edge(results, kind)
        lines.append(f"  edge     {edge:.4f} V at {edge_name:<12} limit {limits['edge']:.3f} V, "
                     f"least swing of an edge  {'met' if edge >= limits['edge'] else 'MISS'}")
        low_name, low = greatest_low(results, kind)
        lines.append(f"  low      {low:.4f} V at {low_name:<12} guide {LOW_GUIDE:.3f} V at the end "
                     f"of a low bit  {'met' if low <= LOW_GUIDE else 'MISS'}")
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="rerun the sign-off's link decks with sound clamp cards")
    parser.add_argument("--signoff", default="build/signoff/link", help="the sign-off's run folder")
    parser.add_argument("--bench", default="link")
    parser.add_argument("--limits", default="signoff/link.limits.toml")
    parser.add_argument("--out", default="build/standin")
    parser.add_argument("--post", default="python3 benches/swing.py")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--fault", help="rerun the corner decks of this planted fault instead")
    parser.add_argument("--listed-miss", action="store_true",
                        help="the fault is a listed miss, so not catching it is printed, not failed")
    args = parser.parse_args(argv)
    if args.listed_miss and not args.fault:
        parser.error("--listed-miss needs --fault")

    started = time.monotonic()
    try:
        limits = read_limits(args.limits)
        runs = expected_runs(limits)
        run_folder = Path(args.signoff)
        if args.fault:
            # The sign-off runs a fault at the corners only
            runs = [(name, kind) for name, kind in runs if kind == "corner"]
            run_folder = run_folder / "faults" / args.fault / "run"
        bench = run_folder / "spec" / args.bench
        spiceinit = run_folder / "spice" / ".spiceinit"
        for path in [bench, spiceinit] + [bench / name for name, _ in runs]:
            if not path.exists():
                raise StandinError(f"{path}: missing, run signoff first")

        # One copy of the kit's diode file for every run, as the first deck names it
        first = (bench / runs[0][0] / "run.sp").read_text()
        kit_file = Path(diode_include(first).group(1).strip("'\""))
        try:
            kit_text = kit_file.read_text()
        except OSError as error:
            raise StandinError(f"{kit_file}: {error}") from error
        out = Path(args.out).resolve()
        out.mkdir(parents=True, exist_ok=True)
        cards = out / DIODE_FILE
        cards.write_text(standin_cards(kit_text))

        post = ["bash", "-e", "-o", "pipefail", "-c", args.post]
        failures = []
        figures = {}
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            futures = {pool.submit(run_one, bench / name, out / name, cards, spiceinit, post): name
                       for name, _ in runs}
            for future in concurrent.futures.as_completed(futures):
                try:
                    figures[futures[future]] = future.result()
                except StandinError as error:
                    failures.append(f"{futures[future]}: {error}")
        if failures:
            raise StandinError("\n".join(sorted(failures)))

        results = [(name, kind, figures[name]) for name, kind in runs]
        print(report(results, limits, ("corner",) if args.fault else ("corner", "sample")))
        print(f"\n{len(results)} runs on {max(1, args.jobs)} workers in "
              f"{time.monotonic() - started:.0f} s")
        if args.fault:
            name, least, caught = fault_caught(results, limits)
            print(f"fault {args.fault}: least {least:.4f} V at {name} against "
                  f"{limits['low']:.3f} V, {'caught' if caught else 'NOT caught'} by swing_min")
            if not caught and args.listed_miss:
                print(f"MISS: fault {args.fault} is not caught, a listed miss of signoff/pending")
            elif not caught:
                raise StandinError(f"fault {args.fault} is not caught")
    except StandinError as error:
        print(f"standin: {error}", file=sys.stderr)
        print("STANDIN FAILED", file=sys.stderr)
        return 1
    print("STANDIN DONE")
    return 0


if __name__ == "__main__":
    sys.exit(main())
