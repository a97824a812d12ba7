#!/usr/bin/env python3
# ===========================================================================
# wiring.py  Extracted wiring beside the gate load of each net
# ===========================================================================

import argparse
import math
import os
import re
import sys
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "cells"))
import devices  # noqa: E402

# ---------------------------------------------------------------------------
# Gate figures of the kit at the tt corner
# ---------------------------------------------------------------------------

# Every card of each model below carries the same figures. The overlap
# figures are written in the kit as a value over sw_func_tox_lv_ratio or
# sw_func_tox_hv_ratio, which is 1 at tt, fs and sf and about 0.96 at ff and
# 1.04 at ss, so the overlap moves by about 4 % there. toxe is the same at
# every corner.
KIT_FOLDER = "sky130A/libs.tech"
KIT_FILE   = "combined/continuous/models_fet.spice"
EPSILON_0  = 8.8541878128e-12

Figure = namedtuple("Figure", "cards toxe epsrox cgso cgdo ratio")

# Cards, toxe (m), epsrox, cgso and cgdo (F/m), and the ratio that the kit
# divides cgso and cgdo by
FIGURES = {
    "sky130_fd_pr__nfet_01v8_lvt":
        Figure("nlowvt_model",    4.148e-9, 3.9, 2.392894381e-10, 2.392894381e-10, "sw_func_tox_lv_ratio"),
    "sky130_fd_pr__pfet_01v8_lvt":
        Figure("plowvt_model",    4.23e-9,  3.9, 2e-11,           2e-11,           "sw_func_tox_lv_ratio"),
    "sky130_fd_pr__nfet_03v3_nvt":
        Figure("ntvnative_model", 1.16e-8,  3.9, 2.517561582e-10, 2.517561582e-10, "sw_func_tox_hv_ratio"),
}
CHECKED = ("toxe", "epsrox", "cgso", "cgdo")
PASSIVE = ("diode", "resistor", "capacitor")

# Sizes are in um, the kit's scale, and the bin limits in m
SCALE    = 1e-6
GRID     = 1e15
UNNAMED  = re.compile(r"(?:\w+_)?net_\d+(?:_\d+)*")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER   = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)", re.IGNORECASE)

Card = namedtuple("Card", "name line lmin lmax wmin wmax values")


class WiringError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        reason = getattr(error, "strerror", None) or str(error)
        raise WiringError(f"{path}: {reason}") from error


def spice_lines(text):
    """Logical lines with their numbers, continuations joined, case kept."""
    try:
        return devices.logical_lines(text, lower=False)
    except devices.DeviceError as error:
        raise WiringError(str(error)) from None


# ---------------------------------------------------------------------------
# Model cards
# ---------------------------------------------------------------------------

def card_value(text, ratio=None):
    """A plain number, or a number over the oxide ratio of the tt corner."""
    braced = re.fullmatch(r"\{\s*(\S+?)\s*/\s*(\w+)\s*\}", text)
    if braced and braced.group(2) == ratio:
        text = braced.group(1)
    try:
        value = float(text)
    except ValueError:
        raise WiringError(f"cannot read '{text}'") from None
    if not math.isfinite(value):
        raise WiringError(f"'{text}' is not finite")
    return value


def read_cards(path):
    """Binned cards of every model of the figure table, by model."""
    text = read_text(path)
    cards = {model: [] for model in FIGURES}
    model = None
    try:
        for number, line in spice_lines(text):
            tokens = re.sub(r"\s*=\s*", "=", line.lower()).split()
            if tokens[0] == ".subckt" and len(tokens) > 1:
                model = tokens[1] if tokens[1] in FIGURES else None
            elif tokens[0] == ".ends":
                model = None
            elif tokens[0] == ".model" and model and len(tokens) > 2:
                values = dict(token.split("=", 1) for token in tokens[3:] if "=" in token)
                try:
                    limits = [card_value(values[key]) for key in ("lmin", "lmax", "wmin", "wmax")]
                except (KeyError, WiringError) as error:
                    raise WiringError(f"line {number}: card {tokens[1]} has no readable bin "
                                      f"limits ({error})") from None
                cards[model].append(Card(tokens[1], number, *limits, values))
    except WiringError as error:
        raise WiringError(f"{path}: {error}") from error
    for model, found in cards.items():
        if not found:
            raise WiringError(f"{path}: no card of {model}")
    return cards


