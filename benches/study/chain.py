#!/usr/bin/env python3
# ===========================================================================
# chain.py  Enable chain delay and charge pulse of lsdown
# ===========================================================================

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "study"))
sys.path.insert(0, str(ROOT / "benches" / "study" / "baseline"))
import budget  # noqa: E402
import levels  # noqa: E402
import swing   # noqa: E402

NETS = ["inb", "en", "pulse", "g16"]


# ---------------------------------------------------------------------------
# Edges and widths
# ---------------------------------------------------------------------------

def edges(times, values, supply, rising):
    """Crossings of half the supply in the data bits, in one direction."""
    found = []
    for i in range(1, len(times)):
        if times[i] < swing.START:
            continue
        level = 0.5 * supply[i]
        a, b = values[i - 1] - level, values[i] - level
        if (a < 0 <= b) if rising else (a > 0 >= b):
            found.append(times[i - 1] + a / (a - b) * (times[i] - times[i - 1]))
    return found


def delays(starts, ends, limit):
    """Time from each start to the first end after it, within limit."""
    result = []
    for start in starts:
        later = [end - start for end in ends if 0 < end - start <= limit]
        if later:
            result.append(min(later))
    return result


def widths(times, values, supply, high):
    """Widths of the pulses of one polarity that start and end in the data."""
    starts = edges(times, values, supply, rising=high)
    ends = edges(times, values, supply, rising=not high)
    return delays(starts, ends, 2 * swing.UNIT * swing.BITS)


def spread(name, values):
    if not values:
        raise budget.BudgetError(f"no {name} in the run")
    mean = sum(values) / len(values)
    return f"{name} = {mean * 1e9:.3f}  ({min(values) * 1e9:.3f} to {max(values) * 1e9:.3f}, {len(values)} edges)"


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main():
    parser = budget.corner_parser("enable chain delay and charge pulse of lsdown",
                                  "netlists of link and its subcells, schematic or extracted",
                                  "build/chain")
    args = parser.parse_args()

    try:
        text = budget.read_text(args.cells)
        # A flat extracted link names the nets of lsdown xdrv_NET
        scope = "xdut.xdrv." if ".subckt lsdown" in text.lower() else "xdut.xdrv_"
        probes = [scope + net for net in NETS]
        out = args.out.resolve()
        out.mkdir(parents=True, exist_ok=True)
        cards = budget.stand_in_cards(args.signoff, out)
        deck = f"chain {args.corner}\n" + budget.header(args.signoff, args.corner, cards) + \
            text + "\n" + budget.bench_body(probes)
        budget.run_deck(out, deck)

        times, pad, data, supply = swing.read_waves(out / swing.WAVES)
        held = swing.read_held(out / swing.HELD)
        figures = swing.measure(times, pad, data, supply, held)
        ptimes, waves = budget.read_probes(out / "probe_waves.txt", probes)
        psupply = [swing.value_at(times, supply, t) for t in ptimes]
        inb, en, pulse, g16 = (waves[probe] for probe in probes)
    except (budget.BudgetError, swing.MeasureError, OSError) as error:
        print(f"chain.py: {error}", file=sys.stderr)
        return 1

    inb_up = edges(ptimes, inb, psupply, rising=True)
    inb_down = edges(ptimes, inb, psupply, rising=False)
    en_down = edges(ptimes, en, psupply, rising=False)
    en_up = edges(ptimes, en, psupply, rising=True)
    limit = 4 * swing.UNIT

    try:
        rows = [
            spread("chain_fall_ns", delays(inb_up, en_down, limit)),
            spread("chain_rearm_ns", delays(inb_down, en_up, limit)),
            spread("pulse_ns", widths(ptimes, pulse, psupply, high=True)),
            spread("g16_low_ns", levels.gate_pulses(ptimes, g16, psupply)),
        ]
    except budget.BudgetError as error:
        print(f"chain.py: {error}", file=sys.stderr)
        return 1

    # Falling inputs that a pulse follows, against every falling input
    missed = len(inb_up) - len(delays(inb_up, edges(ptimes, pulse, psupply, rising=True), 1e-9))
    for row in rows:
        print(row)
    print(f"falling inputs without a pulse = {missed} of {len(inb_up)}")
    for name in ("held_v", "swing_min_v", "swing_max_v", "levels_low_max_v"):
        print(f"{name} = {float(figures[name]):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
