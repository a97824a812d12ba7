#!/usr/bin/env python3
# ===========================================================================
# static.py  Static VDD current of the link at one corner
# ===========================================================================

import argparse
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "study"))
import budget   # noqa: E402
import leakage  # noqa: E402
import power    # noqa: E402
import standin  # noqa: E402

# ---------------------------------------------------------------------------
# Waveform file of benches/static.sp
# ---------------------------------------------------------------------------

BENCH   = ROOT / "benches" / "static.sp"
WAVES   = "static_waves.txt"
COLUMNS = ["time", "i(vdhigh)", "i(vdlow)", "v(padhigh)", "v(padlow)", "v(vddhigh)"]
STATES  = ["high", "low"]
WRDATA  = "wrdata static_waves.txt"

# The bond node high must sit well inside the supply, and low near VSS,
# as shares of VDD
HIGH_STATE = (0.3, 0.7)
LOW_STATE  = 0.1

# Averages 50 us apart must agree within a share of the current plus a floor,
# and the pad within a fixed step
EARLY    = (40e-6, 50e-6)
LATE     = (90e-6, 100e-6)
RELATIVE = 0.01
FLOOR    = 1e-9
PAD_MOVE = 1e-3


class StaticError(Exception):
    pass


def read_waves(path):
    """Columns of the wave file by name, the group columns after the bench's own."""
    if not os.path.isfile(path):
        raise StaticError(f"{path}: no such file")
    with open(path) as handle:
        lines = handle.read().split("\n")
    header = [name.lower() for name in lines[0].split()]
    if header[:len(COLUMNS)] != COLUMNS:
        raise StaticError(f"{path}:1: columns {lines[0].split()}, expected {COLUMNS} first")
    if len(set(header)) != len(header):
        raise StaticError(f"{path}:1: a column name is repeated")
    extra = header[len(COLUMNS):]
    pairs = [(extra[k], extra[k + 1]) for k in range(0, len(extra) - 1, 2)]
    if len(extra) % 2 or any(not high.startswith("high_") or low != "low_" + high[5:]
                             for high, low in pairs):
        raise StaticError(f"{path}:1: group columns {extra} are not pairs high_NAME low_NAME")
    if lines[-1].strip():
        raise StaticError(f"{path}:{len(lines)}: last row has no line end")

    columns = [[] for _ in header]
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise StaticError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise StaticError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise StaticError(f"{path}:{number}: not a finite number")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2:
        raise StaticError(f"{path}: fewer than two rows")
    return dict(zip(header, columns))


# ---------------------------------------------------------------------------
# Averages, states and the settling test
# ---------------------------------------------------------------------------

def window(time, values, span):
    try:
        return leakage.average(time, values, span)
    except leakage.LeakageError as error:
        raise StaticError(str(error)) from None


def settled(name, time, values, sign=1.0):
    """Late window average of a current, once it agrees with the early one."""
    early = sign * window(time, values, EARLY)
    late = sign * window(time, values, LATE)
    tolerance = RELATIVE * max(abs(early), abs(late)) + FLOOR
    if abs(late - early) > tolerance:
        raise StaticError(f"{name}: current still moving, {early * 1e6:.4f} uA then "
                          f"{late * 1e6:.4f} uA, tolerance {tolerance * 1e6:.4f} uA")
    return early, late


def pad_level(state, time, values, vdd):
    early = window(time, values, EARLY)
    late = window(time, values, LATE)
    low, high = (HIGH_STATE[0] * vdd, HIGH_STATE[1] * vdd) if state == "high" \
        else (-LOW_STATE * vdd, LOW_STATE * vdd)
    if not low <= late <= high:
        raise StaticError(f"bond node {state}: pad at {late:.3f} V, expected "
                          f"{low:.3f} V to {high:.3f} V")
    if abs(late - early) > PAD_MOVE:
        raise StaticError(f"bond node {state}: pad still moving, {early:.4f} V then "
                          f"{late:.4f} V, tolerance {PAD_MOVE * 1e3:.1f} mV")
    return late


def figures(waves):
    time = waves["time"]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise StaticError("time does not increase")
    vdd = waves["v(vddhigh)"][-1]
    if vdd <= 0:
        raise StaticError(f"supply at {vdd:.3f} V at the end of the run")

    pads = {state: pad_level(state, time, waves[f"v(pad{state})"], vdd) for state in STATES}
    # A source delivering current reads negative in ngspice
    currents = {state: settled(f"bond node {state}", time, waves[f"i(vd{state})"], sign=-1.0)
                for state in STATES}
    result = {f"static_{state}_ua": currents[state][1] * 1e6 for state in STATES}
    result.update({f"pad_{state}_v": pads[state] for state in STATES})
    result.update({f"static_{state}_early_ua": currents[state][0] * 1e6 for state in STATES})
    rest = {state: currents[state][1] for state in STATES}

    groups = [name[5:] for name in waves if name.startswith("high_")]
    for name in groups:
        for state in STATES:
            _, late = settled(f"group {name}, bond node {state}", time, waves[f"{state}_{name}"])
            rest[state] -= late
            result[f"{name}_{state}_ua"] = late * 1e6
    if groups:
        for state in STATES:
            result[f"rest_{state}_ua"] = rest[state] * 1e6
    return result


