#!/usr/bin/env python3
# ===========================================================================
# longrun.py  Power-up, held level and sustained toggling of the link
# ===========================================================================

import argparse
import bisect
import concurrent.futures
import math
import os
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "study"))
import budget   # noqa: E402
import standin  # noqa: E402
import swing    # noqa: E402

# ---------------------------------------------------------------------------
# Timing shared with benches/longrun.sp
# ---------------------------------------------------------------------------

BENCH     = ROOT / "benches" / "longrun.sp"
LIMITS    = ROOT / "signoff" / "link.limits.toml"
WAVES     = "longrun_waves.txt"
OP        = "longrun_op.txt"
COLUMNS   = ["time", "v(pad)", "v(in)", "v(vdd)"]
SETTLE    = 4e-6
UNIT      = 5e-9
PERIODS   = 50
LEAD      = 0.1e-9
TOLERANCE = 0.2e-9

# The supply must start at 0 V and reach its corner value by the ramp end
SUPPLY_ERROR = 1e-3

# The held level may differ from the input-low operating point by this much
HELD_LIMIT = 5e-3

# Ramp of every corner, and the long ramp run again at the cold corners
RAMP      = 100e-9
LONG_RAMP = 10e-6
LONG_RUNS = ["ss_cold", "sf_cold"]
SUFFIXES  = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class LongrunError(Exception):
    pass


# ---------------------------------------------------------------------------
# Waveform and operating point files
# ---------------------------------------------------------------------------

def read_waves(path):
    """Columns of the wave file by name, in time order."""
    columns = swing.read_waves(path, COLUMNS, LongrunError)
    return dict(zip(["time", "pad", "in", "vdd"], columns))


def read_op(path):
    """Pad level of the input-low operating point, with the plot that made it."""
    return swing.read_held(path, "op_v", "operating point", LongrunError)


# ---------------------------------------------------------------------------
# Levels, edges and band entry
# ---------------------------------------------------------------------------

def value_at(times, values, when):
    try:
        return swing.value_at(times, values, when)
    except swing.MeasureError as error:
        raise LongrunError(str(error)) from None


def input_edges(times, data, supply):
    """Times at which the input crosses half the supply, and whether it rises."""
    rising = not data[0] > 0.5 * supply[0]
    return [(edge, rising == (k % 2 == 0))
            for k, edge in enumerate(swing.input_edges(times, data, supply))]


def check_edges(edges, start):
    """A rising edge at start, then a square wave of PERIODS periods."""
    end = start + 2 * PERIODS * UNIT
    wanted = [(start + k * UNIT, k % 2 == 0) for k in range(2 * PERIODS)]
    found = [(when, rising) for when, rising in edges if when < end - TOLERANCE]
    for (when, rising), (expected, expected_rising) in zip(found, wanted):
        if abs(when - expected) > TOLERANCE or rising != expected_rising:
            kind = "rising" if rising else "falling"
            raise LongrunError(f"{kind} input edge at {when:.4e} s, expected a "
                               f"{'rising' if expected_rising else 'falling'} edge at "
                               f"{expected:.4e} s")
    if len(found) != len(wanted):
        raise LongrunError(f"{len(found)} input edges before {end:.4e} s, "
                           f"expected {len(wanted)} for {PERIODS} periods")


def entry_time(times, pad, end, low, high):
    """Last entry of the pad into the band before end, if it stays to end.

    Returns None when the pad is outside the band at end, and fails when the
    pad never touched the band before end."""
    last = bisect.bisect_right(times, end) - 1
    points = list(zip(times[:last + 1], pad[:last + 1]))
    if times[last] < end:
        points.append((end, value_at(times, pad, end)))

    touched = any(min(a, b) <= high and max(a, b) >= low
                  for (_, a), (_, b) in zip(points, points[1:]))
    if not touched:
        raise LongrunError(f"the bias has not started: the pad never enters the band "
                           f"{low:.3f} V to {high:.3f} V before {end:.4e} s")
    if not low <= points[-1][1] <= high:
        return None

    k = len(points) - 1
    while k > 0 and low <= points[k - 1][1] <= high:
        k -= 1
    if k == 0:
        return points[0][0]
    (t0, v0), (t1, v1) = points[k - 1], points[k]
    limit = low if v0 < low else high
    return t0 + (limit - v0) / (v1 - v0) * (t1 - t0)


