# ===========================================================================
# test_devices.py  Device set check of the filled cells
# ===========================================================================

import os
import pathlib
import re
import subprocess
import sys

import pytest

ROOT   = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "cells" / "devices.py"
CASES  = ROOT / "tests" / "cases"

OFFENDER = re.compile(r"^devices: (\S+) (\S+) (\S+) L (\S+) "
                      r"(outside the device set|under its least length \S+ um)$")

# The cases of commit d0136e2 are written by tests/cases/devices_d0136e2.sh
LSDOWN_D0136E2 = {name: ("sky130_fd_pr__nfet_01v8_lvt", "0.15")
                  for name in ("xn3", "xn4", "xm15", "xa3", "xa4", "xmd2", "xm17")}
LSUP_V1_D0136E2 = {
    "xm2": ("sky130_fd_pr__pfet_01v8_hvt", "0.15"),
    "xm4": ("sky130_fd_pr__pfet_01v8",     "0.15"),
    "xm5": ("sky130_fd_pr__pfet_01v8",     "0.15"),
    "xm6": ("sky130_fd_pr__nfet_01v8_lvt", "0.15"),
    "xm7": ("sky130_fd_pr__pfet_01v8",     "0.15"),
    "xm8": ("sky130_fd_pr__nfet_01v8",     "0.15"),
}


def check(*args, env=None):
    return subprocess.run(
        [sys.executable, str(SCRIPT), *map(str, args)],
        cwd=ROOT, env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL)


def cases(*names):
    return [CASES / f"devices_{name}.spice" for name in names]


def offenders(run):
    """(cell, instance, model, L) of every offender line on stderr."""
    return [match.groups()[:4] for match in map(OFFENDER.match, run.stderr.splitlines())
            if match]


def assert_one_line(run, *words):
    assert run.returncode == 2
    assert run.stdout == ""
    lines = run.stderr.splitlines()
    assert len(lines) == 1, run.stderr
    assert lines[0].startswith("devices: ")
    for word in words:
        assert word in lines[0]


def table(run):
    rows = [line.split() for line in run.stdout.splitlines()[1:]]
    return {(row[0], row[1]): row for row in rows if row[0] != "devices:"}


# ---------------------------------------------------------------------------
# Least lengths and flavours
# ---------------------------------------------------------------------------

def test_least_lengths_pass():
    run = check(*cases("least"))
    assert run.returncode == 0, run.stderr
    assert run.stderr == ""
    rows = table(run)
    assert [rows["least", name][5] for name in ("xp", "xn", "xf")] == ["0.35", "0.35", "0.5"]
    assert {row[6] for row in rows.values()} == {"pass"}


@pytest.mark.parametrize("case, offender", [
    ("short_nfet",   ("short_nfet",   "xn", "sky130_fd_pr__nfet_01v8_lvt", "0.34")),
    ("short_pfet",   ("short_pfet",   "xp", "sky130_fd_pr__pfet_01v8_lvt", "0.34")),
    ("short_native", ("short_native", "xf", "sky130_fd_pr__nfet_03v3_nvt", "0.49")),
    ("hvt",          ("hvt",          "xp", "sky130_fd_pr__pfet_01v8_hvt", "0.35")),
])
def test_offender_named_beside_sound_cell(case, offender):
    run = check(*cases("least", case))
    assert run.returncode == 1
    assert offenders(run) == [offender]


@pytest.mark.parametrize("case, order", [
    ("pair",          ["xp", "xf"]),
    ("pair_reversed", ["xf", "xp"]),
])
def test_every_offender_named(case, order):
    run = check(*cases(case))
    assert run.returncode == 1
    assert [offender[1] for offender in offenders(run)] == order
    assert "2 outside the set" in run.stderr


def test_format_read_as_spice():
    run = check(*cases("format"))
    assert run.returncode == 1
    assert offenders(run) == [("format", "xn1", "sky130_fd_pr__nfet_01v8_lvt", "3.4e-1")]
    assert sorted(table(run)) == [("format", "xn1"), ("format", "xn2"), ("format", "xp1")]


# ---------------------------------------------------------------------------
# Passive devices and hierarchy
# ---------------------------------------------------------------------------

def test_passive_devices_listed_by_kind():
    run = check(*cases("least", "kinds"))
    assert run.returncode == 0, run.stderr
    kinds = {name: (row[2], row[6]) for (cell, name), row in table(run).items()
             if cell == "kinds"}
    assert kinds == {
        "xdn": ("diode", "pass"), "xdp": ("diode", "pass"),
        "xrh": ("resistor", "pass"), "xrx": ("resistor", "pass"),
        "xc1": ("capacitor", "pass"), "xc2": ("capacitor", "pass"),
    }
    assert "2 capacitors, 2 diodes, 2 resistors, 3 transistors" in run.stdout


def test_cell_instances_are_hierarchy():
    run = check(*cases("least", "top"))
    assert run.returncode == 0, run.stderr
    assert {cell for cell, _ in table(run)} == {"least"}


# ---------------------------------------------------------------------------
# A check that cannot run fails with one line
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("names, words", [
    (["absent"],              ["devices_absent.spice"]),
    (["empty"],               ["devices_empty.spice", "empty"]),
    (["least", "no_length"],  ["devices_no_length.spice", "line 6", "l="]),
    (["least", "text_width"], ["devices_text_width.spice", "line 6", "w=wide"]),
    (["least", "suffix"],     ["devices_suffix.spice", "l=0.35u"]),
    (["least", "primitive"],  ["devices_primitive.spice", "line 7", "r1"]),
    (["kinds"],               ["no transistor", "devices_kinds.spice"]),
    (["least", "nokit"],      ["devices_nokit.spice", "nokit", "kit"]),
    (["top"],                 ["devices_top.spice", "least"]),
])
def test_unreadable_input_fails(names, words):
    assert_one_line(check(*cases(*names)), *words)


def test_file_of_no_bytes_fails(tmp_path):
    empty = tmp_path / "devices_blank.spice"
    empty.write_text("")
    assert_one_line(check(empty), "devices_blank.spice", "empty")


def test_missing_sizes_fail():
    assert_one_line(check("--sizes", CASES / "devices_absent.toml"), "devices_absent.toml")


def test_unset_kit_fails():
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    assert_one_line(check(*cases("least"), env=env), "PDK_ROOT")


def test_absent_kit_folder_fails(tmp_path):
    env = {**os.environ, "PDK_ROOT": str(tmp_path)}
    assert_one_line(check(*cases("least"), env=env), str(tmp_path), "kit")


# ---------------------------------------------------------------------------
# Cells of commit d0136e2 and of this tree
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("cell, expected", [
    ("lsdown",  LSDOWN_D0136E2),
    ("lsup_v1", LSUP_V1_D0136E2),
])
def test_cells_of_d0136e2_fail(cell, expected):
    case = CASES / f"devices_{cell}_d0136e2.spice"
    assert case.read_text().startswith("* Generated by cells/fill.py from commit d0136e2")
    run = check(case)
    assert run.returncode == 1
    named = offenders(run)
    assert len(named) == len(expected)
    assert {instance: (model, length) for _, instance, model, length in named} == expected
    assert {offender[0] for offender in named} == {cell}


def test_every_schematic_read():
    run = check()
    assert run.returncode in (0, 1), run.stderr
    cells = {cell for cell, _ in table(run)}
    assert cells == {"sigpad", "lsdown", "lsup_v1", "lsup_v2", "lsup_v3"}


def test_cells_within_set():
    run = check()
    assert run.returncode == 0, run.stderr
