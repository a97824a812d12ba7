#!/usr/bin/env python3
# ===========================================================================
# devices.py  Device set check of the filled cells
# ===========================================================================

import argparse
import os
import re
import sys
from pathlib import Path

from fill import FillError, fill_netlist, read_sizes

LEAST_LENGTH = {
    "sky130_fd_pr__nfet_01v8_lvt": 0.35,
    "sky130_fd_pr__pfet_01v8_lvt": 0.35,
    "sky130_fd_pr__nfet_03v3_nvt": 0.5,
}
PASSIVES = (
    ("diode",     re.compile(r"sky130_fd_pr__diode_(pw2nd|pd2nw)_05v5")),
    ("resistor",  re.compile(r"sky130_fd_pr__res_x?high_po(_\d+p\d+)?")),
    ("capacitor", re.compile(r"sky130_fd_pr__cap_mim_m3_[12]")),
)
TRANSISTOR = re.compile(r"[np]fet_|sonosfet")

KIT_FOLDERS = ("ngspice", "combined")
KIT_CARD    = re.compile(rb"^[ \t]*\.(?:subckt|model)[ \t]+(\S+)", re.IGNORECASE | re.MULTILINE)
COMMENT     = re.compile(r";.*|(?<=\s)\$.*")

# Sizes are read as plain numbers in um, the unit that the kit's subcircuits
# take. An SI suffix (0.35u) would mean metres to SPICE, so it is refused.
NUMBER = re.compile(r"(\d+\.?\d*|\.\d+)(e[-+]?\d+)?")


class DeviceError(Exception):
    pass


# ---------------------------------------------------------------------------
# Kit
# ---------------------------------------------------------------------------

def kit_names(environ):
    root = environ.get("PDK_ROOT", "")
    if not root:
        raise DeviceError("PDK_ROOT is not set")
    names = set()
    for folder in KIT_FOLDERS:
        path = Path(root) / "sky130A" / "libs.tech" / folder
        if not path.is_dir():
            raise DeviceError(f"no kit folder {path}")
        for spice in sorted(path.rglob("*")):
            if spice.is_file():
                try:
                    text = spice.read_bytes()
                except OSError as error:
                    raise DeviceError(f"{spice}: {error.strerror}") from error
                names.update(match.group(1).decode("ascii", "replace").lower()
                             for match in KIT_CARD.finditer(text))
    if not names:
        raise DeviceError(f"no subcircuit or model in {root}/sky130A/libs.tech")
    return names


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def logical_lines(text, lower=True):
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = COMMENT.sub("", raw).strip()
        if lower:
            line = line.lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise DeviceError(f"line {number}: continuation with no line before it")
            lines[-1][1] += " " + line[1:]
            continue
        lines.append([number, line])
    return lines


def size(value, name):
    if not NUMBER.fullmatch(value):
        raise DeviceError(f"{name}={value} is not a plain number in um")
    return value, float(value)


def instance(tokens):
    positional = []
    params = {}
    for token in tokens:
        if "=" not in token:
            if params:
                raise DeviceError(f"{token} follows the parameters")
            positional.append(token)
            continue
        key, _, value = token.partition("=")
        if not key or not value or "=" in value:
            raise DeviceError(f"parameter {token} is not key=value")
        if key in params:
            raise DeviceError(f"parameter {key} is given twice")
        params[key] = value
    if len(positional) < 3:
        raise DeviceError(f"{tokens[0]} has no nodes and subcircuit")
    return positional[0], positional[-1], params


def read_netlist(text, stem):
    lines = logical_lines(text)
    if not lines:
        raise DeviceError("empty netlist")
    cells = []
    rows = []
    cell = None
    for number, line in lines:
        line = re.sub(r"\s*=\s*", "=", line)
        tokens = line.split()
        try:
            card = tokens[0]
            if card == ".subckt":
                if cell is not None:
                    raise DeviceError(f".subckt inside {cell}")
                if len(tokens) < 2:
                    raise DeviceError(".subckt with no name")
                cell = tokens[1]
                cells.append(cell)
            elif card == ".ends":
                if cell is None or tokens[1:2] not in ([], [cell]):
                    raise DeviceError(f"{line} closes no open .subckt")
                cell = None
            elif card == ".end":
                break
            elif card.startswith("x"):
                name, model, params = instance(tokens)
                rows.append({"cell": cell or stem.lower(), "instance": name,
                             "model": model, "params": params, "line": number})
            elif card.startswith("."):
                raise DeviceError(f"card {card} is not read by the device check")
            else:
                raise DeviceError(f"{card} is not a subcircuit instance")
        except DeviceError as error:
            raise DeviceError(f"line {number}: {error}") from error
    if cell is not None:
        raise DeviceError(f".subckt {cell} is not closed")
    if not rows:
        raise DeviceError("no device or cell instance")
    return cells, rows


