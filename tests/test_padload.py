# ===========================================================================
# test_padload.py  Pad load bench and part split against hand sums
# ===========================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "benches" / "padload.sp"
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")

sys.path.insert(0, str(ROOT / "benches"))
import padparts  # noqa: E402

# Hand sum of the linear case, in fF. The MIM is 10 um x 10 um at the kit's
# nominal 2.00 fF/um2 and 0.19 fF/um.
GROUND  = 200.0
SUPPLY  = 50.0
CORE    = 20.0
MIM     = 2.00 * 10 * 10 + 0.19 * 2 * (10 + 10)
HAND    = GROUND + SUPPLY + CORE + MIM
TOLERANCE = 0.03


# ---------------------------------------------------------------------------
# Bench runner, with the models and supply that signoff would add
# ---------------------------------------------------------------------------

def run_bench(tmp_path, cell_text):
    title, body = BENCH.read_text().split("\n", 1)
    header = [
        title,
        f".lib {PDK}/sky130A/libs.tech/combined/sky130.lib.spice tt",
        ".param vdd=1.2",
        ".temp 27",
    ]
    (tmp_path / "cell.spice").write_text(cell_text)
    if cell_text:
        header.append(".include cell.spice")
    (tmp_path / "deck.sp").write_text("\n".join(header) + "\n" + body)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=120)
    figures = {}
    for line in run.stdout.splitlines():
        match = re.match(r"^(\w+) = ([-+0-9.eE]+)$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    failed = run.returncode != 0 or re.search(r"^Error", run.stdout + run.stderr,
                                               re.MULTILINE)
    return figures, bool(failed)


def linear_case(ground=GROUND):
    text = (CASES / "padload_linear.spice").read_text()
    return text.replace("pad  VSS  200f", f"pad  VSS  {ground:g}f")


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def test_bench_matches_hand_sum(tmp_path):
    figures, failed = run_bench(tmp_path, linear_case())
    assert not failed
    assert figures["load_ff"] == pytest.approx(HAND, rel=TOLERANCE)
    assert figures["load_vdd_ff"] == pytest.approx(SUPPLY, rel=TOLERANCE)


def test_bench_follows_a_doubled_capacitor(tmp_path):
    figures, failed = run_bench(tmp_path, linear_case(2 * GROUND))
    assert not failed
    assert figures["load_ff"] == pytest.approx(HAND + GROUND, rel=TOLERANCE)
    assert figures["load_ff"] != pytest.approx(HAND, rel=TOLERANCE)


def test_bench_without_cell_fails(tmp_path):
    figures, failed = run_bench(tmp_path, "")
    assert failed or "load_ff" not in figures


# ---------------------------------------------------------------------------
# Part split
# ---------------------------------------------------------------------------

def test_parts_match_hand_sum():
    figures = padparts.measure(CASES / "padload_linear.spice")
    assert figures["mim"] == pytest.approx(MIM, rel=TOLERANCE)
    assert figures["wiring"] == pytest.approx(GROUND + SUPPLY, rel=0.01)
    assert figures["resistor"] == pytest.approx(CORE, rel=0.01)
    assert figures["total"] == pytest.approx(HAND, rel=TOLERANCE)


def test_parts_missing_netlist_fails():
    with pytest.raises(padparts.PartsError):
        padparts.measure(CASES / "no_such_pad.spice")
    assert padparts.main([str(CASES / "no_such_pad.spice")]) == 1


def test_parts_garbled_netlist_fails():
    with pytest.raises(padparts.PartsError, match="unparsed"):
        padparts.measure(CASES / "padload_garbled.spice")


def test_parts_unknown_corner_fails():
    with pytest.raises(padparts.PartsError, match="corner"):
        padparts.measure(CASES / "padload_linear.spice", corner="nokit")