def figures(waves, op, ramp, limits):
    times, pad, data, supply = waves["time"], waves["pad"], waves["in"], waves["vdd"]
    start = ramp + SETTLE
    end = start + 2 * PERIODS * UNIT
    if times[0] != 0:
        raise LongrunError(f"file starts at {times[0]:.4e} s, not at 0 s")
    if times[-1] < end - LEAD:
        periods = max(0, math.floor((times[-1] + LEAD - start) / (2 * UNIT)))
        raise LongrunError(f"file ends at {times[-1]:.4e} s, {periods} of {PERIODS} periods")

    vdd = supply[-1]
    if abs(supply[0]) > SUPPLY_ERROR or abs(value_at(times, supply, ramp) - vdd) > SUPPLY_ERROR:
        raise LongrunError(f"the supply does not ramp from 0 V to {vdd:.3f} V in {ramp:.4e} s")
    check_edges(input_edges(times, data, supply), start)

    held = value_at(times, pad, start - LEAD)
    entry = entry_time(times, pad, start - LEAD, limits["low"], limits["high"])
    levels = [value_at(times, pad, start + 2 * (k + 1) * UNIT - LEAD) for k in range(PERIODS)]
    return {
        "ramp":     ramp,
        "entry":    entry,
        "held":     held,
        "op":       op,
        "diff_mv":  (held - op) * 1e3,
        "least":    min(levels),
        "greatest": max(levels),
    }


def measure(folder, ramp, limits):
    op = read_op(folder / OP)
    return figures(read_waves(folder / WAVES), op, ramp, limits)


def in_band(level, limits):
    return "met" if limits["low"] <= level <= limits["high"] else "MISS"


def failures(result):
    """Reasons that fail a run whose files were read."""
    if abs(result["diff_mv"]) > HELD_LIMIT * 1e3:
        return [f"held level {result['held']:.4f} V differs from the operating point "
                f"{result['op']:.4f} V by {result['diff_mv']:+.2f} mV, limit "
                f"{HELD_LIMIT * 1e3:.1f} mV"]
    return []


# ---------------------------------------------------------------------------
# Decks and runs
# ---------------------------------------------------------------------------

def parse_time(text):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([fpnum]?)s?", text.strip().lower())
    if not match or float(match.group(1)) * SUFFIXES[match.group(2)] <= 0:
        raise LongrunError(f"'{text}' is not a positive time such as 100n or 10u")
    return float(match.group(1)) * SUFFIXES[match.group(2)]


def time_text(seconds):
    for suffix in ("u", "n", "p"):
        value = seconds / SUFFIXES[suffix]
        if value >= 1 and abs(value - round(value, 3)) < 1e-9:
            return f"{round(value, 3):g}{suffix}"
    return f"{seconds:g}"


def plan(corners, ramp=None):
    """Runs as name, corner and ramp: the given ramp, or the default and long ones."""
    if ramp is not None:
        suffix = "" if math.isclose(ramp, RAMP) else f"_ramp{time_text(ramp)}"
        return [(corner + suffix, corner, ramp) for corner in corners]
    runs = [(corner, corner, RAMP) for corner in corners]
    return runs + [(f"{corner}_ramp{time_text(LONG_RAMP)}", corner, LONG_RAMP)
                   for corner in corners if corner in LONG_RUNS]


def build_deck(name, header, cells, ramp):
    body = budget.read_text(BENCH).split("\n", 1)[1]
    body, count = re.subn(r"^(\.param ramp +=) *\S+ *$",
                          lambda match: f"{match.group(1)} {ramp:.6g}", body, flags=re.MULTILINE)
    if count != 1:
        raise LongrunError(f"{BENCH}: {count} lines '.param ramp', expected 1")
    return f"longrun {name}\n" + header + cells + "\n" + body


def run_one(name, header, cells, ramp, folder, limits):
    """One run in its own folder; its figures and seconds."""
    started = time.monotonic()
    for item in (WAVES, OP):
        (folder / item).unlink(missing_ok=True)
    budget.run_deck(folder, build_deck(name, header, cells, ramp))
    return measure(folder, ramp, limits), time.monotonic() - started