# ---------------------------------------------------------------------------
# Verdicts
# ---------------------------------------------------------------------------

def kind(model):
    for name, pattern in PASSIVES:
        if pattern.fullmatch(model):
            return name
    if TRANSISTOR.search(model):
        return "transistor"
    return "device"


def judge(row, kit, cells):
    model = row["model"]
    if model in cells:
        row.update(kind="cell", w="-", l="-", verdict="cell")
        return None
    if model not in kit:
        raise DeviceError(f"{model} is neither a cell nor a device of the kit")

    row["kind"] = kind(model)
    for key in ("w", "l"):
        if key in row["params"]:
            row[key], row[key + "_um"] = size(row["params"][key], key)
        elif row["kind"] == "transistor":
            raise DeviceError(f"{row['instance']} has no {key}=")
        else:
            row[key] = "-"

    if row["kind"] in ("diode", "resistor", "capacitor"):
        row["verdict"] = "pass"
        return None
    if model not in LEAST_LENGTH:
        row["verdict"] = "outside the set"
        return "outside the device set"
    least = LEAST_LENGTH[model]
    if row["l_um"] < least:
        row["verdict"] = f"L under {least:g}"
        return f"under its least length {least:g} um"
    row["verdict"] = "pass"
    return None


def table(rows):
    header = {"cell": "cell", "instance": "instance", "kind": "kind", "model": "model",
              "w": "W (um)", "l": "L (um)", "verdict": "verdict"}
    widths = {key: max(len(str(row[key])) for row in [header, *rows]) for key in header}
    lines = []
    for row in [header, *rows]:
        fields = [f"{row[key]:<{widths[key]}}" for key in header]
        lines.append("  ".join(fields).rstrip())
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Sources
# ---------------------------------------------------------------------------

def read_text(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        reason = getattr(error, "strerror", None) or str(error)
        raise DeviceError(f"{path}: {reason}") from error


def filled_cells(cells_folder, sizes):
    schematics = sorted(Path(cells_folder).glob("*.spice"))
    if not schematics:
        raise DeviceError(f"no schematic in {cells_folder}")
    try:
        _, flat = read_sizes(sizes)
        return [(path, path.stem, fill_netlist(read_text(path), path.stem, flat))
                for path in schematics]
    except FillError as error:
        raise DeviceError(str(error)) from error


def given_netlists(paths):
    return [(Path(path), Path(path).stem, read_text(path)) for path in paths]


def check(sources, kit):
    cells = set()
    rows = []
    for path, stem, text in sources:
        try:
            defined, found = read_netlist(text, stem)
        except DeviceError as error:
            raise DeviceError(f"{path}: {error}") from error
        for row in found:
            row["path"] = path
        cells.update(defined)
        rows.extend(found)

    shadowed = sorted(cells & kit)
    if shadowed:
        raise DeviceError(f"cell {shadowed[0]} has the name of a kit device")

    offences = []
    for row in rows:
        try:
            reason = judge(row, kit, cells)
        except DeviceError as error:
            raise DeviceError(f"{row['path']}: line {row['line']}: {error}") from error
        if reason:
            offences.append((row, reason))

    # Count transistors over the whole run, because sigpad holds none
    if not any(row["kind"] == "transistor" for row in rows):
        names = " ".join(str(path) for path, _, _ in sources)
        raise DeviceError(f"no transistor in {names}")
    return [row for row in rows if row["kind"] != "cell"], offences


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="check the device set of the cells")
    parser.add_argument("--sizes", default="design/sizes.toml")
    parser.add_argument("--cells", default="cells")
    parser.add_argument("netlists", nargs="*",
                        help="filled netlists, instead of every schematic of --cells")
    args = parser.parse_args(argv)

    try:
        kit = kit_names(os.environ)
        if args.netlists:
            sources = given_netlists(args.netlists)
        else:
            sources = filled_cells(args.cells, args.sizes)
        rows, offences = check(sources, kit)
    except DeviceError as error:
        print(f"devices: {error}", file=sys.stderr)
        return 2

    print(table(rows))
    for row, reason in offences:
        print(f"devices: {row['cell']} {row['instance']} {row['model']} L {row['l']} {reason}",
              file=sys.stderr)
    counts = {}
    for row in rows:
        counts[row["kind"]] = counts.get(row["kind"], 0) + 1
    kinds = ", ".join(f"{count} {name}{'' if count == 1 else 's'}"
                      for name, count in sorted(counts.items()))
    outside = len(offences)
    print(f"devices: {kinds}, {outside} outside the set",
          file=sys.stderr if outside else sys.stdout)
    return 1 if outside else 0


if __name__ == "__main__":
    sys.exit(main())
