#!/usr/bin/env python3
# ===========================================================================
# sizing.py  Open-loop sizing figures of the baseline shifter
# ===========================================================================

import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "study"))
import budget  # noqa: E402

SWING = 0.6
STEP  = 0.01


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def m16_deck(head, width):
    """M16 alone, gate at VSS, drain swept over the swing."""
    return ("m16  drain current over the swing\n" + head + f"""
vdd    VDD    0  {{vdd}}
vdrain drain  0  0
xm16   drain  0  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w={width}  l=0.35
.dc vdrain 0 {SWING} {STEP}
.control
run
wrdata m16_current.txt i(vdrain)
.endc
.end
""")


def pad_deck(head, pad, width, outputs):
    """The padload testbench on the given sigpad netlist, with M16 and M17 off."""
    body = budget.read_text(ROOT / "benches" / "padload.sp").split("\n", 1)[1]
    if outputs:
        line = "xpad   pad  core  VDD  VSS  sigpad"
        added = (f"\nxm16   pad  VDD   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w={width}  l=0.35"
                 f"\nxm17   pad  VSS   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w={outputs}  l=0.35")
        body = budget.replace_once(body, line, line + added, "padload.sp")
    return "padload  charge over swing at the bond node\n" + head + budget.read_text(pad) + "\n" + body


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def average_current(path):
    """Mean of the M16 current over drain voltage, and the mean over time."""
    rows = []
    for number, line in enumerate(budget.read_text(path).split("\n"), start=1):
        if line.strip():
            try:
                row = [float(field) for field in line.split()]
            except ValueError:
                raise budget.BudgetError(f"{path}:{number}: cannot read '{line.strip()}'") from None
            if len(row) != 2 or not all(math.isfinite(value) for value in row):
                raise budget.BudgetError(f"{path}:{number}: bad row '{line.strip()}'")
            if rows and row[0] <= rows[-1][0]:
                raise budget.BudgetError(f"{path}:{number}: drain voltage does not rise")
            rows.append(row)
    volts = [row[0] for row in rows]
    amps = [row[1] for row in rows]
    if len(rows) < 2 or abs(volts[0]) > STEP / 2 or abs(volts[-1] - SWING) > STEP / 2:
        raise budget.BudgetError(f"{path}: sweep does not run from 0 to {SWING} V")
    if min(amps) <= 0:
        raise budget.BudgetError(f"{path}: M16 current not into the pad")
    area = sum((volts[i] - volts[i - 1]) * (amps[i] + amps[i - 1]) / 2 for i in range(1, len(rows)))
    inverse = sum((volts[i] - volts[i - 1]) * (1 / amps[i] + 1 / amps[i - 1]) / 2
                  for i in range(1, len(rows)))
    return area / SWING, SWING / inverse, amps[0], amps[-1]


def read_load(text, where):
    """Pad charge over the swing, in farads, from the padload log."""
    load = budget.printed(text, ["load_ff"], where)["load_ff"] * 1e-15
    if load <= 0:
        raise budget.BudgetError(f"{where}: pad load {load * 1e15:g} fF is not positive")
    return load


def charge_time(load, mean, charge_ns):
    """Charge time for the swing by V = I*T/C, or the one given."""
    return SWING * load / mean if charge_ns is None else charge_ns * 1e-9


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="open-loop sizing figures at tt")
    parser.add_argument("--signoff", default="build/signoff/link", type=Path)
    parser.add_argument("--pad", default=ROOT / "build" / "netlist" / "sigpad.spice", type=Path)
    parser.add_argument("--out", default="build/baseline/sizing", type=Path)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--width", type=float, default=7.5, help="M16 width in um")
    parser.add_argument("--m17-width", type=float, default=0,
                        help="M17 width in um, to count M16 and M17 in the load, else the pad alone")
    parser.add_argument("--charge-ns", type=float, default=None,
                        help="charge time for the predicted swing, else the one for 0.6 V")
    args = parser.parse_args()

    try:
        if args.width <= 0 or args.m17_width < 0:
            raise budget.BudgetError(f"widths {args.width:g} and {args.m17_width:g} um, "
                                     f"M16 must be positive and M17 not negative")
        if args.charge_ns is not None and args.charge_ns <= 0:
            raise budget.BudgetError(f"charge time {args.charge_ns:g} ns is not positive")
        out = args.out.resolve()
        out.mkdir(parents=True, exist_ok=True)
        cards = budget.stand_in_cards(args.signoff, out)
        head = budget.header(args.signoff, args.corner, cards)

        budget.run_deck(out / "m16", m16_deck(head, args.width))
        mean_v, mean_t, at_zero, at_swing = average_current(out / "m16" / "m16_current.txt")

        text = budget.run_deck(out / "pad", pad_deck(head, args.pad.resolve(), args.width, args.m17_width))
        load = read_load(text, out / "pad" / "run.log")
        charge = charge_time(load, mean_v, args.charge_ns)
    except (budget.BudgetError, OSError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1

    print(f"corner = {args.corner}")
    print(f"m16_width_um = {args.width:g}")
    print(f"i_m16_at_0v_ua = {at_zero * 1e6:.2f}")
    print(f"i_m16_at_0v6_ua = {at_swing * 1e6:.2f}")
    print(f"i_m16_mean_over_v_ua = {mean_v * 1e6:.2f}")
    print(f"i_m16_mean_over_t_ua = {mean_t * 1e6:.2f}")
    print(f"c_pad_ff = {load * 1e15:.2f}")
    print(f"load_with_m16_m17 = {'yes' if args.m17_width else 'no'}")
    print(f"t_charge_ns = {charge * 1e9:.4f}")
    print(f"v_swing_predicted_v = {mean_v * charge / load:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
