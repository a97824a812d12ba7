#!/usr/bin/env python3
# ===========================================================================
# swing.py  Pad levels, edge swings and droop under PRBS7
# ===========================================================================

import math
import os
import re
import sys

# ---------------------------------------------------------------------------
# Bit timing shared with benches/link.sp
# ---------------------------------------------------------------------------

WAVES     = "link_waves.txt"
HELD      = "link_held.txt"
COLUMNS   = ["time", "v(pad)", "v(in)", "v(vdd)"]
START     = 20.0e-9
UNIT      = 5.0e-9
BITS      = 32
LEAD      = 0.1e-9
TOLERANCE = 0.2e-9


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------------------
# Waveform file
# ---------------------------------------------------------------------------

def read_waves(path, columns=COLUMNS, error=MeasureError):
    if not os.path.isfile(path):
        raise error(f"{path}: no such file")
    with open(path) as handle:
        lines = handle.read().split("\n")

    header = lines[0].split()
    if [name.lower() for name in header] != columns:
        raise error(f"{path}:1: columns {header}, expected {columns}")

    return [list(column) for column in zip(*read_rows(path, lines, len(columns), error))]


def read_held(path, name="held_v", what="held level", error=MeasureError):
    """Pad level of an operating point, with the plot that made it."""
    if not os.path.isfile(path):
        raise error(f"{path}: no such file, so no {what}")
    with open(path) as handle:
        lines = [line.strip() for line in handle.read().split("\n") if line.strip()]
    if len(lines) != 2:
        raise error(f"{path}: {len(lines)} lines, expected the plot and the {what}")
    plot = lines[0].split()
    if len(plot) != 2 or plot[0] != "plot" or not re.fullmatch(r"op\d+", plot[1]):
        raise error(f"{path}:1: '{lines[0]}' is not an operating point plot, "
                    f"so the operating point did not converge")
    label, _, value = lines[1].partition("=")
    if label.strip() != name:
        raise error(f"{path}:2: cannot read '{lines[1]}'")
    try:
        level = float(value)
    except ValueError:
        raise error(f"{path}:2: not a number in '{lines[1]}'") from None
    if not math.isfinite(level):
        raise error(f"{path}:2: not finite in '{lines[1]}'")
    return level


