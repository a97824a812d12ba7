# ===========================================================================
# test_charge.py  Charge equations of lsdown against hand figures
# ===========================================================================

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "study"))
import charge  # noqa: E402

TABLE   = charge.parse_parameters(charge.PARAMETERS)
CHARGES = charge.parse_charges(charge.CHARGES, list(TABLE))


def one_picofarad():
    return charge.Pad([0.0, 1.0], [0.0, 1e-12])


def first_bit(corner, assignments=()):
    parameters = charge.apply(TABLE[corner], list(assignments))
    return charge.first_bit(parameters, charge.Pad(*CHARGES[corner]))


# ---------------------------------------------------------------------------
# Slew and tail
# ---------------------------------------------------------------------------

def test_slew_by_hand():
    # 600 uA for 0.5 ns into 1 pF is 0.300 V
    assert charge.slew(one_picofarad(), 0.0, 600e-6, 0.5e-9) == pytest.approx(0.300, abs=0.01)


def test_slew_phase_by_hand():
    # 630 uA less 30 uA of sink, 0.5 ns after M16 turns on, into 1 pF
    parameters = dict(TABLE["ss_hot"], drive=630.0, sink=30.0, on=1.0, level=0.9)
    volts = charge.voltage_at(parameters, one_picofarad(), 1.5e-9)
    assert volts == pytest.approx(0.300, abs=0.01)


def test_tail_at_one_time_constant():
    gap, swing, tau = 0.1e-3, 0.05, 2e-9
    left = charge.tail(gap, tau, tau, swing)
    assert 1 - left / gap == pytest.approx(1 - 1 / math.e, abs=1e-3)


def test_tail_time_constant_by_hand():
    # 1 pF, n = 1.5 at 125 C, 30 uA: tau = C n Vt / I_sink = 1.716 ns
    parameters = dict(TABLE["ss_hot"], sink=30.0, slope=1.5, temp=125.0)
    phases = charge.timeline(parameters, one_picofarad())
    assert phases["tau"] == pytest.approx(1.716e-9, rel=0.01)


# ---------------------------------------------------------------------------
# Comparison with the link bench
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("corner", ["ss_hot", "tt"])
def test_first_bit_within_ten_percent(corner):
    parameters = TABLE[corner]
    result = charge.compare(first_bit(corner), parameters["simulated"], parameters["held"])
    assert result["passed"]


@pytest.mark.parametrize("share, passed", [(0.099, True), (0.101, False)])
def test_level_just_past_ten_percent_fails(share, passed):
    assert charge.compare(0.6 * (1 + share), 0.6, 10.0)["passed"] is passed


@pytest.mark.parametrize("share, passed", [(0.099, True), (0.101, False)])
def test_shortfall_just_past_ten_percent_fails(share, passed):
    simulated, held = 0.543, 0.5914
    predicted = simulated - share * (held - simulated)
    assert charge.compare(predicted, simulated, held)["passed"] is passed


def test_wrong_corner_shows():
    parameters = TABLE["ss_hot"]
    result = charge.compare(first_bit("tt"), parameters["simulated"], parameters["held"])
    assert not result["passed"]


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_sink_off_by_two_shows(factor):
    parameters = TABLE["ss_hot"]
    level = first_bit("ss_hot", [f"sink={parameters['sink'] * factor}"])
    assert not charge.compare(level, parameters["simulated"], parameters["held"])["passed"]


# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

def without(name):
    return "\n".join(line for line in charge.PARAMETERS.split("\n")
                     if not line.startswith(name + " "))


def test_missing_parameter_fails():
    with pytest.raises(charge.ChargeError, match="no sink"):
        charge.parse_parameters(without("sink"))


def test_garbled_parameter_fails():
    text = charge.PARAMETERS.replace("30.96", "30,96")
    with pytest.raises(charge.ChargeError, match="not a number"):
        charge.parse_parameters(text)


def test_short_row_fails():
    text = "\n".join("hold_share  0.0637" if line.startswith("hold_share") else line
                     for line in charge.PARAMETERS.split("\n"))
    with pytest.raises(charge.ChargeError, match="hold_share: 1 values"):
        charge.parse_parameters(text)


def test_missing_charge_column_fails():
    text = charge.CHARGES.replace("stage_tt", "stage")
    with pytest.raises(charge.ChargeError, match="stage_tt"):
        charge.parse_charges(text, ["ss_hot", "tt"])


@pytest.mark.parametrize("assignment", ["sink=abc", "sink=", "sinc=30", "sink=nan"])
def test_garbled_assignment_fails(assignment):
    with pytest.raises(charge.ChargeError):
        charge.apply(TABLE["ss_hot"], [assignment])


def test_new_sink_moves_level():
    # Twice the sink lowers the level by n Vt ln 2, 38.05 mV at ss_hot
    parameters = TABLE["ss_hot"]
    moved = charge.apply(parameters, [f"sink={parameters['sink'] * 2}"])
    assert parameters["level"] - moved["level"] == pytest.approx(0.03805, abs=0.0005)
    kept = charge.apply(parameters, [f"sink={parameters['sink'] * 2}", "level=0.56"])
    assert kept["level"] == 0.56


def test_sink_above_drive_fails():
    with pytest.raises(charge.ChargeError, match="between 0 and the drive"):
        first_bit("ss_hot", ["sink=700"])


def test_command_line_error_exits_nonzero(capsys):
    assert charge.main(["--set", "drive=fast"]) == 2
    assert "not a number" in capsys.readouterr().err


def test_command_line_passes(capsys):
    assert charge.main([]) == 0
    assert capsys.readouterr().out.count("check               pass") == 2
