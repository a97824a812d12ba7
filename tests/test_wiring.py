# ===========================================================================
# test_wiring.py  Extracted wiring and gate load of each net
# ===========================================================================

import os
import pathlib
import re
import subprocess
import sys

import pytest

ROOT   = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "wiring.py"
CASES  = ROOT / "tests" / "cases"
MODELS = CASES / "wiring_models.spice"

sys.path.insert(0, str(ROOT / "benches"))
import wiring  # noqa: E402

# Kit figures by hand, in fF/um2 and fF/um: epsrox eps0 / toxe with eps0 in
# fF/um and toxe in um, and cgso + cgdo
EPSILON_0 = 8.8541878128e-3
COX_N     = 3.9 * EPSILON_0 / 4.148e-3
COX_P     = 3.9 * EPSILON_0 / 4.23e-3
COX_V     = 3.9 * EPSILON_0 / 11.6e-3
OVERLAP_N = 2 * 0.2392894381
OVERLAP_P = 2 * 0.02
OVERLAP_V = 2 * 0.2517561582


def load(cox, overlap, width, length):
    return width * length * cox + width * overlap


# Gate loads of the chain of wiring_cell.spice, in fF
GATE_A = load(COX_P, OVERLAP_P, 2, 0.35) + load(COX_N, OVERLAP_N, 1, 0.35)
GATE_B = load(COX_P, OVERLAP_P, 4, 0.35) + load(COX_N, OVERLAP_N, 2, 0.35) \
    + load(COX_N, OVERLAP_N, 2, 2)
GATE_Y = load(COX_V, OVERLAP_V, 4, 0.5)


# ---------------------------------------------------------------------------
# Runs and report
# ---------------------------------------------------------------------------

def run(extracted, schematics, cell, *extra, models=MODELS, env=None):
    command = [sys.executable, str(SCRIPT), "--extracted", str(extracted),
               "--schematic", *map(str, schematics), "--cell", cell, *map(str, extra)]
    if models is not None:
        command += ["--models", str(models)]
    return subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)


def report(extracted, schematics=(CASES / "wiring_cell.spice",), cell="chain", *extra, **options):
    result = run(extracted, schematics, cell, *extra, **options)
    assert result.returncode == 0, result.stderr
    return result.stdout


def rows(text):
    """Report rows by net, and the net names in report order."""
    lines = text.splitlines()
    start = next(k for k, line in enumerate(lines) if line.startswith("rank  net"))
    found, order = {}, []
    for line in lines[start + 1:]:
        if not line.strip():
            break
        fields = re.split(r"\s{2,}", line.strip())
        rank, net, schematic, wiring_ff, gate_ff, ratio = fields[:6]
        found[net] = {"rank": rank, "schematic": schematic, "wiring": number(wiring_ff),
                      "gate": number(gate_ff), "ratio": ratio,
                      "note": fields[6] if len(fields) > 6 else ""}
        order.append(net)
    return found, order


def number(text):
    return None if text == "-" else float(text)


def close(value, expected):
    return value is not None and abs(value - expected) < 1.5e-3


def fails(*args, **options):
    result = run(*args, **options)
    assert result.returncode != 0
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("wiring: "), result.stderr
    assert result.stdout == ""
    return lines[0]


def variant(tmp_path, case, old, new, name=None):
    text = (CASES / case).read_text()
    assert old in text
    path = tmp_path / (name or case)
    path.write_text(text.replace(old, new))
    return path


# ---------------------------------------------------------------------------
# Hand sums
# ---------------------------------------------------------------------------

def test_hand_sums_of_the_chain():
    text = report(CASES / "wiring_cell_extracted.spice")
    found, order = rows(text)

    # a coupling capacitor counts on both of its nets
    assert close(found["a"]["wiring"], 1.5 + 2.25 + 0.5)
    assert close(found["b"]["wiring"], 0.5 + 3.5 + 0.75)
    assert close(found["y"]["wiring"], 4.0 + 0.75 + 1.0)
    assert close(found["VDD"]["wiring"], 10.0 + 1.5)
    assert close(found["VSS"]["wiring"], 10.0 + 2.25 + 3.5 + 4.0 + 0.2 + 0.1 + 1.0)
    assert "Extracted capacitance of chain: 23.800 fF in 10 capacitors" in text

    assert close(found["a"]["gate"], GATE_A)
    assert close(found["b"]["gate"], GATE_B)
    assert close(found["y"]["gate"], GATE_Y)
    assert found["VSS"]["gate"] == 0.0
    assert found["a"]["ratio"] == f"{4.25 / GATE_A:.2f}"

    assert order == ["VSS", "VDD", "y", "b", "a", "net_1_25_2_5", "stray", "mid"]
    assert [found[net]["rank"] for net in order] == ["1", "2", "3", "4", "5", "6", "7", "-"]


