#!/usr/bin/env python3
# ===========================================================================
# receiver.py  Input arrangements and sizing attempts of lsup_v1
# ===========================================================================

import argparse
import csv
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot",
           "sf_cold", "sf_hot", "fs_cold", "fs_hot"]
FIGURES = ["fall_ns", "rise_ns", "high_na", "low_na", "pad_na", "vv_v"]


class StudyError(Exception):
    pass


# ---------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------

# Every device gets the drain and source of one finger with 0.29 um
# diffusions, because the kit's cards default to zero junction area
def device(name, drain, gate, source, body, model, width, length):
    area = 0.29 * width
    perimeter = 2 * (width + 0.29)
    return (f"x{name} {drain} {gate} {source} {body} sky130_fd_pr__{model} "
            f"w={width} l={length} ad={area:.4g} as={area:.4g} "
            f"pd={perimeter:.4g} ps={perimeter:.4g}")


PFET = "pfet_01v8_lvt"
NFET = "nfet_01v8_lvt"


def pull_down(sizes):
    """The input device of one arrangement, from x to VSS."""
    kind = sizes["input"]
    width, length = sizes["m3_w"], sizes["m3_l"]
    lines = []
    if kind == "lvt":
        lines.append(device("m3", "x", "in", "VSS", "VSS", NFET, width, length))
    elif kind == "dt":
        lines.append(device("m3", "x", "in", "VSS", "in", NFET, width, length))
    elif kind == "dt_rc":
        lines.append(device("m3", "x", "in", "VSS", "bd", NFET, width, length))
        nodes = ["in", "rb1", "rb2", "rb3", "bd"]
        for index in range(4):
            lines.append(f"xrb{index + 1} {nodes[index]} {nodes[index + 1]} VSS "
                         f"sky130_fd_pr__res_xhigh_po_0p35 l={sizes['rb_l']}")
        lines.append(f"xcb in bd sky130_fd_pr__cap_mim_m3_1 w={sizes['cb_w']} "
                     f"l={sizes['cb_w']}")
    elif kind == "native":
        lines.append(device("m3", "x", "in", "s3", "VSS", "nfet_03v3_nvt", width, 0.5))
        lines.append(device("mc", "s3", "in", "VSS", "VSS", NFET, sizes["mc_w"], 0.35))
    elif kind == "boost":
        lines.append(device("m3", "x", "g", "VSS", "VSS", NFET, width, length))
        lines.append(f"xcb in g sky130_fd_pr__cap_mim_m3_1 w={sizes['cb_w']} "
                     f"l={sizes['cb_w']}")
        lines.append(device("mk", "g", "VDD", "vb", "VSS", NFET, 0.42, 4))
        lines.append(device("mb", "vb", "vb", "VSS", "VSS", NFET, 0.42, 0.35))
        lines.append(device("mp", "vb", "VDD", "VDD", "VDD", PFET, 0.42, 0.35))
    else:
        raise StudyError(f"unknown input arrangement {kind}")
    return lines


def cell(variant, sizes):
    lines = [".subckt lsup in out VDD VSS"] + pull_down(sizes)
    lines.append(device("m2", "x", "in", "vv", "VDD", PFET, sizes["m2_w"], sizes["m2_l"]))
    m4_drain = "x" if variant == 2 else "vv"
    lines.append(device("m4", m4_drain, "y", "VDD", "VDD", PFET, sizes["m4_w"], sizes["m4_l"]))
    lines.append(f"xcv vv VDD sky130_fd_pr__cap_mim_m3_1 w={sizes['cv_w']} "
                 f"l={sizes['cv_w']}")
    if variant == 2:
        lines.append(device("m1", "vv", "vv", "VDD", "VDD", PFET, sizes["m1_w"], sizes["m1_l"]))
    if variant == 3:
        lines.append(device("m9", "x", "vv", "VDD", "VDD", PFET, sizes["m9_w"], sizes["m9_l"]))
    lines.append(device("m5", "y", "x", "VDD", "VDD", PFET, sizes["m5_w"], sizes["m5_l"]))
    lines.append(device("m6", "y", "x", "VSS", "VSS", NFET, sizes["m6_w"], sizes["m6_l"]))
    lines.append(device("m7", "out", "y", "VDD", "VDD", PFET, sizes["m7_w"], sizes["m7_l"]))
    lines.append(device("m8", "out", "y", "VSS", "VSS", NFET, sizes["m8_w"], sizes["m8_l"]))
    lines.append(".ends lsup")
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Testbench
# ---------------------------------------------------------------------------

# From the DC state with the input low, a rising input edge, a hold, a
# falling edge and a second hold. Leakage is the VDD current averaged over
# the second half of each hold.
BENCH = """
vdd  VDD  0  {{vdd}}
vss  VSS  0  0
vin  in   0  pwl(0 0 5n 0 6n 0.54 {{5n + {hold}}} 0.54 {{6n + {hold}}} 0
+ {{6n + 2*{hold}}} 0)
xdut in out VDD VSS lsup
cl   out 0 5f
.tran 20p {{6n + 2*{hold}}} 0 0.2n
.meas tran fall_ns trig v(in) val=0.27 rise=1 targ v(out) val={{vdd/2}} fall=1
.meas tran rise_ns trig v(in) val=0.27 fall=1 targ v(out) val={{vdd/2}} rise=1
.meas tran high_na avg i(vdd) from={{5n + 0.5*{hold}}} to={{5n + {hold}}}
.meas tran low_na  avg i(vdd) from={{6n + 1.5*{hold}}} to={{6n + 2*{hold}}}
.meas tran pad_na  avg i(vin) from={{5n + 0.5*{hold}}} to={{5n + {hold}}}
.meas tran vv_v    find v(xdut.vv) at={{5n + {hold}}}
.end
"""

