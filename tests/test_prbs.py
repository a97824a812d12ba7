# ===========================================================================
# test_prbs.py  PRBS7 source against a Python LFSR
# ===========================================================================

import os
import pathlib
import re
import subprocess

import numpy
import pytest

ROOT     = pathlib.Path(__file__).resolve().parents[1]
CASES    = ROOT / "tests" / "cases"
WINDOW   = 1.1e-6
START    = 2.0e-6
LEAD_END = 20.0e-9
UNIT     = 5.0e-9
EDGE     = 0.1e-9
BITS     = 32
HIGH     = 1.2

# Seed from q7 down to q1, as wired in benches/prbs.sp
SEED = "0010101"


def python_lfsr(seed, count):
    register = [int(bit) for bit in reversed(seed)]
    bits = []
    for _ in range(count):
        bits.append(register[6])
        feedback = register[5] ^ register[6]
        register = [feedback] + register[:6]
    return bits


def runs(bits):
    lengths = {0: 0, 1: 0}
    length = 1
    for before, after in zip(bits, bits[1:] + [None]):
        if after == before:
            length += 1
        else:
            lengths[before] = max(lengths[before], length)
            length = 1
    return lengths


# ---------------------------------------------------------------------------
# Simulated source
# ---------------------------------------------------------------------------

def simulate(folder, deck, output):
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", str(CASES / deck)], cwd=folder,
                            capture_output=True, text=True, env=dict(os.environ, HOME=str(folder)))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "error" not in (result.stdout + result.stderr).lower()
    table = numpy.loadtxt(folder / output, skiprows=1)
    return table[:, 0], table[:, 1]


def operating_level(path):
    match = re.fullmatch(r"v\(data\) = (\S+)\n", path.read_text())
    assert match, path.read_text()
    return float(match.group(1))


def sequence(times, data, start=START):
    centres = start + (numpy.arange(BITS) + 0.5) * UNIT
    levels = numpy.interp(centres, times, data)
    assert numpy.all((levels < 0.01) | (levels > HIGH - 0.01))
    return [int(level > HIGH / 2) for level in levels]


def crossings(times, data):
    above = data > HIGH / 2
    edges = []
    for i in numpy.nonzero(above[1:] != above[:-1])[0]:
        share = (HIGH / 2 - data[i]) / (data[i + 1] - data[i])
        edges.append(times[i] + share * (times[i + 1] - times[i]))
    return numpy.array(edges)


@pytest.fixture(scope="module")
def waves(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("prbs"), "prbs_alone.sp", "prbs_waves.txt")


@pytest.fixture(scope="module")
def window_waves(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("prbs_window"), "prbs_window.sp",
                    "prbs_window_waves.txt")


@pytest.fixture(scope="module")
def lead_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("prbs_lead")
    times, data = simulate(folder, "prbs_lead.sp", "prbs_lead_waves.txt")
    return operating_level(folder / "prbs_lead_op.txt"), times, data


@pytest.fixture(scope="module")
def simulated(waves):
    return sequence(*waves)


# ---------------------------------------------------------------------------
# Sequence
# ---------------------------------------------------------------------------

def test_sequence_matches_python_lfsr(simulated):
    assert simulated == python_lfsr(SEED, BITS)


def test_python_lfsr_is_maximal():
    bits = python_lfsr(SEED, 2 * 127)
    assert bits[:127] == bits[127:]
    assert all(bits[:127] != bits[shift:shift + 127] for shift in range(1, 127))
    assert sum(bits[:127]) == 64


def test_first_bit_and_runs(simulated):
    assert simulated[0] == 0
    lengths = runs(simulated)
    assert lengths[0] >= 6
    assert lengths[1] >= 6


def test_runs_counts_both_values():
    assert runs([0, 0, 1, 1, 1, 0]) == {0: 2, 1: 3}
    assert runs([1, 1, 1, 0, 0, 0, 0]) == {0: 4, 1: 3}


# ---------------------------------------------------------------------------
# Timing
# ---------------------------------------------------------------------------

def test_input_held_low_before_start(waves):
    times, data = waves
    assert times[0] == 0
    assert numpy.max(numpy.abs(data[times < START + 0.5 * UNIT])) < 1e-6


def test_edges_on_bit_grid(waves, simulated):
    edges = crossings(*waves)
    expected = [START + k * UNIT for k in range(1, BITS)
                if simulated[k] != simulated[k - 1]]
    assert len(edges) == len(expected)
    assert numpy.max(numpy.abs(edges - expected)) < 0.02e-9


# ---------------------------------------------------------------------------
# High window before the data
# ---------------------------------------------------------------------------

def test_window_keeps_the_sequence(window_waves, simulated):
    assert sequence(*window_waves) == simulated


def test_window_levels(window_waves):
    times, data = window_waves
    assert numpy.max(numpy.abs(data[times < WINDOW - EDGE])) < 1e-6
    inside = (times > WINDOW + EDGE) & (times < START - EDGE)
    assert numpy.max(numpy.abs(data[inside] - HIGH)) < 1e-6


def test_window_edges_on_time(window_waves, simulated):
    expected = [WINDOW, START] + [START + k * UNIT for k in range(1, BITS)
                                  if simulated[k] != simulated[k - 1]]
    edges = crossings(*window_waves)
    assert len(edges) == len(expected)
    assert numpy.max(numpy.abs(edges - expected)) < 0.02e-9


# ---------------------------------------------------------------------------
# High from the operating point until the data
# ---------------------------------------------------------------------------

def test_lead_operating_point_is_high(lead_run):
    level, times, data = lead_run
    assert abs(level - HIGH) < 1e-6
    assert times[0] == 0 and abs(data[0] - HIGH) < 1e-6


def test_lead_high_until_the_first_edge(lead_run):
    _, times, data = lead_run
    assert numpy.max(numpy.abs(data[times < LEAD_END - EDGE] - HIGH)) < 1e-6
    edges = crossings(times, data)
    assert abs(edges[0] - LEAD_END) < 0.02e-9
    assert data[numpy.searchsorted(times, LEAD_END + EDGE)] < 0.01


def test_lead_sequence_matches_python_lfsr(lead_run):
    _, times, data = lead_run
    assert sequence(times, data, start=LEAD_END) == python_lfsr(SEED, BITS)


def test_lead_edges_on_grid(lead_run):
    _, times, data = lead_run
    bits = python_lfsr(SEED, BITS)
    expected = [LEAD_END] + [LEAD_END + k * UNIT for k in range(1, BITS)
                             if bits[k] != bits[k - 1]]
    edges = crossings(times, data)
    assert len(edges) == len(expected)
    assert numpy.max(numpy.abs(edges - expected)) < 0.02e-9


@pytest.mark.parametrize("text", ["", "v(data) = 1.2x\n", "v(data) = 1.2\nv(data) = 1.2\n",
                                  "v(other) = 1.2\n"])
def test_garbled_operating_level_fails(tmp_path, text):
    (tmp_path / "op.txt").write_text(text)
    with pytest.raises((AssertionError, ValueError)):
        operating_level(tmp_path / "op.txt")