def test_unnamed_absent_and_stray_nets_are_marked():
    found, _ = rows(report(CASES / "wiring_cell_extracted.spice"))
    assert found["net_1_25_2_5"]["note"] == "unnamed"
    assert close(found["net_1_25_2_5"]["wiring"], 0.2)
    assert found["net_1_25_2_5"]["gate"] is None
    assert found["stray"]["note"] == "not in schematic"
    assert close(found["stray"]["wiring"], 0.1)
    assert found["mid"]["note"] == "not extracted"
    assert found["mid"]["wiring"] is None
    assert all(found[net]["note"] == "" for net in ("a", "b", "y", "VDD", "VSS"))


def test_logic_total_counts_shared_capacitors_on_both_nets():
    text = report(CASES / "wiring_cell_extracted.spice", (CASES / "wiring_cell.spice",),
                  "chain", "--logic", "a,b,y")
    total = re.search(r"logic total  wiring (\S+) fF  gate (\S+) fF  wiring/gate (\S+)", text)
    assert close(float(total.group(1)), 4.25 + 4.75 + 5.75)
    assert close(float(total.group(2)), GATE_A + GATE_B + GATE_Y)
    shared = re.search(r"Of the wiring, (\S+) fF lies between two of these nets", text)
    assert close(float(shared.group(1)), 0.5 + 0.75)


@pytest.mark.parametrize("case, first, second", [
    ("wiring_order.spice",          "a", "b"),
    ("wiring_order_reversed.spice", "b", "a"),
])
def test_largest_net_ranks_first_in_both_orders(case, first, second):
    found, order = rows(report(CASES / case))
    assert order[0] == first
    assert close(found[first]["wiring"], 3.0)
    assert close(found[second]["wiring"], 2.0)
    assert order.index(first) < order.index("VDD") < order.index(second)


def test_subcell_nets_map_to_the_hierarchy():
    found, _ = rows(report(CASES / "wiring_top_extracted.spice",
                           (CASES / "wiring_top.spice", CASES / "wiring_cell.spice"), "top"))
    assert found["xc_b"]["schematic"] == "xc/b"
    assert found["xc_mid"]["schematic"] == "xc/mid"
    assert found["in"]["schematic"] == "in"
    assert close(found["xc_b"]["wiring"], 2.5)
    assert close(found["VSS"]["wiring"], 6.25)
    assert close(found["in"]["gate"], GATE_A)
    assert close(found["xc_b"]["gate"], GATE_B)
    assert close(found["out"]["gate"], GATE_Y + load(COX_N, OVERLAP_N, 1, 0.35))
    assert all(row["note"] == "" for row in found.values())


def test_report_names_the_kit_figures_and_cards(tmp_path):
    out = tmp_path / "chain.txt"
    result = run(CASES / "wiring_cell_extracted.spice", (CASES / "wiring_cell.spice",),
                 "chain", "--out", out)
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("wiring: chain 8 nets")
    text = out.read_text()
    assert "combined/continuous/models_fet.spice nlowvt_model.*" in text
    cards = re.findall(r"^sky130_fd_pr__nfet_01v8_lvt\s+(nlowvt_model\.\d+)\s+\d+"
                       r"\s+(.+?)\s{2,}(.+?)\s{2,}(\d+)$", text, re.MULTILINE)
    assert cards == [("nlowvt_model.1", "0.35 to 1", "0.42 to 5", "2"),
                     ("nlowvt_model.2", "1 to 20",   "0.42 to 5", "1")]
    assert "counted on both" in text


# ---------------------------------------------------------------------------
# Gate load by hand against the kit
# ---------------------------------------------------------------------------

