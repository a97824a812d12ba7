#!/usr/bin/env python3
# ===========================================================================
# budget.py  Swing budget terms of the link at the nine corners
# ===========================================================================

import argparse
import concurrent.futures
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

def header(signoff, corner, cards):
    """Model, corner and seed lines of the sign-off's deck for one corner."""
    deck = (signoff / "spec" / "link" / corner / "run.sp").read_text()
    lines = []
    for line in deck.split("\n"):
        if line.startswith(".include cells.spice"):
            break
        lines.append(line)
    else:
        raise BudgetError(f"{corner}: no cell include in the sign-off deck")
    return standin.rewrite_deck("\n".join(lines) + "\n", cards)


def bench_body(probes):
    """The link bench after its title, with more waves written."""
    body = (ROOT / "benches" / "link.sp").read_text().split("\n", 1)[1]
    body = body.replace(".include prbs.sp", (ROOT / "benches" / "prbs.sp").read_text())
    vectors = " ".join(f"v({probe})" for probe in probes)
    body = body.replace("wrdata link_waves.txt v(pad) v(in) v(VDD)",
                        "wrdata link_waves.txt v(pad) v(in) v(VDD)\n"
                        f"wrdata probe_waves.txt {vectors}")
    return body


def stand_in_cards(signoff, out):
    """The stand-in diode file, made from the kit file that the tt deck names."""
    first = (signoff / "spec" / "link" / "tt" / "run.sp").read_text()
    kit = Path(standin.diode_include(first).group(1))
    cards = out / standin.DIODE_FILE
    cards.write_text(standin.standin_cards(kit.read_text()))
    return cards


def run_deck(folder, deck):
    """One ngspice run in a folder of its own; the log text, or an error."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                env=dict(os.environ, HOME=str(folder))).returncode
    text = (folder / "run.log").read_text(errors="replace")
    if status != 0 or standin.LOG_ERRORS.search(text):
        raise BudgetError(f"ngspice failed, see {folder}/run.log")
    return text


def printed(text, names, where):
    """Figures printed as name = number, each of names required."""
    figures = dict(re.findall(r"^([a-z_0-9]+) = (\S+)$", text, re.MULTILINE))
    for name in names:
        if name not in figures:
            raise BudgetError(f"no figure {name}, see {where}")
    try:
        return {name: float(figures[name]) for name in names}
    except ValueError as error:
        raise BudgetError(f"{where}: {error}") from error


def run_corner(corner, signoff, cells, folder, cards, probes):
    deck = "budget " + corner + "\n" + header(signoff, corner, cards)
    run_deck(folder, deck + cells.read_text() + "\n" + bench_body(probes))
    return measure(folder, probes)


# ---------------------------------------------------------------------------
# Terms of one corner
# ---------------------------------------------------------------------------

def read_probes(path, probes):
    rows = []
    for number, line in enumerate(path.read_text().split("\n")[1:], start=2):
        if line.strip():
            try:
                rows.append([float(field) for field in line.split()])
            except ValueError:
                raise BudgetError(f"{path}:{number}: cannot read '{line.strip()}'")
    columns = list(zip(*rows))
    if len(columns) != len(probes) + 1:
        raise BudgetError(f"{path}: {len(columns)} columns, expected {len(probes) + 1}")
    return columns[0], dict(zip(probes, columns[1:]))


def crossing(times, values, level, start, end, rising=True):
    for i in range(1, len(times)):
        if times[i] < start or times[i - 1] > end:
            continue
        a, b = values[i - 1] - level, values[i] - level
        if (a < 0 <= b) if rising else (a > 0 >= b):
            return times[i - 1] + a / (a - b) * (times[i] - times[i - 1])
    return None


def measure(folder, probes):
    times, pad, data, supply = swing.read_waves(folder / "link_waves.txt")
    figures = swing.measure(times, pad, data, supply)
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
    out = args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    cards = stand_in_cards(args.signoff, out)

    corners = args.corners.split(",")
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        jobs = {corner: pool.submit(run_corner, corner, args.signoff, args.cells.resolve(),
                                    out / corner, cards, probes) for corner in corners}
        results = {corner: job.result() for corner, job in jobs.items()}

    print(f"{'corner':<8} {'held':>6} {'least':>6} {'great':>6} {'ref':>6} {'trip ns':>7} "
          f"{'loop ns':>7} {'peak':>6} {'over mV':>7} {'settle mV':>9}")
    for corner in corners:
        figures, terms = results[corner]
        first = terms[0]
        over = max(t["peak"] - t["ref"] for t in terms) * 1e3
        settle = max(t["peak"] - t["settled"] for t in terms) * 1e3
        loops = [t["loop_ns"] for t in terms if t["loop_ns"] is not None]
        trips = [t["trip_ns"] for t in terms if t["trip_ns"] is not None]
        print(f"{corner:<8} {float(figures['powerup_v']):6.3f} {float(figures['swing_min_v']):6.3f} "
              f"{float(figures['swing_max_v']):6.3f} {first['ref']:6.3f} "
              f"{(max(trips) if trips else float('nan')):7.2f} "
              f"{(max(loops) if loops else float('nan')):7.2f} "
              f"{max(t['peak'] for t in terms):6.3f} {over:7.1f} {settle:9.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
