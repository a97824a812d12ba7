# ===========================================================================
# test_leakage_hand.py  Leakage bench against the off devices' currents
# ===========================================================================

import os
import pathlib
import re
import subprocess
import sys

import pytest

ROOT     = pathlib.Path(__file__).resolve().parents[1]
HEADER   = ROOT / "tests" / "fixtures" / "ff_hot_header.sp"
HAND     = ROOT / "tests" / "cases" / "leakage_hand.sp"
AGREE    = 0.1


def header():
    kit = os.environ.get("PDK_ROOT")
    if not kit or not pathlib.Path(kit, "sky130A").is_dir():
        pytest.fail("PDK_ROOT does not hold sky130A")
    return HEADER.read_text().replace("PDK_ROOT", kit)


def ngspice(folder, deck):
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return done.stdout


def test_bench_agrees_with_off_devices(tmp_path):
    top = header()

    # Off devices one by one
    hand_dir = tmp_path / "hand"
    hand_dir.mkdir()
    title, body = HAND.read_text().split("\n", 1)
    printed = ngspice(hand_dir, f"{title}\n{top}{body}")
    hand = {name: float(value) for name, value in
            re.findall(r"^(low|high) = (\S+)", printed, re.M)}
    assert set(hand) == {"low", "high"}

    # Leakage bench on the schematic cells
    netlists = tmp_path / "views"
    subprocess.run([sys.executable, str(ROOT / "cells" / "fill.py"), "--out",
                    str(netlists), "--sizes", str(ROOT / "design" / "sizes.toml"),
                    "--cells", str(ROOT / "cells"), "lsup_v1", "lsup_v2", "lsup_v3"],
                   check=True)
    cells = "".join((netlists / "netlist" / f"lsup_v{k}.spice").read_text()
                    for k in (1, 2, 3))
    bench_dir = tmp_path / "bench"
    bench_dir.mkdir()
    title, body = (ROOT / "benches" / "leakage.sp").read_text().split("\n", 1)
    ngspice(bench_dir, f"{title}\n{top}{cells}{body}")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "leakage.py")],
                          capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(bench_dir)})
    assert done.returncode == 0, done.stderr
    bench = dict(line.split(" = ") for line in done.stdout.splitlines())

    assert float(bench["v1_low_na"]) == pytest.approx(hand["low"], rel=AGREE)
    assert float(bench["v1_high_na"]) == pytest.approx(hand["high"], rel=AGREE)