def kit():
    root = os.environ.get("PDK_ROOT")
    path = pathlib.Path(root or "") / wiring.KIT_FOLDER / wiring.KIT_FILE
    if not root or not path.is_file():
        pytest.fail(f"PDK_ROOT does not hold {wiring.KIT_FOLDER}/{wiring.KIT_FILE}")
    return path


def test_gate_load_of_one_device_by_hand():
    # W 1.5 um, L 0.35 um: 0.525 um2 at 3.9 x 8.854e-3 / 4.148 = 8.3246 fF/um2
    # is 4.3704 fF, and 1.5 um x 2 x 0.23929 fF/um of overlap is 0.7179 fF
    expected = 0.525 * 8.3246 + 1.5 * 2 * 0.23929
    assert abs(expected - 5.0883) < 1e-3
    found, _ = rows(report(CASES / "wiring_one_extracted.spice", (CASES / "wiring_one.spice",),
                           "one", models=kit()))
    assert close(found["g"]["gate"], expected)
    assert close(found["g"]["wiring"], 1.0)
    assert found["d"]["gate"] == 0.0


def test_every_card_of_the_kit_holds_the_table():
    path = kit()
    cards = wiring.read_cards(path)
    for model, found in cards.items():
        assert len(found) > 1
        for card in found:
            wiring.check_card(card, model, path)


def test_kit_by_default_from_pdk_root():
    kit()
    found, _ = rows(report(CASES / "wiring_one_extracted.spice", (CASES / "wiring_one.spice",),
                           "one", models=None))
    assert close(found["g"]["gate"], 5.0883)


# ---------------------------------------------------------------------------
# Bins
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("length, holds", [
    ("0.35",   True),
    ("0.349",  False),
    ("19.999", True),
    ("20",     False),
])
def test_length_at_the_ends_of_the_bins(tmp_path, length, holds):
    schematic = variant(tmp_path, "wiring_one.spice", "l=0.35", f"l={length}")
    args = (CASES / "wiring_one_extracted.spice", (schematic,), "one")
    if holds:
        assert run(*args).returncode == 0
    else:
        assert "lies in no card of sky130_fd_pr__nfet_01v8_lvt" in fails(*args)


def test_card_whose_figure_differs_from_the_table_fails(tmp_path):
    models = variant(tmp_path, "wiring_models.spice", "cgso = 2.392894381E-10", "cgso = 2.5E-10")
    error = fails(CASES / "wiring_cell_extracted.spice", (CASES / "wiring_cell.spice",), "chain",
                  models=models)
    assert "card nlowvt_model.2 gives cgso=2.5e-10" in error


def test_card_over_another_ratio_fails(tmp_path):
    models = variant(tmp_path, "wiring_models.spice", "{2E-11/sw_func_tox_lv_ratio} cgdo",
                     "{2E-11/sw_func_tox_hv_ratio} cgdo")
    error = fails(CASES / "wiring_cell_extracted.spice", (CASES / "wiring_cell.spice",), "chain",
                  models=models)
    assert "card plowvt_model.1 cgso: cannot read" in error


def test_card_without_limits_fails(tmp_path):
    models = variant(tmp_path, "wiring_models.spice", "lmin = 5E-7 ", "")
    assert "card ntvnative_model.1 has no readable bin limits" in \
        fails(CASES / "wiring_cell_extracted.spice", (CASES / "wiring_cell.spice",), "chain",
              models=models)


def test_no_pdk_root_and_no_models_fails():
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    assert "PDK_ROOT" in fails(CASES / "wiring_cell_extracted.spice",
                               (CASES / "wiring_cell.spice",), "chain", models=None, env=env)


# ---------------------------------------------------------------------------
# Missing and garbled input
# ---------------------------------------------------------------------------

def test_missing_files_fail(tmp_path):
    extracted, schematic = CASES / "wiring_cell_extracted.spice", CASES / "wiring_cell.spice"
    assert "No such file" in fails(tmp_path / "none.spice", (schematic,), "chain")
    assert "No such file" in fails(extracted, (tmp_path / "none.spice",), "chain")
    assert "No such file" in fails(extracted, (schematic,), "chain", models=tmp_path / "none")