SCALE = {"fall_ns": 1e9, "rise_ns": 1e9, "high_na": -1e9, "low_na": -1e9,
         "pad_na": -1e9, "vv_v": 1.0}


def header(signoff, corner):
    deck = signoff / "spec" / "link" / corner / "run.sp"
    if not deck.is_file():
        raise StudyError(f"{deck}: no such file, run signoff first")
    lines = []
    for line in deck.read_text().split("\n"):
        if line.startswith(".include cells.spice"):
            return "\n".join(lines) + "\n"
        lines.append(line)
    raise StudyError(f"{deck}: no cell include")


def run(folder, corner, variant, sizes, hold, signoff):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    deck = (f"receiver {corner}\n{header(signoff, corner)}{cell(variant, sizes)}\n"
            + BENCH.format(hold=hold))
    (folder / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                          capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise StudyError(f"{folder}: ngspice exited with {done.returncode}")
    figures = {}
    for name in FIGURES:
        match = re.search(rf"^{name}\s*=\s*(\S+)", done.stdout, re.M)
        # A delay that never comes before the run ends is kept as "no edge"
        figures[name] = float(match.group(1)) * SCALE[name] if match else None
    return figures


# ---------------------------------------------------------------------------
# Cases of the study
# ---------------------------------------------------------------------------

FINAL = {"input": "dt_rc", "m3_w": 2, "m3_l": 0.35, "rb_l": 22, "cb_w": 10,
         "m2_w": 0.6, "m2_l": 1, "m4_w": 1, "m4_l": 0.7, "cv_w": 12,
         "m5_w": 0.42, "m5_l": 0.6, "m6_w": 1, "m6_l": 0.35,
         "m7_w": 0.42, "m7_l": 0.5, "m8_w": 0.42, "m8_l": 0.35}


def variant_of(base, **changes):
    sizes = dict(base)
    sizes.update(changes)
    return sizes


CASES = {
    # input arrangements, all on the final lsup_v1 sizes
    "lvt":      (1, variant_of(FINAL, input="lvt")),
    "dt":       (1, variant_of(FINAL, input="dt")),
    "dt_rc":    (1, FINAL),
    "native":   (1, variant_of(FINAL, input="native", mc_w=4)),
    "boost":    (1, variant_of(FINAL, input="boost")),
    # sizing attempts of lsup_v1
    "attempt1": (1, variant_of(FINAL, m2_w=0.42, m2_l=2, m3_w=4, m4_l=1, m5_w=1,
                               m5_l=1, m6_w=0.7, m7_w=2, m7_l=1)),
    "attempt2": (1, variant_of(FINAL, m2_w=0.42, m2_l=0.5, m3_w=4, m4_w=0.42, m4_l=1,
                               m5_l=0.5, m6_w=0.42, m7_w=0.6)),
    "attempt3": (1, variant_of(FINAL, m2_w=0.71, m3_w=2.04, m4_w=0.83, m4_l=0.71,
                               m5_l=0.7, m6_w=0.83, m7_w=0.43)),
    # the three variants as drawn
    "lsup_v1":  (1, FINAL),
    "lsup_v2":  (2, variant_of(FINAL, m4_w=0.42, m4_l=8, m1_w=0.42, m1_l=8)),
    "lsup_v3":  (3, variant_of(FINAL, m9_w=0.42, m9_l=16)),
}


def main():
    parser = argparse.ArgumentParser(description="level-up input study")
    parser.add_argument("cases", nargs="*", default=list(CASES))
    parser.add_argument("--signoff", default="build/signoff/link", type=Path)
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    parser.add_argument("--hold", default="2u")
    parser.add_argument("--out", default="build/receiver", type=Path)
    parser.add_argument("--table", default="figures.csv")
    parser.add_argument("--workers", default=3, type=int)
    args = parser.parse_args()

    try:
        jobs = [(case, corner) for case in args.cases for corner in args.corners]
        for case in args.cases:
            if case not in CASES:
                raise StudyError(f"unknown case {case}")

        def work(job):
            case, corner = job
            variant, sizes = CASES[case]
            return run(args.out / case / corner, corner, variant, sizes,
                       args.hold, args.signoff)

        with ThreadPoolExecutor(args.workers) as pool:
            results = list(pool.map(work, jobs))
    except StudyError as error:
        print(f"receiver: {error}", file=sys.stderr)
        return 1

    rows = []
    for (case, corner), figures in zip(jobs, results):
        row = {"case": case, "corner": corner}
        for name in FIGURES:
            value = figures[name]
            row[name] = "no edge" if value is None else f"{value:.4g}"
            print(f"{case} {corner} {name} = {row[name]}")
        rows.append(row)
    args.out.mkdir(parents=True, exist_ok=True)
    with open(args.out / args.table, "w", newline="") as handle:
        writer = csv.DictWriter(handle, ["case", "corner"] + FIGURES)
        writer.writeheader()
        writer.writerows(rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
