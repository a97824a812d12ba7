# ===========================================================================
# test_delay.py  Edge delay measurement on synthetic waveforms
# ===========================================================================

import math
import pathlib
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import delay  # noqa: E402

VDD   = 1.2
SWING = 0.6
EDGE  = 0.2e-9
LIMIT = 1.5e-9


# ---------------------------------------------------------------------------
# Synthetic waveforms
# ---------------------------------------------------------------------------

def ramps(events, initial, high, end, step=10e-12):
    """A waveform from (time, level) steps, each taking EDGE to change."""
    points = [(0.0, initial)]
    level = initial
    for when, target in events:
        if when + EDGE / 2 >= end:
            break
        points += [(when - EDGE / 2, level), (when + EDGE / 2, target)]
        level = target
    points.append((end, level))
    times = numpy.arange(0.0, end + step / 2, step)
    return times, numpy.interp(times, *zip(*points)) * high


def cell(edges, first, delays, inverting, end=40e-9):
    """Input and output of a cell; delays[k] follows the input edge edges[k]."""
    inputs, outputs = [], []
    level = first
    for when, lag in zip(edges, delays):
        level = 1 - level
        inputs.append((when, level))
        outputs.append((when + lag, 1 - level if inverting else level))
    times, vin = ramps(inputs, first, SWING, end)
    _, vout = ramps(outputs, 1 - first if inverting else first, VDD, end)
    return times, vin, vout


def measured(times, vin, vout, inverting=True):
    return delay.edge_delays(times, vin, vout, SWING / 2, VDD / 2, inverting=inverting)


def close(values, expected):
    return len(values) == len(expected) and all(
        abs(value - wanted) < 1e-13 for value, wanted in zip(values, expected))


# ---------------------------------------------------------------------------
# Pairing and polarity
# ---------------------------------------------------------------------------

def test_inverting_rise_after_fall():
    # Input low first, so its rising edge comes first and the output falls
    times, vin, vout = cell([5e-9, 15e-9, 25e-9, 35e-9], 0, [0.4e-9, 0.9e-9, 0.5e-9, 1.1e-9], True)
    delays = measured(times, vin, vout)
    assert close(delays["fall"], [0.4e-9, 0.5e-9])
    assert close(delays["rise"], [0.9e-9, 1.1e-9])


def test_inverting_fall_after_rise():
    times, vin, vout = cell([5e-9, 15e-9, 25e-9], 1, [0.7e-9, 0.3e-9, 0.8e-9], True)
    delays = measured(times, vin, vout)
    assert close(delays["rise"], [0.7e-9, 0.8e-9])
    assert close(delays["fall"], [0.3e-9])


@pytest.mark.parametrize("first, rise, fall", [(0, [0.6e-9], [1.2e-9]),
                                               (1, [1.2e-9], [0.6e-9])])
def test_non_inverting_both_orders(first, rise, fall):
    times, vin, vout = cell([5e-9, 15e-9], first, [0.6e-9, 1.2e-9], False)
    delays = measured(times, vin, vout, inverting=False)
    assert close(delays["rise"], rise)
    assert close(delays["fall"], fall)


def test_inverting_pairing_rejected_on_non_inverting_cell():
    times, vin, vout = cell([5e-9, 15e-9], 0, [0.6e-9, 0.6e-9], False)
    with pytest.raises(delay.DelayError, match="no output falling"):
        measured(times, vin, vout, inverting=True)


def test_scalar_and_point_thresholds_agree():
    times, vin, vout = cell([5e-9, 15e-9], 0, [0.6e-9, 0.8e-9], True)
    scalar = measured(times, vin, vout)
    points = delay.edge_delays(times, vin, vout, numpy.full(len(times), SWING / 2),
                               numpy.full(len(times), VDD / 2))
    assert scalar == points


def test_touching_threshold_is_no_crossing():
    times = [0.0, 1e-9, 2e-9, 3e-9]
    assert delay.crossings(times, [0.0, 0.3, 0.0, 0.6], [0.3] * 4) == [(2e-9 + 0.5e-9, 1)]


