#!/usr/bin/env python3
# ===========================================================================
# levelup.py  Edge delays of the level-up shifter bench
# ===========================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from delay import DelayError, edge_delays, worst  # noqa: E402

# ---------------------------------------------------------------------------
# Waveform file of benches/levelup.sp
# ---------------------------------------------------------------------------

WAVES     = "levelup_waves.txt"
COLUMNS   = ["time", "v(in)", "v(out1)", "v(out2)", "v(out3)", "v(vdd)"]
THRESHOLD = 0.27
EDGES     = 1


def read_waves(path):
    if not os.path.isfile(path):
        raise DelayError(f"{path}: no such file")
    with open(path) as handle:
        lines = handle.read().split("\n")
    header = lines[0].split()
    if [name.lower() for name in header] != COLUMNS:
        raise DelayError(f"{path}:1: columns {header}, expected {COLUMNS}")
    if lines[-1].strip():
        raise DelayError(f"{path}:{len(lines)}: last row has no line end")
    columns = [[] for _ in COLUMNS]
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(COLUMNS):
            raise DelayError(f"{path}:{number}: {len(fields)} fields")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise DelayError(f"{path}:{number}: not a number") from None
        for column, value in zip(columns, values):
            column.append(value)
    return columns


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def figures(columns):
    time, vin, *outputs, vdd = columns
    half = vdd[-1] / 2
    result = {}
    for index, vout in enumerate(outputs, start=1):
        delays = edge_delays(time, vin, vout, THRESHOLD, half, inverting=True)
        for sense in ("rise", "fall"):
            if len(delays[sense]) != EDGES:
                raise DelayError(f"v{index}: {len(delays[sense])} {sense} "
                                 f"edges, expected {EDGES}")
            result[f"v{index}_{sense}_ns"] = worst(delays[sense]) * 1e9
    return result


def main(argv=None):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        result = figures(read_waves(os.path.join(folder, WAVES)))
    except DelayError as error:
        print(f"levelup: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
