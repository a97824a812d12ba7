#!/usr/bin/env python3
# ===========================================================================
# power.py  Power study of the link against a tapered driver
# ===========================================================================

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

def parse_groups(groups):
    """Groups as (name, instances, nets), from NAME=item,item texts."""
    parsed = []
    for text in groups:
        name, _, items = text.partition("=")
        names = items.split(",")
        if not re.fullmatch(r"\w+", name) or \
                not all(re.fullmatch(r":?[^\s,:=]+", item) for item in names):
            raise budget.BudgetError(f"group '{text}' is not NAME=item,item")
        if name in [earlier for earlier, _, _ in parsed]:
            raise budget.BudgetError(f"group {name} given twice")
        parsed.append((name,
                       [item.lower() for item in names if not item.startswith(":")],
                       [item[1:] for item in names if item.startswith(":")]))
    return parsed


def split_supply(cells, groups, strict=False):
    """Feed the chosen devices of lsdown from VDD through sources of their own.

    A group is NAME=item,item: instance names, or net names prefixed by a
    colon, which take every device with a terminal on one of those nets.
    Groups that feed nothing from VDD are left out, or fail when strict."""
    parsed = parse_groups(groups)
    lines, inside, found, fed = [], False, 0, set()
    for line in cells.split("\n"):
        fields = line.split()
        if re.match(r"\.subckt\s+lsdown\b", line, re.IGNORECASE):
            inside = True
            found += 1
        elif inside and re.match(r"\.ends", line, re.IGNORECASE):
            lines += [f"vsplit_{name} VDD VDD_{name} 0" for name, _, _ in parsed if name in fed]
            inside = False
        elif inside and fields and fields[0][0] in "Xx" and "VDD" in fields[1:5]:
            device = fields[0].lower()
            terminals = fields[1:5] if "fet" in line else fields[1:3]
            owners = [(name, instances, nets) for name, instances, nets in parsed
                      if device in instances or set(terminals) & set(nets)]
            if len(owners) > 1:
                raise budget.BudgetError(f"{fields[0]} is in groups {owners[0][0]} and {owners[1][0]}")
            if owners:
                name, instances, nets = owners[0]
                if "VDD" not in terminals:
                    raise budget.BudgetError(f"{fields[0]} of group {name} has no VDD terminal")
                count = len(terminals)
                fields = [fields[0]] + [f"VDD_{name}" if value == "VDD" and k <= count else value
                                        for k, value in enumerate(fields[1:], start=1)]
                line = " ".join(fields)
                fed |= {name} | {(name, item) for item in instances if item == device}
                fed |= {(name, ":" + net) for net in set(terminals) & set(nets)}
        lines.append(line)
    if inside:
        raise budget.BudgetError("no end of the lsdown subcircuit")
    # A flat extracted link has no lsdown, which is fine without groups
    if parsed and found != 1:
        raise budget.BudgetError(f"{found} lsdown subcircuits in the netlist, expected 1")

    # A misspelt item feeds nothing, so a strict caller fails on it
    if strict:
        for name, instances, nets in parsed:
            for item in instances + [":" + net for net in nets]:
                if (name, item) not in fed:
                    raise budget.BudgetError(f"group {name}: {item} feeds no device of lsdown from VDD")
    return "\n".join(lines), [name for name, _, _ in parsed if name in fed]


def power_deck(deck, groups):
    """The power bench after its title, with the average power of each group."""
    body = deck.split("\n", 1)[1]
    measures = "\n".join(f"meas tran i_{name} avg i(v.xdut.xdrv.vsplit_{name}) "
                         f"from=1.85u to=1.95u" for name in groups)
    scaled = "\n".join(f"let g_{name} = i_{name} * supply * 1e6" for name in groups)
    echoes = "\n".join(f'echo "{name}_uw = $&g_{name}"' for name in groups)
    body = budget.replace_once(body, "meas tran supply find v(VDD)  at=1.9u",
                               "meas tran supply find v(VDD)  at=1.9u\n" + measures, "power.sp")
    return budget.replace_once(body, 'echo "pad_peak_v = $&v_high"',
                               'echo "pad_peak_v = $&v_high"\n' + scaled + "\n" + echoes, "power.sp")


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main():
    parser = budget.corner_parser("link power against a tapered driver at one corner",
                                  "netlists of link, lsdown and sigpad", "build/power")
    parser.add_argument("--group", action="append", default=[],
                        help="NAME=item,item, an instance or :net of lsdown, repeatable")
    args = parser.parse_args()

    try:
        cells, groups = split_supply(budget.read_text(args.cells), args.group, strict=True)
        deck = power_deck(budget.read_text(ROOT / "benches" / "study" / "power.sp"), groups)
        out = args.out.resolve()
        out.mkdir(parents=True, exist_ok=True)
        cards = budget.stand_in_cards(args.signoff, out)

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