def on_grid(value):
    return round(value * GRID)


def covering_card(cards, model, width, length):
    """The card whose bin holds the device, lmin <= L < lmax and wmin <= W < wmax."""
    width, length = on_grid(width * SCALE), on_grid(length * SCALE)
    for card in cards[model]:
        if on_grid(card.lmin) <= length < on_grid(card.lmax) and \
                on_grid(card.wmin) <= width < on_grid(card.wmax):
            return card
    return None


def check_card(card, model, path):
    """The card's figures must be those of the table."""
    figure = FIGURES[model]
    for key in CHECKED:
        if key not in card.values:
            raise WiringError(f"{path}:{card.line}: card {card.name} gives no {key}")
        try:
            value = card_value(card.values[key], figure.ratio)
        except WiringError as error:
            raise WiringError(f"{path}:{card.line}: card {card.name} {key}: {error}") from None
        table = getattr(figure, key)
        if not math.isclose(value, table, rel_tol=1e-9):
            raise WiringError(f"{path}:{card.line}: card {card.name} gives {key}={value:g}, "
                              f"the table of wiring.py {table:g}")
    if not card.name.startswith(figure.cards + "."):
        raise WiringError(f"{path}:{card.line}: card {card.name} of {model} is not one of "
                          f"{figure.cards}.*")


def oxide(model):
    figure = FIGURES[model]
    return figure.epsrox * EPSILON_0 / figure.toxe


def gate_load(model, width, length, multiplier=1.0):
    """W L Cox + W (cgso + cgdo) in F, from drawn W and L in um."""
    figure = FIGURES[model]
    width_m, length_m = width * SCALE, length * SCALE
    return multiplier * (width_m * length_m * oxide(model)
                         + width_m * (figure.cgso + figure.cgdo))


# ---------------------------------------------------------------------------
# Filled schematic
# ---------------------------------------------------------------------------

def read_schematics(paths):
    """Cells of the filled schematics, each with its ports and instances."""
    cells = {}
    for path in paths:
        text = read_text(path)
        try:
            defined, rows = devices.read_netlist(text, Path(path).stem)
            lines = {number: re.sub(r"\s*=\s*", "=", line).split()
                     for number, line in devices.logical_lines(text)}
        except devices.DeviceError as error:
            raise WiringError(f"{path}: {error}") from error
        for tokens in lines.values():
            if tokens[0] == ".subckt":
                if tokens[1] in cells:
                    raise WiringError(f"{path}: cell {tokens[1]} is defined twice")
                cells[tokens[1]] = {"ports": [token for token in tokens[2:] if "=" not in token],
                                    "rows": [], "path": path}
        for row in rows:
            if row["cell"] not in defined:
                raise WiringError(f"{path}: line {row['line']}: {row['instance']} "
                                  f"lies outside every .subckt")
            positional = [token for token in lines[row["line"]] if "=" not in token]
            row["nodes"] = positional[1:-1]
            cells[row["cell"]]["rows"].append(row)
    return cells


def transistor(row, cell, path):
    """Width and length in um, multiplier and fingers of one transistor."""
    try:
        if len(row["nodes"]) != 4:
            raise devices.DeviceError(f"{len(row['nodes'])} nodes, expected d g s b")
        sizes = []
        for key in ("w", "l"):
            if key not in row["params"]:
                raise devices.DeviceError(f"no {key}=")
            sizes.append(devices.size(row["params"][key], key)[1])
        multiplier = 1.0
        for key in ("m", "mult"):
            if key in row["params"]:
                multiplier *= devices.size(row["params"][key], key)[1]
        fingers = devices.size(row["params"].get("nf", "1"), "nf")[1]
    except devices.DeviceError as error:
        raise WiringError(f"{path}: line {row['line']}: {row['instance']} of {cell}: "
                          f"{error}") from error
    if min(*sizes, multiplier, fingers) <= 0:
        raise WiringError(f"{path}: line {row['line']}: {row['instance']} of {cell} "
                          f"has a size of zero")
    return sizes[0], sizes[1], multiplier, fingers