def read_rows(path, lines, width, error=MeasureError):
    """Rows of numbers after the header line, in time order."""
    # A file cut mid-row ends without a newline
    if lines[-1].strip():
        raise error(f"{path}:{len(lines)}: last row has no line end")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise error(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if len(values) != width or not all(math.isfinite(v) for v in values):
            raise error(f"{path}:{number}: bad row '{line.strip()}'")
        if rows and values[0] < rows[-1][0]:
            raise error(f"{path}:{number}: time runs backwards")
        rows.append(values)

    if len(rows) < 2:
        raise error(f"{path}: fewer than two rows")
    return rows


def value_at(times, values, when):
    low, high = 0, len(times) - 1
    if not times[low] <= when <= times[high]:
        raise MeasureError(f"time {when:.4e} s lies outside the file")
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= when:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    if span == 0:
        return values[high]
    share = (when - times[low]) / span
    return values[low] + share * (values[high] - values[low])


# ---------------------------------------------------------------------------
# Data edges on the bit grid
# ---------------------------------------------------------------------------

def input_edges(times, data, supply):
    edges = []
    above = data[0] > 0.5 * supply[0]
    for i in range(1, len(times)):
        now = data[i] > 0.5 * supply[i]
        if now != above:
            before = data[i - 1] - 0.5 * supply[i - 1]
            after = data[i] - 0.5 * supply[i]
            share = before / (before - after)
            edges.append(times[i - 1] + share * (times[i] - times[i - 1]))
            above = now
    return edges


def check_lead(times, data, supply, edges):
    """The input is high from the operating point until the data start."""
    if supply[0] <= 0 or data[0] < 0.5 * supply[0]:
        raise MeasureError("the input is not high at the operating point")
    early = [edge for edge in edges if edge < START - TOLERANCE]
    if early:
        found = ", ".join(f"{edge:.4e} s" for edge in early)
        raise MeasureError(f"the input is not high from the operating point to {START:.4e} s "
                           f"(edges before the data: {found})")


def check_grid(edges):
    if not edges:
        raise MeasureError("the input never toggles")
    boundaries = set()
    for edge in edges:
        index = round((edge - START) / UNIT)
        offset = edge - (START + index * UNIT)
        if abs(offset) > TOLERANCE:
            raise MeasureError(f"input edge at {edge:.4e} s is {offset * 1e9:+.3f} ns off the bit grid")
        if index < 0 or index in boundaries:
            raise MeasureError(f"input edge at {edge:.4e} s before the data or twice in one bit")
        boundaries.add(index)


# ---------------------------------------------------------------------------
# Settled levels, edge swings and droop
# ---------------------------------------------------------------------------

def measure(times, pad, data, supply, held):
    end = START + BITS * UNIT
    if times[0] != 0:
        raise MeasureError(f"file starts at {times[0]:.4e} s, not at the operating point")
    if times[-1] < end - 1e-12:
        bits = max(0, math.floor((times[-1] - START) / UNIT))
        raise MeasureError(f"file ends at {times[-1]:.4e} s, {bits} of {BITS} bits")

    # Input high from the operating point, then a low first bit
    edges = input_edges(times, data, supply)
    check_lead(times, data, supply, edges)
    first = START + 0.5 * UNIT
    if value_at(times, data, first) > 0.5 * value_at(times, supply, first):
        raise MeasureError("the input is not low on the first data bit")
    check_grid(edges)

    high_levels = []
    low_levels = []
    pattern = []
    ends = []
    for k in range(BITS):
        middle = START + (k + 0.5) * UNIT
        sample = START + (k + 1) * UNIT - LEAD
        low = value_at(times, data, middle) < 0.5 * value_at(times, supply, middle)
        level = value_at(times, pad, sample)
        pattern.append(low)
        ends.append(level)
        (high_levels if low else low_levels).append((k, level))

    if not high_levels or not low_levels:
        raise MeasureError("the input never toggles within the data bits")

    # Longest run of pad-high bits, the earliest one on a tie
    best_start, best_length, k = 0, 0, 0
    while k < BITS:
        if pattern[k]:
            first = k
            while k < BITS and pattern[k]:
                k += 1
            if k - first > best_length:
                best_start, best_length = first, k - first
        else:
            k += 1
    if best_length < 2:
        raise MeasureError("no run of two or more pad-high bits for the droop")

    levels = dict(high_levels)
    droop = levels[best_start + best_length - 1] - levels[best_start]
    settled = [held] + [level for _, level in high_levels]
    lead = value_at(times, pad, START - LEAD)
    return {
        "held_v":           f"{held:.5f}",
        "swing_min_v":      f"{min(settled):.5f}",
        "swing_max_v":      f"{max(settled):.5f}",
        "swing_edge_min_v": f"{min(edge_swings(pattern, ends, lead)):.5f}",
        "droop_mv":         f"{droop * 1e3:.3f}",
        "levels_low_max_v": f"{max(level for _, level in low_levels):.5f}",
    }


def edge_swings(pattern, ends, lead):
    """Swing of every edge, the level at the end of its bit less that at the
    end of the bit before, taken positive in the sense of the edge.

    The lead, with the input high, is the bit before the first one."""
    swings = []
    before, was_high = lead, False
    for pad_high, level in zip(pattern, ends):
        if pad_high != was_high:
            swings.append(level - before if pad_high else before - level)
        before, was_high = level, pad_high
    if not swings:
        raise MeasureError("no edge at the bond node within the data bits")
    return swings


def measure_folder(folder):
    """Figures of one run folder, from its waves and its held level."""
    held = read_held(os.path.join(folder, HELD))
    return measure(*read_waves(os.path.join(folder, WAVES)), held)


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("swing.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures = measure_folder(folder)
    except MeasureError as error:
        print(f"swing.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