# ---------------------------------------------------------------------------
# Limit and worst
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("lag, inside", [(1.49e-9, True), (1.51e-9, False)])
def test_around_the_limit(lag, inside):
    times, vin, vout = cell([5e-9, 15e-9], 0, [0.5e-9, lag], True)
    rise = delay.worst(measured(times, vin, vout)["rise"])
    assert abs(rise - lag) < 1e-13
    assert (rise <= LIMIT) == inside


@pytest.mark.parametrize("lags", [[1.3e-9, 0.2e-9, 0.9e-9, 0.4e-9],
                                  [0.9e-9, 0.4e-9, 1.3e-9, 0.2e-9]])
def test_worst_in_both_orders(lags):
    times, vin, vout = cell([5e-9, 15e-9, 25e-9, 35e-9], 0, lags, True)
    delays = measured(times, vin, vout)
    assert abs(delay.worst(delays["fall"]) - max(lags[0], lags[2])) < 1e-13
    assert abs(delay.worst(delays["rise"]) - max(lags[1], lags[3])) < 1e-13


@pytest.mark.parametrize("values, greatest", [([2e-9, 1e-9], 2e-9), ([1e-9, 2e-9], 2e-9)])
def test_worst_list_both_orders(values, greatest):
    assert delay.worst(values) == greatest


@pytest.mark.parametrize("values", [[], [1e-9, math.nan], ["x"]])
def test_worst_rejects_bad_lists(values):
    with pytest.raises(delay.DelayError):
        delay.worst(values)


# ---------------------------------------------------------------------------
# Waveforms that never cross and garbled input
# ---------------------------------------------------------------------------

def test_output_never_crosses():
    times, vin, _ = cell([5e-9, 15e-9], 0, [0.5e-9, 0.5e-9], True)
    with pytest.raises(delay.DelayError, match="no output falling"):
        measured(times, vin, numpy.full(len(times), VDD * 0.49))


def test_input_never_crosses():
    times, _, vout = cell([5e-9, 15e-9], 0, [0.5e-9, 0.5e-9], True)
    with pytest.raises(delay.DelayError, match="never crosses"):
        measured(times, numpy.full(len(times), SWING * 0.4), vout)


def test_output_edge_after_next_input_edge():
    # The second output edge comes after the third input edge
    times, vin, vout = cell([5e-9, 15e-9, 16e-9], 0, [0.5e-9, 1.5e-9, 0.8e-9], True)
    with pytest.raises(delay.DelayError, match="before 1.6"):
        measured(times, vin, vout)


def test_last_output_edge_missing():
    times, vin, vout = cell([5e-9, 15e-9], 0, [0.5e-9, 30e-9], True, end=30e-9)
    with pytest.raises(delay.DelayError, match="before the end"):
        measured(times, vin, vout)


def test_unequal_lengths():
    times, vin, vout = cell([5e-9], 0, [0.5e-9], True)
    with pytest.raises(delay.DelayError, match="unequal"):
        measured(times, vin[:-1], vout)


def test_threshold_of_wrong_length():
    times, vin, vout = cell([5e-9], 0, [0.5e-9], True)
    with pytest.raises(delay.DelayError, match="values for"):
        delay.edge_delays(times, vin, vout, SWING / 2, [VDD / 2] * 3)


@pytest.mark.parametrize("count", [0, 1])
def test_too_few_points(count):
    with pytest.raises(delay.DelayError, match="at least two"):
        delay.edge_delays([0.0] * count, [0.0] * count, [0.0] * count, 0.3, 0.6)


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_not_finite(bad):
    times, vin, vout = cell([5e-9], 0, [0.5e-9], True)
    vout[100] = bad
    with pytest.raises(delay.DelayError, match="NaN"):
        measured(times, vin, vout)


@pytest.mark.parametrize("index, step", [(50, 0.0), (50, -1e-12)])
def test_time_not_increasing(index, step):
    times, vin, vout = cell([5e-9], 0, [0.5e-9], True)
    times = times.copy()
    times[index] = times[index - 1] + step
    with pytest.raises(delay.DelayError, match="does not increase"):
        measured(times, vin, vout)


def test_text_in_place_of_numbers():
    with pytest.raises(delay.DelayError, match="not a sequence"):
        delay.edge_delays([0.0, 1e-9], ["0", "x"], [0.0, 1.2], 0.3, 0.6)
