# ===========================================================================
# test_power.py  Supply groups and figures of the power study
# ===========================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "study" / "power.py"
CASES  = ROOT / "tests" / "cases"
CELLS  = (CASES / "power_lsdown.spice").read_text()
BENCH  = (ROOT / "benches" / "study" / "power.sp").read_text()

sys.path.insert(0, str(ROOT / "benches" / "study"))
import budget  # noqa: E402
import power   # noqa: E402


def device(text, name):
    return next(line for line in text.split("\n") if line.split()[:1] == [name])


def changed(text):
    return [line for line in text.split("\n") if line not in CELLS.split("\n")]


# ---------------------------------------------------------------------------
# Supply split
# ---------------------------------------------------------------------------

def test_groups_split_by_hand():
    # Two headers by name and the divider by its tap, each fed by its own source
    text, names = power.split_supply(CELLS, ["output=xm16,xmwh", "divider=:tap"], strict=True)
    assert names == ["output", "divider"]
    assert device(text, "xm16").split()[:5] == ["xm16", "hd", "g16", "VDD_output", "VDD_output"]
    assert device(text, "xmwh").split()[3:5] == ["VDD_output", "VDD_output"]
    assert device(text, "xr1").split()[1:4] == ["VDD_divider", "tap", "VSS"]
    assert changed(text) == [device(text, "xm16"), device(text, "xmwh"), device(text, "xr1"),
                             "vsplit_output VDD VDD_output 0", "vsplit_divider VDD VDD_divider 0"]


def test_sources_placed_inside_lsdown():
    text, _ = power.split_supply(CELLS, ["output=xm16"])
    lines = text.split("\n")
    source = lines.index("vsplit_output VDD VDD_output 0")
    assert lines[source + 1] == ".ends"
    assert lines.index(".subckt lsdown in out VDD VSS") < source
    assert source < lines.index(".subckt link in pad core VDD VSS")


def test_body_terminal_is_fed():
    text, _ = power.split_supply(CELLS, ["pass=xgq"])
    assert device(text, "xgq").split()[1:5] == ["vg", "pbs", "vb", "VDD_pass"]


def test_instance_names_match_in_any_case():
    text, _ = power.split_supply(CELLS, ["output=XM16"])
    assert device(text, "xm16").split()[3] == "VDD_output"


@pytest.mark.parametrize("groups", [["output=xm16", "chain=xi1"], ["chain=xi1", "output=xm16"]])
def test_group_order_kept(groups):
    _, names = power.split_supply(CELLS, groups)
    assert names == [group.split("=")[0] for group in groups]


def test_no_groups_leave_the_netlist():
    assert power.split_supply(CELLS, []) == (CELLS, [])


def test_flat_netlist_without_groups_passes():
    flat = CELLS.replace(".subckt lsdown", ".subckt link", 1)
    assert power.split_supply(flat, []) == (flat, [])


# ---------------------------------------------------------------------------
# Groups that must fail
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("group", ["output", "=xm16", "output=", "output=xm16,", "output=,xm16",
                                   "output=:", "out put=xm16", "output=xm16 xmwh", "output=xm16=xmwh"])
def test_garbled_group_fails(group):
    with pytest.raises(budget.BudgetError, match="is not NAME=item,item"):
        power.split_supply(CELLS, [group])


def test_group_given_twice_fails():
    with pytest.raises(budget.BudgetError, match="group output given twice"):
        power.split_supply(CELLS, ["output=xm16", "output=xmwh"])


@pytest.mark.parametrize("groups", [["output=xm16", "bank=:g16"], ["bank=:g16", "output=xm16"]])
def test_device_in_two_groups_fails(groups):
    with pytest.raises(budget.BudgetError, match="xm16 is in groups"):
        power.split_supply(CELLS, groups)


@pytest.mark.parametrize("group, item", [("output=xm16,xm61", "xm61"), ("output=:nowhere", ":nowhere"),
                                         ("chain=xi2", "xi2"), ("chain=:out", ":out")])