def test_no_report_is_left_on_failure(tmp_path):
    out = tmp_path / "chain.txt"
    out.write_text("report of an earlier run\n")
    fails(CASES / "wiring_garbled.spice", (CASES / "wiring_cell.spice",), "chain", "--out", out)
    assert not out.exists()


def test_capacitor_value_that_is_no_number_fails():
    error = fails(CASES / "wiring_garbled.spice", (CASES / "wiring_cell.spice",), "chain")
    assert "wiring_garbled.spice:7: capacitor value '1.5e-15x' is not a number" in error


def test_unparsed_line_fails():
    error = fails(CASES / "wiring_unparsed.spice", (CASES / "wiring_cell.spice",), "chain")
    assert "wiring_unparsed.spice:7: cannot read 'R0 a y 10'" in error


@pytest.mark.parametrize("old, new, reason", [
    ("Cw8 VSS stray 1e-16", "Cw8 VSS stray 1e-16 m=2", "cannot read capacitor"),
    ("Cw8 VSS stray 1e-16", "Cw8 VSS stray -1e-16",    "negative or not finite"),
    ("Cw8 VSS stray 1e-16", "Cw8 VSS stray 1e400",     "negative or not finite"),
    (".ends chain",         "",                        "is not closed"),
    (".subckt chain a y VDD VSS", ".subckt other a y VDD VSS", "is not the one .subckt chain"),
    ("Cw9 VSS y 1f\n.ends chain", ".ends chain\nCw9 VSS y 1f", "follows the end of chain"),
    ("X7 stray VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35",
     "X7 stray w=1 VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt", "cannot read device"),
    (".ends chain", ".ends chain\n.param z=1", "follows the end of chain"),
])
def test_garbled_extracted_netlist_fails(tmp_path, old, new, reason):
    extracted = variant(tmp_path, "wiring_cell_extracted.spice", old, new)
    assert reason in fails(extracted, (CASES / "wiring_cell.spice",), "chain")


def test_extraction_without_capacitors_fails(tmp_path):
    extracted = tmp_path / "chain.spice"
    extracted.write_text(".subckt chain a y VDD VSS\nX0 y a VSS VSS sky130_fd_pr__nfet_01v8_lvt "
                         "w=1 l=0.35\n.ends chain\n")
    assert "no extracted capacitor" in fails(extracted, (CASES / "wiring_cell.spice",), "chain")


def test_empty_extraction_fails(tmp_path):
    extracted = tmp_path / "chain.spice"
    extracted.write_text("")
    assert "no .subckt chain" in fails(extracted, (CASES / "wiring_cell.spice",), "chain")


def test_unknown_model_fails():
    error = fails(CASES / "wiring_cell_extracted.spice", (CASES / "wiring_nokit.spice",), "chain")
    assert "unknown model nokit" in error


@pytest.mark.parametrize("old, new, reason", [
    ("w=1  l=0.35", "w=1u  l=0.35", "not a plain number in um"),
    ("w=1  l=0.35", "l=0.35",       "no w="),
    ("xn1  b    a  VSS  VSS", "xn1  b    a  VSS", "3 nodes, expected d g s b"),
    (".ends chain", "",             "is not closed"),
])
def test_garbled_schematic_fails(tmp_path, old, new, reason):
    schematic = variant(tmp_path, "wiring_cell.spice", old, new)
    assert reason in fails(CASES / "wiring_cell_extracted.spice", (schematic,), "chain")


def test_cell_missing_from_the_schematic_fails():
    assert "no .subckt top in the schematic" in \
        fails(CASES / "wiring_top_extracted.spice", (CASES / "wiring_cell.spice",), "top")
    assert "xc of top: unknown model chain" in \
        fails(CASES / "wiring_top_extracted.spice", (CASES / "wiring_top.spice",), "top")


@pytest.mark.parametrize("logic, reason", [
    ("a,q",            "logic net q is not a net of the extracted cell"),
    ("a,b,a",          "logic net a is given twice"),
    ("a,net_1_25_2_5", "logic net net_1_25_2_5 is not a net of the schematic"),
    ("a,mid",          "logic net mid is not a net of the extracted cell"),
    ("a,,b",           "has an empty name"),
])
def test_bad_logic_list_fails(logic, reason):
    assert reason in fails(CASES / "wiring_cell_extracted.spice", (CASES / "wiring_cell.spice",),
                           "chain", "--logic", logic)
