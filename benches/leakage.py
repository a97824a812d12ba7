#!/usr/bin/env python3
# ===========================================================================
# leakage.py  Settled supply current of the leakage bench
# ===========================================================================

import math
import os
import sys

# ---------------------------------------------------------------------------
# Waveform file of benches/leakage.sp
# ---------------------------------------------------------------------------

WAVES   = "leakage_waves.txt"
CELLS   = ["v1_low", "v1_high", "v2_low", "v2_high", "v3_low", "v3_high"]
COLUMNS = ["time", "i(vd1l)", "i(vd1h)", "i(vd2l)", "i(vd2h)", "i(vd3l)",
           "i(vd3h)", "v(out1l)", "v(out1h)", "v(out2l)", "v(out2h)",
           "v(out3l)", "v(out3h)", "v(vdd1l)"]

# Every cell inverts, so a low input must end with the output at VDD
STATE = 0.1

# Averages 100 us apart must agree within a share of the current plus a floor
# near the gmin current of a node at VDD
EARLY    = (90e-6, 100e-6)
LATE     = (190e-6, 200e-6)
RELATIVE = 0.05
FLOOR    = 0.1e-9


class LeakageError(Exception):
    pass


def read_waves(path):
    if not os.path.isfile(path):
        raise LeakageError(f"{path}: no such file")
    with open(path) as handle:
        lines = handle.read().split("\n")
    header = lines[0].split()
    if [name.lower() for name in header] != COLUMNS:
        raise LeakageError(f"{path}:1: columns {header}, expected {COLUMNS}")
    if lines[-1].strip():
        raise LeakageError(f"{path}:{len(lines)}: last row has no line end")
    columns = [[] for _ in COLUMNS]
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(COLUMNS):
            raise LeakageError(f"{path}:{number}: {len(fields)} fields")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise LeakageError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise LeakageError(f"{path}:{number}: not a finite number")
        for column, value in zip(columns, values):
            column.append(value)
    return columns


# ---------------------------------------------------------------------------
# Averages and the settling test
# ---------------------------------------------------------------------------

def average(time, values, window):
    start, stop = window
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise LeakageError(f"run from {time[0]:g} to {time[-1]:g} s does not "
                           f"cover {start:g} to {stop:g} s")
    total = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], stop)
        if right <= left:
            continue
        span = time[index] - time[index - 1]

        def at(moment):
            share = (moment - time[index - 1]) / span
            return values[index - 1] + share * (values[index] - values[index - 1])

        total += (at(left) + at(right)) / 2 * (right - left)
    return total / (stop - start)


def settled(name, early, late):
    if abs(late - early) > RELATIVE * max(abs(early), abs(late)) + FLOOR:
        raise LeakageError(f"{name}: current still moving, {early * 1e9:.4g} nA "
                           f"then {late * 1e9:.4g} nA")


def figures(columns):
    time = columns[0]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise LeakageError("time does not increase")
    vdd = columns[-1][-1]
    for name, output in zip(CELLS, columns[7:13]):
        want = vdd if name.endswith("low") else 0.0
        if abs(output[-1] - want) > STATE * vdd:
            raise LeakageError(f"{name}: output at {output[-1]:.3f} V, expected "
                               f"{want:.3f} V")
    result = {}
    for name, current in zip(CELLS, columns[1:7]):
        # A source delivering current reads negative in ngspice
        early = -average(time, current, EARLY)
        late = -average(time, current, LATE)
        settled(name, early, late)
        result[f"{name}_na"] = late * 1e9
    return result


def main(argv=None):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        result = figures(read_waves(os.path.join(folder, WAVES)))
    except LeakageError as error:
        print(f"leakage: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
