#!/usr/bin/env python3
# ===========================================================================
# power.py  Power study of the link against a tapered driver
# ===========================================================================

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "study"))
import budget   # noqa: E402
import standin  # noqa: E402

FIGURES = ("p_link_uw", "p_ref_uw", "saving_pct")


# ---------------------------------------------------------------------------
# Supply split of lsdown
# ---------------------------------------------------------------------------

def split_supply(cells, groups):
    """Feed the chosen devices of lsdown from VDD through sources of their own.

    A group is NAME=item,item: instance names, or net names prefixed by a
    colon, which take every device with a terminal on one of those nets."""
    parsed = []
    for text in groups:
        name, _, items = text.partition("=")
        if not name or not items:
            raise budget.BudgetError(f"group '{text}' is not NAME=item,item")
        parsed.append((name, items.split(",")))

    lines, inside, used = [], False, set()
    for line in cells.split("\n"):
        fields = line.split()
        if re.match(r"\.subckt\s+lsdown\b", line, re.IGNORECASE):
            inside = True
        elif inside and re.match(r"\.ends", line, re.IGNORECASE):
            lines += [f"vsplit_{name} VDD VDD_{name} 0" for name, _ in parsed if name in used]
            inside = False
        elif inside and fields and fields[0][0] in "Xx" and "VDD" in fields[1:5]:
            terminals = fields[1:5] if "fet" in line else fields[1:3]
            for name, items in parsed:
                if fields[0].lower() in [i.lower() for i in items if not i.startswith(":")] or \
                        set(terminals) & {i[1:] for i in items if i.startswith(":")}:
                    count = len(terminals)
                    fields = [fields[0]] + [f"VDD_{name}" if value == "VDD" and k <= count else value
                                            for k, value in enumerate(fields[1:], start=1)]
                    line = " ".join(fields)
                    used.add(name)
                    break
        lines.append(line)
    if inside:
        raise budget.BudgetError("no end of the lsdown subcircuit")
    return "\n".join(lines), [name for name, _ in parsed if name in used]


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="link power against a tapered driver at one corner")
    parser.add_argument("cells", type=Path, help="netlists of link, lsdown and sigpad")
    parser.add_argument("--signoff", default="build/signoff/link", type=Path)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="build/power", type=Path)
    parser.add_argument("--group", action="append", default=[],
                        help="NAME=item,item, an instance or :net of lsdown, repeatable")
    args = parser.parse_args()

    try:
        out = args.out.resolve()
        out.mkdir(parents=True, exist_ok=True)
        cards = budget.stand_in_cards(args.signoff, out)

        cells, groups = split_supply(args.cells.read_text(), args.group)
        deck = (ROOT / "benches" / "study" / "power.sp").read_text().split("\n", 1)[1]
        measures = "\n".join(f"meas tran i_{name} avg i(v.xdut.xdrv.vsplit_{name}) "
                             f"from=1.85u to=1.95u" for name in groups)
        scaled = "\n".join(f"let g_{name} = i_{name} * supply * 1e6" for name in groups)
        echoes = "\n".join(f'echo "{name}_uw = $&g_{name}"' for name in groups)
        deck = deck.replace("meas tran supply find v(VDD)  at=1.9u",
                            "meas tran supply find v(VDD)  at=1.9u\n" + measures)
        deck = deck.replace('echo "pad_peak_v = $&v_high"',
                            'echo "pad_peak_v = $&v_high"\n' + scaled + "\n" + echoes)
        text = f"power {args.corner}\n" + budget.header(args.signoff, args.corner, cards) + cells + "\n" + deck
        log = budget.run_deck(out, text)
        names = list(FIGURES) + [f"{group}_uw" for group in groups]
        for name, value in budget.printed(log, names, out / "run.log").items():
            print(f"{name} = {value:.2f}")
    except (budget.BudgetError, standin.StandinError, OSError) as error:
        print(f"power.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
