#!/usr/bin/env python3
# ===========================================================================
# budget.py  Swing budget terms of the link at the nine corners
# ===========================================================================

import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import standin  # noqa: E402
import swing    # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf_cold", "sf_hot", "fs_cold", "fs_hot"]


class BudgetError(Exception):
    pass


# ---------------------------------------------------------------------------
# Decks from the sign-off's own corner headers
# ---------------------------------------------------------------------------

def corner_parser(description, cells_help, out):
    """Command line of a study run on one corner deck of the sign-off."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("cells", type=Path, help=cells_help)
    parser.add_argument("--signoff", default="build/signoff/link", type=Path)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=out, type=Path)
    return parser


def read_text(path):
    try:
        return path.read_text()
    except OSError as error:
        raise BudgetError(f"{path}: {error.strerror or error}") from error


def replace_once(text, old, new, where):
    if text.count(old) != 1:
        raise BudgetError(f"{where}: {text.count(old)} lines '{old}', expected 1")
    return text.replace(old, new)


def header(signoff, corner, cards):
    """Model, corner and seed lines of the sign-off's deck for one corner."""
    path = signoff / "spec" / "link" / corner / "run.sp"
    lines = []
    for line in read_text(path).split("\n"):
        if line.startswith(".include cells.spice"):
            break
        lines.append(line)
    else:
        raise BudgetError(f"{corner}: no cell include in the sign-off deck")
    try:
        return standin.rewrite_deck("\n".join(lines) + "\n", cards)
    except standin.StandinError as error:
        raise BudgetError(f"{path}: {error}") from error


def bench_body(probes):
    """The link bench after its title, with more waves written."""
    body = read_text(ROOT / "benches" / "link.sp").split("\n", 1)[1]
    body = replace_once(body, ".include prbs.sp", read_text(ROOT / "benches" / "prbs.sp"), "link.sp")
    vectors = " ".join(f"v({probe})" for probe in probes)
    return replace_once(body, "wrdata link_waves.txt v(pad) v(in) v(VDD)",
                        "wrdata link_waves.txt v(pad) v(in) v(VDD)\n"
                        f"wrdata probe_waves.txt {vectors}", "link.sp")


def stand_in_cards(signoff, out):
    """The stand-in diode file, made from the kit file that the tt deck names."""
    path = signoff / "spec" / "link" / "tt" / "run.sp"
    try:
        kit = Path(standin.diode_include(read_text(path)).group(1))
        text = standin.standin_cards(read_text(kit))
    except standin.StandinError as error:
        raise BudgetError(f"{path}: {error}") from error
    cards = out / standin.DIODE_FILE
    cards.write_text(text)
    return cards


