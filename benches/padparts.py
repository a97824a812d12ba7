#!/usr/bin/env python3
# ===========================================================================
# padparts.py  Pad load split by part, from a netlist
# ===========================================================================

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

SWING = 0.6
CORNERS = ("tt", "ss", "ff", "sf", "fs")
PARTS = ("mim", "pw2nd", "pd2nw", "wiring", "resistor")
FIGURE = re.compile(r"^part (\w+) ([-+0-9.eE]+)$")


class PartsError(Exception):
    pass


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def read_cell(path, cell="sigpad"):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PartsError(f"{path}: {error}") from error
    lines = []
    for raw in text.replace("\n+", " ").splitlines():
        line = raw.strip()
        if line and not line.startswith("*"):
            lines.append(line)
    body = None
    ports = None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            ports = words[2:]
            body = []
        elif words[0].lower() == ".ends" and body is not None:
            return ports, body
        elif body is not None:
            body.append(line)
    raise PartsError(f"{path}: no complete subcircuit {cell}")


def classify(ports, body, node="pad"):
    if len(ports) != 4 or ports[0] != node:
        raise PartsError(f"ports {' '.join(ports)} are not pad core VDD VSS")
    core = ports[1]
    parts = {name: [] for name in PARTS}
    for line in body:
        words = line.split()
        kind = words[0][0].upper()
        if kind == "C" and len(words) >= 4:
            ends = set(words[1:3])
            if node in ends and core in ends:
                # core follows the pad through the resistor, so no charge
                continue
            parts["wiring" if node in ends else "resistor"].append(line)
        elif kind == "R" and len(words) >= 4:
            parts["resistor"].append(line)
        elif kind == "X":
            model = next((w for w in words[1:] if w.startswith("sky130_")), "")
            if "cap_mim_m3_1" in model:
                parts["mim"].append(line)
            elif "diode_pw2nd" in model:
                parts["pw2nd"].append(line)
            elif "diode_pd2nw" in model:
                parts["pd2nw"].append(line)
            elif "res_high_po" in model:
                parts["resistor"].append(line)
            else:
                raise PartsError(f"unknown device: {line}")
        else:
            raise PartsError(f"unparsed line: {line}")
    return parts


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def deck(ports, parts, corner, vdd, temp):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = [
        "padparts  Pad load by part",
        f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice {corner}",
        f".temp {temp}",
    ]
    names = [name for name in PARTS if parts[name]]
    everything = [line for name in names for line in parts[name]]
    for name, body in [(n, parts[n]) for n in names] + [("total", everything)]:
        lines.append(f".subckt part_{name} {' '.join(ports)}")
        lines.extend(body)
        lines.append(".ends")
        lines.append(f"vp_{name} p_{name} 0 pwl(0 0 2n {SWING} 4n {SWING})")
        lines.append(f"vd_{name} d_{name} 0 {vdd}")
        lines.append(f"vs_{name} s_{name} 0 0")
        lines.append(f"x_{name} p_{name} c_{name} d_{name} s_{name} part_{name}")
    lines += [".tran 10p 4n", ".control", "run"]
    for name in names + ["total"]:
        lines.append(f"meas tran qd_{name} integ i(vd_{name}) from=0 to=4n")
        lines.append(f"meas tran qs_{name} integ i(vs_{name}) from=0 to=4n")
        lines.append(f"let f_{name} = (qd_{name} + qs_{name}) / {SWING} * 1e15")
        lines.append(f'echo "part {name} $&f_{name}"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(text):
    with tempfile.TemporaryDirectory(prefix="padparts") as folder:
        Path(folder, ".spiceinit").write_text("set num_threads=1\n")
        Path(folder, "parts.sp").write_text(text)
        run = subprocess.run(["ngspice", "-b", "parts.sp"], cwd=folder,
                             capture_output=True, text=True, timeout=600)
    output = run.stdout + run.stderr
    if run.returncode != 0 or re.search(r"^Error", output, re.MULTILINE):
        raise PartsError("ngspice failed:\n" + output[-2000:])
    figures = {}
    for line in run.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def measure(path, corner="tt", vdd=1.2, temp=27):
    if corner not in CORNERS:
        raise PartsError(f"unknown corner {corner}")
    ports, body = read_cell(path)
    parts = classify(ports, body)
    figures = simulate(deck(ports, parts, corner, vdd, temp))
    wanted = [name for name in PARTS if parts[name]] + ["total"]
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise PartsError(f"no figure for {', '.join(missing)}")
    return figures


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="pad load by part")
    parser.add_argument("netlist")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--temp", type=float, default=27)
    args = parser.parse_args(argv)
    try:
        figures = measure(args.netlist, args.corner, args.vdd, args.temp)
    except (PartsError, subprocess.TimeoutExpired) as error:
        print(f"padparts: {error}", file=sys.stderr)
        return 1
    total = figures["total"]
    for name, value in figures.items():
        print(f"{name}_ff = {value:.2f}")
    print(f"sum_ff = {sum(v for k, v in figures.items() if k != 'total'):.2f}")
    print(f"not_mim_pct = {100.0 * (total - figures.get('mim', 0.0)) / total:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
