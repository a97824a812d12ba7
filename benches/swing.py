#!/usr/bin/env python3
# ===========================================================================
# swing.py  Settled pad levels and droop of the link bench
# ===========================================================================

import math
import os
import sys

# ---------------------------------------------------------------------------
# Bit timing shared with benches/link.sp
# ---------------------------------------------------------------------------

WAVES        = "link_waves.txt"
COLUMNS      = ["time", "v(pad)", "v(in)", "v(vdd)"]
WINDOW_START = 1.1e-6
START        = 2.0e-6
UNIT         = 5.0e-9
BITS         = 32
LEAD         = 0.1e-9
TOLERANCE    = 0.2e-9


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------------------
# Waveform file
# ---------------------------------------------------------------------------

def read_waves(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = handle.read().split("\n")

    header = lines[0].split()
    if [name.lower() for name in header] != COLUMNS:
        raise MeasureError(f"{path}:1: columns {header}, expected {COLUMNS}")

    return [list(column) for column in zip(*read_rows(path, lines, len(COLUMNS)))]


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


def check_window(edges):
    """The input edges of the data bits, after the one edge of the window."""
    early = [edge for edge in edges if edge < START - TOLERANCE]
    if len(early) != 1 or abs(early[0] - WINDOW_START) > TOLERANCE:
        found = ", ".join(f"{edge:.4e} s" for edge in early) or "none"
        raise MeasureError(f"the input is not high through the window from {WINDOW_START:.4e} s "
                           f"to {START:.4e} s (edges before the data: {found})")
    return edges[1:]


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
# Settled levels and droop
# ---------------------------------------------------------------------------

def measure(times, pad, data, supply):
    end = START + BITS * UNIT
    before = WINDOW_START - LEAD
    if times[0] > before:
        raise MeasureError(f"file starts at {times[0]:.4e} s, after the power-up sample")
    if times[-1] < end - 1e-12:
        bits = max(0, math.floor((times[-1] - START) / UNIT))
        raise MeasureError(f"file ends at {times[-1]:.4e} s, {bits} of {BITS} bits")

    # Power-up sample, the long high input, then a low first bit
    if value_at(times, data, before) > 0.5 * value_at(times, supply, before):
        raise MeasureError("the input is not low at the end of the power-up hold")
    edges = check_window(input_edges(times, data, supply))
    first = START + 0.5 * UNIT
    if value_at(times, data, first) > 0.5 * value_at(times, supply, first):
        raise MeasureError("the input is not low on the first data bit")
    check_grid(edges)
    powerup = value_at(times, pad, before)

    high_levels = []
    low_levels = []
    pattern = []
    for k in range(BITS):
        middle = START + (k + 0.5) * UNIT
        sample = START + (k + 1) * UNIT - LEAD
        low = value_at(times, data, middle) < 0.5 * value_at(times, supply, middle)
        level = value_at(times, pad, sample)
        pattern.append(low)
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
    settled = [powerup] + [level for _, level in high_levels]
    return {
        "powerup_v":        f"{powerup:.5f}",
        "swing_min_v":      f"{min(settled):.5f}",
        "swing_max_v":      f"{max(settled):.5f}",
        "droop_mv":         f"{droop * 1e3:.3f}",
        "levels_low_max_v": f"{max(level for _, level in low_levels):.5f}",
    }


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("swing.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures = measure(*read_waves(os.path.join(folder, WAVES)))
    except MeasureError as error:
        print(f"swing.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