def flatten(cells, top, cards, models_path):
    """Flat nets of the top cell, named as the extraction names them.

    Returns nets as {flat name: hierarchical name}, the gate load on each flat
    net in F and the transistors with their cards."""
    if top not in cells:
        raise WiringError(f"no .subckt {top} in the schematic")
    nets, gates, placed = {}, {}, []

    def net(name, prefix, path):
        flat, label = prefix + name, path + name
        if nets.setdefault(flat, label) != label:
            raise WiringError(f"schematic nets {nets[flat]} and {label} both flatten to {flat}")
        return flat

    def walk(cell, prefix, path, mapping, stack):
        for port in cells[cell]["ports"]:
            if port not in mapping:
                mapping[port] = net(port, prefix, path)
        for row in cells[cell]["rows"]:
            nodes = [mapping[node] if node in mapping else net(node, prefix, path)
                     for node in row["nodes"]]
            model, where = row["model"], cells[cell]["path"]
            if model in cells:
                if model in stack:
                    raise WiringError(f"{where}: cell {model} holds itself")
                ports = cells[model]["ports"]
                if len(nodes) != len(ports):
                    raise WiringError(f"{where}: line {row['line']}: {row['instance']} has "
                                      f"{len(nodes)} nodes, cell {model} {len(ports)} ports")
                walk(model, prefix + row["instance"] + "_", path + row["instance"] + "/",
                     dict(zip(ports, nodes)), stack + [model])
            elif model in FIGURES:
                width, length, multiplier, fingers = transistor(row, cell, where)
                card = covering_card(cards, model, width / fingers, length)
                if card is None:
                    raise WiringError(f"{where}: line {row['line']}: {row['instance']} of {cell}, "
                                      f"W {width:g} L {length:g}, lies in no card of {model} "
                                      f"in {models_path}")
                check_card(card, model, models_path)
                load = gate_load(model, width, length, multiplier)
                gates[nodes[1]] = gates.get(nodes[1], 0.0) + load
                placed.append((path + row["instance"], model, card, load))
            elif devices.kind(model) not in PASSIVE:
                raise WiringError(f"{where}: line {row['line']}: {row['instance']} of {cell}: "
                                  f"unknown model {model}")

    walk(top, "", "", {}, [top])
    return nets, gates, placed


# ---------------------------------------------------------------------------
# Extracted netlist
# ---------------------------------------------------------------------------