def run_all(jobs, work):
    """Results of name: callable on a thread pool, errors kept by name."""
    results, errors = {}, {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {pool.submit(call): name for name, call in work}
        for future in concurrent.futures.as_completed(futures):
            try:
                results[futures[future]] = future.result()
            except (LongrunError, budget.BudgetError, standin.StandinError, OSError) as error:
                errors[futures[future]] = str(error)
    return results, errors


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def report(names, results, errors, limits):
    """Table lines, one row per run, and whether every run passed."""
    head = (f"{'run':<24} {'ramp':>5} {'entry us':>8} {'held V':>12} {'op V':>12} "
            f"{'held-op mV':>10} {'least V':>12} {'greatest V':>12} {'time s':>7}")
    lines = [head, "-" * len(head)]
    misses, failed = 0, []
    for name in names:
        if name not in results:
            failed.append(f"{name}: {errors.get(name, 'no result')}")
            lines.append(f"{name:<24} FAILED")
            continue
        result, seconds = results[name]
        levels = []
        for key in ("held", "op", "least", "greatest"):
            verdict = in_band(result[key], limits)
            misses += verdict == "MISS"
            levels.append(f"{result[key]:.4f} {verdict:<4}")
        entry = "left" if result["entry"] is None else f"{result['entry'] * 1e6:.3f}"
        spent = "-" if seconds is None else f"{seconds:.0f}"
        reasons = failures(result)
        failed += [f"{name}: {reason}" for reason in reasons]
        lines.append(f"{name:<24} {time_text(result['ramp']):>5} {entry:>8} {levels[0]:>12} "
                     f"{levels[1]:>12} {result['diff_mv']:>+10.2f} {levels[2]:>12} "
                     f"{levels[3]:>12} {spent:>7}" + ("  FAIL" if reasons else ""))
    lines.append("")
    lines.append(f"{len(names)} runs, {len(failed)} failures, {misses} levels outside "
                 f"{limits['low']:.3f} V to {limits['high']:.3f} V, held level within "
                 f"{HELD_LIMIT * 1e3:.1f} mV of the operating point required")
    lines += [f"  {reason}" for reason in failed]
    return lines, not failed


def measure_only(folder, runs, limits):
    """Figures of run folders already written, without ngspice."""
    results, errors = {}, {}
    for name, _, ramp in runs:
        try:
            results[name] = (measure(folder / name, ramp, limits), None)
        except LongrunError as error:
            errors[name] = str(error)
    return results, errors


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="power-up, held level and 100 MHz toggling "
                                                 "of the link, stand-in diode cards")
    parser.add_argument("--cells", type=Path, help="netlists of link and its subcells in one file")
    parser.add_argument("--signoff", default="build/signoff/link", type=Path,
                        help="the sign-off's run folder, whose decks give the headers")
    parser.add_argument("--out", default="build/longrun", type=Path)
    parser.add_argument("--limits", default=LIMITS, type=Path)
    parser.add_argument("--corner", action="extend", nargs="+", metavar="NAME",
                        help="corner or sample decks of the sign-off; the nine corners by default")
    parser.add_argument("--ramp", help="VDD ramp of every run; by default 100n, and 10u "
                                       f"again at {' and '.join(LONG_RUNS)}")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--measure", action="store_true",
                        help="measure the run folders under --out, without ngspice")
    args = parser.parse_args(argv)

    started = time.monotonic()
    try:
        limits = standin.read_limits(args.limits)
        runs = plan(args.corner or budget.CORNERS, None if args.ramp is None
                    else parse_time(args.ramp))
        out = args.out.resolve()
        if args.measure:
            results, errors = measure_only(out, runs, limits)
        elif args.cells is None:
            raise LongrunError("--cells is needed for a run")
        else:
            out.mkdir(parents=True, exist_ok=True)
            cells = budget.read_text(args.cells)
            cards = budget.stand_in_cards(args.signoff, out)
            headers = {corner: budget.header(args.signoff, corner, cards)
                       for corner in dict.fromkeys(corner for _, corner, _ in runs)}
            results, errors = run_all(args.jobs, [
                (name, lambda name=name, corner=corner, ramp=ramp:
                 run_one(name, headers[corner], cells, ramp, out / name, limits))
                for name, corner, ramp in runs])
    except (LongrunError, budget.BudgetError, standin.StandinError, OSError) as error:
        print(f"longrun: {error}", file=sys.stderr)
        print("LONGRUN FAILED")
        return 1

    lines, passed = report([name for name, _, _ in runs], results, errors, limits)
    print("\n".join(lines))
    print(f"\n{len(runs)} runs on {max(1, args.jobs)} workers in "
          f"{time.monotonic() - started:.0f} s")
    if not passed:
        print("LONGRUN FAILED")
        return 1
    print("LONGRUN DONE")
    return 0


if __name__ == "__main__":
    sys.exit(main())