def run_deck(folder, deck):
    """One ngspice run in a folder of its own; the log text, or an error."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    try:
        with open(folder / "run.log", "w") as log:
            status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                    env=dict(os.environ, HOME=str(folder))).returncode
    except FileNotFoundError as error:
        raise BudgetError(f"ngspice: {error.strerror}") from error
    text = (folder / "run.log").read_text(errors="replace")
    if status != 0 or standin.LOG_ERRORS.search(text):
        raise BudgetError(f"ngspice failed, see {folder}/run.log")
    return text


def printed(text, names, where):
    """Figures printed as name = number, each of names required once."""
    figures = {}
    for name, value in re.findall(r"^([a-z_0-9]+) = (\S+)$", text, re.MULTILINE):
        if name in names and name in figures:
            raise BudgetError(f"figure {name} printed twice, see {where}")
        figures[name] = value
    result = {}
    for name in names:
        if name not in figures:
            raise BudgetError(f"no figure {name}, see {where}")
        try:
            result[name] = float(figures[name])
        except ValueError:
            raise BudgetError(f"{where}: {name} = {figures[name]} is not a number") from None
        if not math.isfinite(result[name]):
            raise BudgetError(f"{where}: {name} = {figures[name]} is not finite")
    return result


def run_corner(corner, signoff, cells, folder, cards, probes):
    deck = "budget " + corner + "\n" + header(signoff, corner, cards)
    run_deck(folder, deck + read_text(cells) + "\n" + bench_body(probes))
    return measure(folder, probes)


# ---------------------------------------------------------------------------
# Terms of one corner
# ---------------------------------------------------------------------------

def read_probes(path, probes):
    lines = read_text(path).split("\n")
    width = len(probes) + 1
    names = lines[0].split()
    if len(names) != width or names[0].lower() != "time":
        raise BudgetError(f"{path}:1: columns {names}, expected time and {len(probes)} probes")

    rows = swing.read_rows(path, lines, width, BudgetError)
    columns = list(zip(*rows))
    return columns[0], dict(zip(probes, columns[1:]))


def crossing(times, values, level, start, end, rising=True):
    """First crossing of level within start to end, or None."""
    for i in range(1, len(times)):
        if times[i] < start or times[i - 1] > end:
            continue
        a, b = values[i - 1] - level, values[i] - level
        if (a < 0 <= b) if rising else (a > 0 >= b):
            when = times[i - 1] + a / (a - b) * (times[i] - times[i - 1])
            # A segment across an end of the window can cross outside it. A
            # segment inside is taken whole, so rounding at its ends loses nothing.
            if (times[i - 1] >= start and times[i] <= end) or start <= when <= end:
                return when
    return None


def measure(folder, probes):
    try:
        return terms_of(folder, probes)
    except swing.MeasureError as error:
        raise BudgetError(f"{folder}: {error}") from error


def terms_of(folder, probes):
    times, pad, data, supply = swing.read_waves(folder / swing.WAVES)
    held = swing.read_held(folder / swing.HELD)
    figures = swing.measure(times, pad, data, supply, held)
    ptimes, waves = read_probes(folder / "probe_waves.txt", probes)
    ref, gate = waves[probes[0]], waves[probes[1]]

    terms = []
    for k in range(swing.BITS):
        start = swing.START + k * swing.UNIT
        end = start + swing.UNIT
        middle = start + swing.UNIT / 2
        if swing.value_at(times, data, middle) > 0.5 * swing.value_at(times, supply, middle):
            continue
        before = swing.value_at(times, pad, start - swing.LEAD)
        if before > 0.2:
            continue
        level = swing.value_at(ptimes, ref, start + 0.5e-9)
        trip = crossing(times, pad, level, start, end)
        vdd = swing.value_at(times, supply, middle)
        off = crossing(ptimes, gate, vdd / 2, start + 0.2e-9, end)
        peak = max(v for t, v in zip(times, pad) if start <= t <= end)
        settled = swing.value_at(times, pad, end - swing.LEAD)
        terms.append({
            "bit": k, "ref": level,
            "trip_ns": None if trip is None else (trip - start) * 1e9,
            "loop_ns": None if trip is None or off is None else (off - trip) * 1e9,
            "peak": peak, "settled": settled,
        })
    if not terms:
        raise BudgetError(f"{folder}: no charge from a low pad")
    return figures, terms


def worst(figures, terms):
    """Row of one corner, the worst term over its bits charged from a low pad."""
    if not terms:
        raise BudgetError("no terms to take the worst of")
    trips = [term["trip_ns"] for term in terms]
    loops = [term["loop_ns"] for term in terms]
    return {
        "held":      float(figures["held_v"]),
        "least":     float(figures["swing_min_v"]),
        "great":     float(figures["swing_max_v"]),
        "ref":       terms[0]["ref"],
        "trip_ns":   None if None in trips else max(trips),
        "loop_ns":   None if None in loops else max(loops),
        "peak":      max(term["peak"] for term in terms),
        "over_mv":   max(term["peak"] - term["ref"] for term in terms) * 1e3,
        "settle_mv": max(term["peak"] - term["settled"] for term in terms) * 1e3,
    }


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="swing budget terms at the nine corners")
    parser.add_argument("--signoff", default="build/signoff/link", type=Path)
    parser.add_argument("--cells", default="build/budget/cells.spice", type=Path,
                        help="netlists of link and its subcells, schematic or extracted")
    parser.add_argument("--out", default="build/budget", type=Path)
    parser.add_argument("--probes", default="xdut.xdrv.tgt,xdut.xdrv.g16")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args()

    probes = args.probes.split(",")
    corners = args.corners.split(",")
    try:
        if len(probes) < 2:
            raise BudgetError("--probes must name the target and the M16 gate first")
        out = args.out.resolve()
        out.mkdir(parents=True, exist_ok=True)
        cards = stand_in_cards(args.signoff, out)
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            jobs = {corner: pool.submit(run_corner, corner, args.signoff, args.cells.resolve(),
                                        out / corner, cards, probes) for corner in corners}
            rows = {corner: worst(*job.result()) for corner, job in jobs.items()}
    except (BudgetError, OSError) as error:
        print(f"budget.py: {error}", file=sys.stderr)
        return 1

    # A bit whose pad never reaches the target, or whose loop never lets go,
    # is shown as never rather than left out of the worst
    print(f"{'corner':<8} {'held':>6} {'least':>6} {'great':>6} {'ref':>6} {'trip ns':>7} "
          f"{'loop ns':>7} {'peak':>6} {'over mV':>7} {'settle mV':>9}")
    for corner in corners:
        row = rows[corner]
        trip = "never" if row["trip_ns"] is None else f"{row['trip_ns']:.2f}"
        loop = "never" if row["loop_ns"] is None else f"{row['loop_ns']:.2f}"
        print(f"{corner:<8} {row['held']:6.3f} {row['least']:6.3f} {row['great']:6.3f} "
              f"{row['ref']:6.3f} {trip:>7} {loop:>7} {row['peak']:6.3f} "
              f"{row['over_mv']:7.1f} {row['settle_mv']:9.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