def measure(path):
    return figures(read_waves(path))


# ---------------------------------------------------------------------------
# Deck of one corner
# ---------------------------------------------------------------------------

def parse_groups(texts):
    groups = []
    for text in texts:
        name, _, items = text.partition("=")
        if not re.fullmatch(r"[a-z][a-z0-9_]*", name) or not items or "" in items.split(","):
            raise StaticError(f"group '{text}' is not NAME=item,item with a lower-case name")
        if name == "rest" or name in [known for known, _ in groups]:
            raise StaticError(f"group name '{name}' is taken")
        groups.append((name, items.split(",")))
    return groups


def subcircuit(cells, name):
    """Lines of one subcircuit of the cells file."""
    lines, inside = [], False
    for line in cells.split("\n"):
        if re.match(rf"\s*\.subckt\s+{name}\b", line, re.IGNORECASE):
            inside = True
        elif inside and re.match(r"\s*\.ends", line, re.IGNORECASE):
            return lines
        elif inside:
            lines.append(line)
    raise StaticError(f"no subcircuit {name} in the cells file")


def drive_instance(cells):
    """Instance name of lsdown inside link."""
    found = [line.split()[0] for line in subcircuit(cells, "link")
             if line.split() and line.split()[0][0] in "Xx"
             and [field for field in line.split() if "=" not in field][-1].lower() == "lsdown"]
    if len(found) != 1:
        raise StaticError(f"{len(found)} instances of lsdown in link, expected 1")
    return found[0].lower()


def check_items(cells, groups):
    """Every group item names a device of lsdown, or a net on one of its terminals."""
    names, nets = set(), set()
    for line in subcircuit(cells, "lsdown"):
        fields = line.split()
        if fields and fields[0][0] in "Xx":
            names.add(fields[0].lower())
            nets.update(fields[1:5] if "fet" in line else fields[1:3])
    for name, items in groups:
        for item in items:
            if (item[1:] not in nets) if item.startswith(":") else (item.lower() not in names):
                raise StaticError(f"group {name}: '{item}' matches no device of lsdown")


def build_deck(corner, header, cells, groups):
    """The corner header, the cells and the bench, each group fed from VDD on its own."""
    body = BENCH.read_text().split("\n", 1)[1]
    used = []
    if groups:
        check_items(cells, groups)
        instance = drive_instance(cells)
        cells, used = power.split_supply(cells, [f"{name}={','.join(items)}"
                                                 for name, items in groups])
        lines = [line for line in body.split("\n") if line.startswith(WRDATA)]
        if len(lines) != 1:
            raise StaticError(f"{len(lines)} lines '{WRDATA}' in {BENCH}, expected 1")
        aliases = [f"let {state}_{name} = i(v.x{state}.{instance}.vsplit_{name})"
                   for name in used for state in STATES]
        vectors = " ".join(f"{state}_{name}" for name in used for state in STATES)
        body = body.replace(lines[0], "\n".join(aliases + [f"{lines[0]} {vectors}"]))
    deck = f"static {corner}\n" + header + cells + "\n" + body
    return deck, used


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="static VDD current of the link at one corner")
    parser.add_argument("--cells", type=Path, help="netlists of link, lsdown and sigpad in one file")
    parser.add_argument("--signoff", default="build/signoff/link", type=Path,
                        help="the sign-off's run folder, whose corner decks give the header")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="build/static", type=Path)
    parser.add_argument("--group", action="append", default=[],
                        help="NAME=item,item, an instance or :net of lsdown, repeatable")
    parser.add_argument("--waves", type=Path, help="measure this wave file, without a run")
    args = parser.parse_args(argv)

    try:
        groups = parse_groups(args.group)
        if args.waves:
            if groups:
                raise StaticError("--group has no effect with --waves, whose columns name the groups")
            path = args.waves
        elif args.cells is None:
            raise StaticError("--cells is needed for a run")
        else:
            out = args.out.resolve()
            out.mkdir(parents=True, exist_ok=True)
            path = out / WAVES
            path.unlink(missing_ok=True)
            cards = budget.stand_in_cards(args.signoff, out)
            header = budget.header(args.signoff, args.corner, cards)
            deck, used = build_deck(args.corner, header, args.cells.read_text(), groups)
            for name, _ in groups:
                if name not in used:
                    print(f"static: group {name} has no device with a VDD terminal, so its "
                          f"current is counted in the groups that feed it", file=sys.stderr)
            budget.run_deck(out, deck)
        result = measure(path)
    except (StaticError, budget.BudgetError, standin.StandinError, OSError) as error:
        print(f"static: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