def capacitance(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise WiringError(f"capacitor value '{text}' is not a number")
    value = float(match.group(1)) * SUFFIXES.get(match.group(2).lower(), 1.0)
    if not math.isfinite(value) or value < 0:
        raise WiringError(f"capacitor value '{text}' is negative or not finite")
    return value


def read_extracted(path, top):
    """Nets of the flat extracted cell, as {lower name: shown name}, and its capacitors."""
    text = read_text(path)
    names, capacitors = {}, []
    state = {"opened": False, "closed": False}

    def add(name):
        names.setdefault(name.lower(), name)
        return name.lower()

    def read_line(line):
        tokens = line.split()
        card = tokens[0].lower()
        if state["closed"]:
            raise WiringError(f"'{line}' follows the end of {top}")
        if card == ".subckt":
            if state["opened"] or len(tokens) < 2 or tokens[1].lower() != top:
                raise WiringError(f"'{line}' is not the one .subckt {top} of a flat netlist")
            state["opened"] = True
            for port in tokens[2:]:
                add(port)
        elif not state["opened"]:
            raise WiringError(f"'{line}' lies outside .subckt {top}")
        elif card == ".ends":
            state["closed"] = True
        elif card[0] == "x":
            try:
                devices.instance(tokens)
            except devices.DeviceError as error:
                raise WiringError(f"cannot read device '{line}' ({error})") from None
            nodes = [token for token in tokens if "=" not in token][1:-1]
            if len(nodes) < 2:
                raise WiringError(f"device '{line}' has fewer than two nodes")
            for node in nodes:
                add(node)
        elif card[0] == "c":
            if len(tokens) != 4:
                raise WiringError(f"cannot read capacitor '{line}'")
            capacitors.append((add(tokens[1]), add(tokens[2]), capacitance(tokens[3])))
        else:
            raise WiringError(f"cannot read '{line}'")

    for number, line in spice_lines(text):
        if line.split()[0].lower() == ".end":
            break
        try:
            read_line(line)
        except WiringError as error:
            raise WiringError(f"{path}:{number}: {error}") from error
    if not state["opened"]:
        raise WiringError(f"{path}: no .subckt {top}")
    if not state["closed"]:
        raise WiringError(f"{path}: .subckt {top} is not closed")
    if not capacitors:
        raise WiringError(f"{path}: no extracted capacitor in {top}")
    return names, capacitors


def wiring_by_net(names, capacitors):
    """Sum of every capacitor with a terminal on each net."""
    wiring = {name: 0.0 for name in names}
    for first, second, value in capacitors:
        wiring[first] += value
        if second != first:
            wiring[second] += value
    return wiring


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def femto(value):
    return "-" if value is None else f"{value * 1e15:.3f}"


def ratio(wiring, gate):
    return "-" if wiring is None or not gate else f"{wiring / gate:.2f}"


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def rank(names, capacitors, nets, gates):
    """Rows of every net, the extracted ones by wiring, largest first."""
    wiring = wiring_by_net(names, capacitors)
    rows = []
    for key, shown in names.items():
        if key in nets:
            label, gate, note = nets[key], gates.get(key, 0.0), ""
        else:
            label, gate = "-", None
            note = "unnamed" if UNNAMED.fullmatch(key) else "not in schematic"
        rows.append({"net": shown, "key": key, "schematic": label, "wiring": wiring[key],
                     "gate": gate, "note": note})
    rows.sort(key=lambda row: (-row["wiring"], natural(row["key"])))
    absent = [{"net": key, "key": key, "schematic": label, "wiring": None,
               "gate": gates.get(key, 0.0), "note": "not extracted"}
              for key, label in nets.items() if key not in names]
    absent.sort(key=lambda row: (-row["gate"], natural(row["key"])))
    return rows + absent


def logic_total(logic, rows, capacitors):
    by_key = {row["key"]: row for row in rows}
    keys = []
    for name in logic:
        key = name.lower()
        if key in keys:
            raise WiringError(f"logic net {name} is given twice")
        row = by_key.get(key)
        if row is None or row["wiring"] is None:
            raise WiringError(f"logic net {name} is not a net of the extracted cell")
        if row["gate"] is None:
            raise WiringError(f"logic net {name} is not a net of the schematic")
        keys.append(key)
    wiring = sum(by_key[key]["wiring"] for key in keys)
    gate = sum(by_key[key]["gate"] for key in keys)
    shared = sum(value for first, second, value in capacitors
                 if first != second and first in keys and second in keys)
    return keys, wiring, gate, shared


def table(header, rows):
    widths = [max(len(str(row[k])) for row in [header, *rows]) for k in range(len(header))]
    return ["  ".join(f"{str(row[k]):<{widths[k]}}" for k in range(len(header))).rstrip()
            for row in [header, *rows]]


def report(cell, extracted, schematics, models_path, rows, placed, capacitors, logic):
    lines = [f"Wiring of {cell}", "",
             f"extracted   {extracted}",
             f"schematic   {' '.join(str(path) for path in schematics)}",
             f"models      {models_path}", "",
             "Wiring is the sum of every extracted capacitor with a terminal on the net. A",
             "capacitor between two signal nets is counted on both, so the column adds up to",
             "more than the cell's capacitance. Gate load is W L Cox + W (cgso + cgdo) of every",
             "transistor of the schematic whose gate is on the net, with drawn W and L and the",
             "figures below, which every card of each model carries. The kit gives cgso and",
             "cgdo over sw_func_tox_lv_ratio or sw_func_tox_hv_ratio, which is 1 at tt. A net",
             "inside an instance is named instance_net in the extraction and instance/net in",
             "the schematic.", ""]

    used, counts = {}, {}
    for _, model, card, _ in placed:
        used[(model, card.name)] = card
        counts[(model, card.name)] = counts.get((model, card.name), 0) + 1
    figures = [[model, f"{KIT_FILE} {FIGURES[model].cards}.*",
                f"{FIGURES[model].toxe * 1e9:g}", f"{FIGURES[model].epsrox:g}",
                f"{oxide(model) * 1e3:.3f}",
                f"{FIGURES[model].cgso * 1e9:.4f}", f"{FIGURES[model].cgdo * 1e9:.4f}"]
               for model in FIGURES]
    lines += table(["model", "kit file and cards", "toxe (nm)", "epsrox", "Cox (fF/um2)",
                    "cgso (fF/um)", "cgdo (fF/um)"], figures)
    lines += ["", "Cards that hold the transistors of the schematic, lmin <= L < lmax and "
              "wmin <= W < wmax:", ""]
    bins = [[model, card.name, card.line, f"{card.lmin / SCALE:g} to {card.lmax / SCALE:g}",
             f"{card.wmin / SCALE:g} to {card.wmax / SCALE:g}", counts[(model, card.name)]]
            for (model, _), card in sorted(used.items(), key=lambda item: (item[0][0], item[1].line))]
    if bins:
        lines += table(["model", "card", "line", "L (um)", "W (um)", "transistors"], bins)
    else:
        lines.append("No transistor.")

    total = sum(value for _, _, value in capacitors)
    lines += ["", f"Extracted capacitance of {cell}: {femto(total)} fF in {len(capacitors)} "
              f"capacitors. Gate load of its transistors: {femto(sum(p[3] for p in placed))} fF.", ""]

    body = [[number if row["wiring"] is not None else "-", row["net"], row["schematic"],
             femto(row["wiring"]), femto(row["gate"]), ratio(row["wiring"], row["gate"]), row["note"]]
            for number, row in enumerate(rows, start=1)]
    lines += table(["rank", "net", "schematic", "wiring (fF)", "gate (fF)", "wiring/gate",
                    "note"], body)

    if logic is not None:
        keys, wiring, gate, shared = logic
        shown = {row["key"]: row["net"] for row in rows}
        lines += ["", f"Switching nets: {' '.join(shown[key] for key in keys)}",
                  f"logic total  wiring {femto(wiring)} fF  gate {femto(gate)} fF  "
                  f"wiring/gate {ratio(wiring, gate)}",
                  f"Of the wiring, {femto(shared)} fF lies between two of these nets and is "
                  f"counted on both."]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def models_default(environ):
    root = environ.get("PDK_ROOT", "")
    if not root:
        raise WiringError("PDK_ROOT is not set and no --models is given")
    return Path(root) / KIT_FOLDER / KIT_FILE


def main(argv=None):
    parser = argparse.ArgumentParser(description="extracted wiring beside the gate load of each net")
    parser.add_argument("--extracted", required=True, type=Path, help="flat extracted netlist")
    parser.add_argument("--schematic", required=True, type=Path, nargs="+",
                        help="filled schematics that define the cell and its subcells")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--logic", help="switching nets, comma separated, for the total")
    parser.add_argument("--models", type=Path,
                        help=f"model file, $PDK_ROOT/{KIT_FOLDER}/{KIT_FILE} by default")
    parser.add_argument("--out", type=Path)
    args = parser.parse_args(argv)

    # A failed run must leave no report of an earlier one
    cell = args.cell.lower()
    try:
        if args.out:
            args.out.unlink(missing_ok=True)
        models_path = args.models or models_default(os.environ)
        logic = None
        if args.logic is not None:
            logic = [name.strip() for name in args.logic.split(",")]
            if not all(logic):
                raise WiringError(f"--logic '{args.logic}' has an empty name")
        cards = read_cards(models_path)
        nets, gates, placed = flatten(read_schematics(args.schematic), cell, cards, models_path)
        names, capacitors = read_extracted(args.extracted, cell)
        rows = rank(names, capacitors, nets, gates)
        total = logic_total(logic, rows, capacitors) if logic is not None else None
        text = report(cell, args.extracted, args.schematic, models_path, rows, placed,
                      capacitors, total)
        if args.out:
            args.out.parent.mkdir(parents=True, exist_ok=True)
            args.out.write_text(text)
    except (WiringError, OSError) as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1

    if args.out:
        summary = f"wiring: {cell} {len(rows)} nets"
        if total is not None:
            summary += f", logic wiring {femto(total[1])} fF against gate load {femto(total[2])} fF"
        print(f"{summary}, wrote {args.out}")
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
