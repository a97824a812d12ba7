#!/usr/bin/env python3
# ===========================================================================
# levels.py  Pad levels and charge pulses of baseline run folders
# ===========================================================================

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "study"))
import budget  # noqa: E402
import swing   # noqa: E402

LOW  = 0.540
HIGH = 0.660


# ---------------------------------------------------------------------------
# One run folder
# ---------------------------------------------------------------------------

def gate_pulses(times, gate, supply):
    """Widths of the M16 gate pulses below half the supply, in the data bits."""
    widths = []
    start = None
    for i in range(1, len(times)):
        if times[i] < swing.START:
            continue
        level = 0.5 * supply[i]
        if gate[i - 1] >= level > gate[i]:
            start = budget.crossing(times, gate, level, times[i - 1], times[i], rising=False)
        elif gate[i - 1] < level <= gate[i] and start is not None:
            widths.append(budget.crossing(times, gate, level, times[i - 1], times[i]) - start)
            start = None
    return widths


def read_run(folder, probe):
    times, pad, data, supply = swing.read_waves(folder / swing.WAVES)
    held = swing.read_held(folder / swing.HELD)
    figures = swing.measure(times, pad, data, supply, held)
    ptimes, waves = budget.read_probes(folder / "probe_waves.txt", [probe, probe])
    psupply = [swing.value_at(times, supply, t) for t in ptimes]
    widths = gate_pulses(ptimes, waves[probe], psupply)
    if not widths:
        raise budget.BudgetError(f"{folder}: no pulse on {probe}")

    # High level of each bit that opens on a falling input over a low pad
    charged = []
    for k in range(1, swing.BITS):
        start = swing.START + k * swing.UNIT
        middle = start + swing.UNIT / 2
        before = middle - swing.UNIT
        if swing.value_at(times, data, middle) > 0.5 * swing.value_at(times, supply, middle):
            continue
        if swing.value_at(times, data, before) < 0.5 * swing.value_at(times, supply, before):
            continue
        if swing.value_at(times, pad, start - swing.LEAD) > 0.2:
            continue
        charged.append(swing.value_at(times, pad, start + swing.UNIT - swing.LEAD))
    if not charged:
        raise budget.BudgetError(f"{folder}: no bit charged from a low pad")
    figures = {name: float(value) for name, value in figures.items()}
    figures["charged_v"] = sum(charged) / len(charged)
    figures["pulse_ns"] = sum(widths) / len(widths) * 1e9
    return figures


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="pad levels of baseline run folders")
    parser.add_argument("out", type=Path, help="budget.py output folder")
    parser.add_argument("--corners", required=True)
    parser.add_argument("--probe", default="xdut.xdrv.g16")
    args = parser.parse_args()

    names = args.corners.split(",")
    rows = {}
    try:
        for name in names:
            rows[name] = read_run(args.out / name, args.probe)
    except (budget.BudgetError, swing.MeasureError, OSError) as error:
        print(f"levels: {error}", file=sys.stderr)
        return 1

    print(f"{'run':<13} {'held':>8} {'least':>7} {'great':>7} {'charged':>7} "
          f"{'low max':>7} {'droop mV':>8} {'pulse ns':>8} {'band':>5}")
    for name in names:
        row = rows[name]
        inside = LOW <= row["swing_min_v"] and row["swing_max_v"] <= HIGH
        print(f"{name:<13} {row['held_v']:8.4f} {row['swing_min_v']:7.4f} "
              f"{row['swing_max_v']:7.4f} {row['charged_v']:7.4f} "
              f"{row['levels_low_max_v']:7.4f} {row['droop_mv']:8.2f} "
              f"{row['pulse_ns']:8.3f} {'in' if inside else 'out':>5}")

    least = min(row["swing_min_v"] for row in rows.values())
    great = max(row["swing_max_v"] for row in rows.values())
    charged = [row["charged_v"] for row in rows.values()]
    print(f"spread of the least and greatest levels: {least:.4f} to {great:.4f} V, "
          f"{(least - LOW) * 1e3:+.1f} mV and {(great - HIGH) * 1e3:+.1f} mV against "
          f"the band {LOW:.3f} to {HIGH:.3f} V")
    print(f"spread of the charged level: {min(charged):.4f} to {max(charged):.4f} V")
    print(f"runs inside the band: {sum(1 for row in rows.values() if LOW <= row['swing_min_v'] and row['swing_max_v'] <= HIGH)} of {len(rows)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