def test_item_that_feeds_nothing_fails(group, item):
    with pytest.raises(budget.BudgetError, match=f"{item} feeds no device"):
        power.split_supply(CELLS, [group], strict=True)


def test_group_on_vss_alone_left_out_unless_strict():
    text, names = power.split_supply(CELLS, ["output=xm16", "sink=xi2"])
    assert names == ["output"]
    assert "vsplit_sink" not in text and "VDD_sink" not in text


def test_vdd_past_the_counted_terminals_fails():
    with pytest.raises(budget.BudgetError, match="xbuf of group logic has no VDD terminal"):
        power.split_supply(CELLS, ["logic=xbuf"])


@pytest.mark.parametrize("text, message", [
    (CELLS.replace(".subckt lsdown", ".subckt other"), "0 lsdown subcircuits"),
    (CELLS + "\n" + CELLS, "2 lsdown subcircuits"),
    (CELLS.split(".ends")[0], "no end of the lsdown subcircuit"),
])
def test_netlist_without_one_lsdown_fails(text, message):
    with pytest.raises(budget.BudgetError, match=message):
        power.split_supply(text, ["output=xm16"])


# ---------------------------------------------------------------------------
# Deck and figures
# ---------------------------------------------------------------------------

def test_deck_measures_each_group():
    deck = power.power_deck(BENCH, ["output", "drive"])
    assert not deck.startswith("power study")
    for name in ("output", "drive"):
        measure = f"meas tran i_{name} avg i(v.xdut.xdrv.vsplit_{name}) from=1.85u to=1.95u"
        assert deck.count(measure) == 1
        assert deck.count(f"let g_{name} = i_{name} * supply * 1e6") == 1
        assert deck.count(f'echo "{name}_uw = $&g_{name}"') == 1
    order = [deck.index(text) for text in ("meas tran supply", "meas tran i_output", "let g_output")]
    assert order == sorted(order)


@pytest.mark.parametrize("line", ["meas tran supply find v(VDD)  at=1.9u",
                                  'echo "pad_peak_v = $&v_high"'])
def test_bench_without_its_anchor_fails(line):
    with pytest.raises(budget.BudgetError, match="power.sp: 0 lines"):
        power.power_deck(BENCH.replace(line, "* removed"), ["output"])


def test_printed_power_read():
    # 103.6483 uA from 1.2 V is 124.378 uW, and 71.25 uA of the output group 85.5 uW
    names = list(power.FIGURES) + ["output_uw"]
    figures = budget.printed((CASES / "power_run.txt").read_text(), names, "power_run.txt")
    assert figures == {"p_link_uw": 124.378, "p_ref_uw": 162.03,
                       "saving_pct": 23.2369, "output_uw": 85.5}
    saving = 1 - figures["p_link_uw"] / figures["p_ref_uw"]
    assert saving == pytest.approx(figures["saving_pct"] / 100, abs=1e-5)


def test_missing_group_figure_fails():
    with pytest.raises(budget.BudgetError, match="no figure drive_uw"):
        budget.printed((CASES / "power_run.txt").read_text(), ["p_link_uw", "drive_uw"], "log")


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("arguments, message", [
    (["missing.spice"], "missing.spice: No such file"),
    ([CASES / "power_lsdown.spice", "--group", "output=xm61"], "xm61 feeds no device"),
    ([CASES / "power_lsdown.spice", "--signoff", "none"], "none/spec/link/tt/run.sp: No such file"),
])
def test_command_line_fails_in_one_line(tmp_path, arguments, message):
    command = [sys.executable, str(SCRIPT), *map(str, arguments), "--out", str(tmp_path / "out")]
    done = subprocess.run(command, cwd=tmp_path, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    assert done.returncode == 1 and not done.stdout
    assert done.stderr.startswith("power.py: ") and done.stderr.count("\n") == 1
    assert message in done.stderr
