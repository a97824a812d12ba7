#!/usr/bin/env python3
# ===========================================================================
# charge.py  First-bit level of lsdown from its charge equations
# ===========================================================================

import argparse
import math
import sys

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19
TOLERANCE = 0.10
FACTORS   = (2.0, 0.5)


class ChargeError(Exception):
    pass


# ---------------------------------------------------------------------------
# Extracted parameters
# ---------------------------------------------------------------------------

# Each run is a short deck on the sign-off's corner header with the stand-in
# diode cards. The bias run is an operating point of lsdown on the extracted
# sigpad with the input low, and the pulse run is one falling input over a low
# pad. The stage run sweeps the output stage on ideal sources with vg at the
# bias run's vb, the gate run takes its small-signal load at 10 MHz, and the
# pad run ramps the extracted sigpad alone.
#
# The sink is taken at the mean vbn of the pulse run, not at the bias run's
# vbn. The pulsed sink's drain lifts vbn by about 60 mV as the pad rises, so
# the 16 units draw about twice their static current during the first bit.

PARAMETERS = """
name        ss_hot   tt       unit  source
vdd         1.14     1.20     V     sign-off corner header
temp        125      27       C     sign-off corner header
start       0.0      0.0      V     link bench, pad low before the falling input
sample      4.9      4.9      ns    link bench, 0.1 ns before the next data edge
on          1.277    0.908    ns    pulse run, input through VDD/2 to g16 through VDD/2
pulse       5.115    3.515    ns    pulse run, width of pulse at VDD/2
drive       642.1    860.4    uA    stage run, M16 and follower current averaged from start to slew end
sink        30.96    31.17    uA    stage run, 16 sink units at the mean vbn of the pulse run
hold_share  0.0637   0.0636   -     stage run, weak sink unit over all 16 units
level       0.5577   0.5938   V     stage run, pad where the followers carry the sink current
slope       1.600    1.673    -     stage run, follower current against its source, last 50 mV
held        0.5914   0.6194   V     bias run, pad held by the weak stage
simulated   0.543    0.586    V     link bench, least settled level of a first charged bit
"""

# Charge against pad voltage in fC, from the pad run and the gate run
CHARGES = """
volts  pad_ss_hot  stage_ss_hot  pad_tt   stage_tt
0.00     0.00        0.00          0.00     0.00
0.05    55.97       12.97         50.11    13.12
0.10   111.77       25.43        100.11    25.33
0.15   167.25       37.05        149.89    36.34
0.20   222.44       47.51        199.47    45.83
0.25   277.38       56.96        248.88    54.71
0.30   332.10       65.55        298.13    63.85
0.35   386.62       72.83        347.25    72.42
0.40   440.98       78.38        396.24    79.59
0.45   495.20       82.62        445.12    85.37
0.50   549.28       86.01        493.91    89.78
0.55   603.27       88.75        542.61    93.15
0.60   657.16       91.06        591.25    95.86
0.65   710.99       93.06        639.83    98.08
0.70   764.77       94.84        688.36   100.02
"""

REQUIRED = ("vdd", "temp", "start", "sample", "on", "pulse", "drive", "sink",
            "hold_share", "level", "slope", "held", "simulated")
SCALES   = {"sample": 1e-9, "on": 1e-9, "pulse": 1e-9, "drive": 1e-6, "sink": 1e-6}


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ChargeError(f"{where}: '{text}' is not a number")
    if not math.isfinite(value):
        raise ChargeError(f"{where}: '{text}' is not finite")
    return value


def parse_parameters(text):
    """Parameter table to {corner: {name: value}}, every required name present."""
    lines = [line.split() for line in text.strip().split("\n") if line.strip()]
    if not lines or lines[0][:1] != ["name"]:
        raise ChargeError("parameter table: no header row")
    corners = []
    for field in lines[0][1:]:
        if field == "unit":
            break
        corners.append(field)
    if not corners:
        raise ChargeError("parameter table: no corner column")

    table = {corner: {} for corner in corners}
    for fields in lines[1:]:
        name = fields[0]
        if len(fields) < len(corners) + 1:
            raise ChargeError(f"parameter {name}: {len(fields) - 1} values, "
                              f"expected {len(corners)}")
        if name in table[corners[0]]:
            raise ChargeError(f"parameter {name}: given twice")
        for corner, field in zip(corners, fields[1:]):
            table[corner][name] = number(field, f"parameter {name} at {corner}")

    missing = [name for name in REQUIRED if name not in table[corners[0]]]
    if missing:
        raise ChargeError(f"parameter table: no {', '.join(missing)}")
    return table


def parse_charges(text, corners):
    """Charge table to {corner: (volts, coulombs)}, pad and stage summed."""
    lines = [line.split() for line in text.strip().split("\n") if line.strip()]
    header = lines[0]
    if header[:1] != ["volts"]:
        raise ChargeError("charge table: no header row")
    columns = {}
    for corner in corners:
        for part in ("pad", "stage"):
            name = f"{part}_{corner}"
            if name not in header:
                raise ChargeError(f"charge table: no column {name}")
            columns[(part, corner)] = header.index(name)

    charges = {corner: ([], []) for corner in corners}
    for fields in lines[1:]:
        if len(fields) != len(header):
            raise ChargeError(f"charge table: row '{' '.join(fields)}' has "
                              f"{len(fields)} values, expected {len(header)}")
        volts = number(fields[0], "charge table")
        for corner in corners:
            total = sum(number(fields[columns[(part, corner)]], f"charge table at {volts} V")
                        for part in ("pad", "stage"))
            charges[corner][0].append(volts)
            charges[corner][1].append(total * 1e-15)

    for corner, (volts, coulombs) in charges.items():
        rising = all(b > a for a, b in zip(volts, volts[1:])) and \
                 all(b > a for a, b in zip(coulombs, coulombs[1:]))
        if len(volts) < 2 or not rising:
            raise ChargeError(f"charge table at {corner}: voltage and charge must rise")
    return charges


def apply(parameters, assignments):
    """Parameters with NAME=VALUE assignments, the level moved by a new sink."""
    changed = dict(parameters)
    for assignment in assignments:
        name, _, text = assignment.partition("=")
        if name not in parameters:
            raise ChargeError(f"--set {assignment}: no parameter {name}")
        changed[name] = number(text, f"--set {assignment}")
    names = {assignment.partition("=")[0] for assignment in assignments}
    if "sink" in names and "level" not in names:
        changed["level"] = moved_level(parameters, changed["sink"])
    return changed


# ---------------------------------------------------------------------------
# Equations
# ---------------------------------------------------------------------------

class Pad:
    """Charge of the bond node against its voltage, linear between points."""

    def __init__(self, volts, coulombs):
        self.volts = list(volts)
        self.coulombs = list(coulombs)

    def charge(self, volts):
        return between(volts, self.volts, self.coulombs, "pad voltage")

    def voltage(self, coulombs):
        return between(coulombs, self.coulombs, self.volts, "pad charge")

    def capacitance(self, volts):
        step = 0.01
        return (self.charge(volts + step) - self.charge(volts - step)) / (2 * step)


def between(x, xs, ys, what):
    if not xs[0] <= x <= xs[-1]:
        raise ChargeError(f"{what} {x:.4g} lies outside the table, {xs[0]:.4g} to {xs[-1]:.4g}")
    for k in range(1, len(xs)):
        if x <= xs[k]:
            share = (x - xs[k - 1]) / (xs[k] - xs[k - 1])
            return ys[k - 1] + share * (ys[k] - ys[k - 1])
    return ys[-1]


def thermal(parameters):
    return BOLTZMANN * (parameters["temp"] + 273.15) / CHARGE


def moved_level(parameters, sink):
    """The level drops by n*Vt for each factor e of sink, by the follower law."""
    swing = parameters["slope"] * thermal(parameters)
    return parameters["level"] - swing * math.log(sink / parameters["sink"])


def slew(pad, start, current, time):
    """Constant net current into the pad charge, V = Q^-1(Q(V0) + I*t)."""
    return pad.voltage(pad.charge(start) + current * time)


def tail(gap, time, tau, swing):
    """Gap below the level after a time in the weak-inversion tail.

    C dV/dt = I_sink (exp(x) - 1) with x = gap / (n Vt) gives
    1 - exp(-x) falling as exp(-t / tau), tau = C n Vt / I_sink."""
    remaining = (1 - math.exp(-gap / swing)) * math.exp(-time / tau)
    return -swing * math.log(1 - remaining)


def timeline(parameters, pad):
    """Slew end, time constants and phase times of one charge."""
    for name in REQUIRED:
        if name not in parameters:
            raise ChargeError(f"no parameter {name}")
    drive = parameters["drive"] * SCALES["drive"]
    sink = parameters["sink"] * SCALES["sink"]
    if not 0 < sink < drive:
        raise ChargeError(f"sink {sink * 1e6:.3g} uA must lie between 0 and the drive "
                          f"{drive * 1e6:.3g} uA")
    if parameters["slope"] <= 0 or not 0 < parameters["hold_share"] <= 1:
        raise ChargeError("slope must be positive and hold_share within 0 to 1")
    if parameters["pulse"] <= 0 or parameters["on"] < 0 or parameters["sample"] <= 0:
        raise ChargeError("times must be positive")

    swing = parameters["slope"] * thermal(parameters)
    level = parameters["level"]
    start = parameters["start"]
    slew_end = max(level - swing * math.log(drive / sink), start)
    tau = pad.capacitance(level) * swing / sink
    on = parameters["on"] * SCALES["on"]
    return {
        "swing": swing, "level": level, "start": start, "net": drive - sink,
        "slew_end": slew_end,
        "slew_time": (pad.charge(slew_end) - pad.charge(start)) / (drive - sink),
        "tau": tau, "tau_hold": tau / parameters["hold_share"],
        "on": on, "off": on + parameters["pulse"] * SCALES["pulse"],
    }


def voltage_at(parameters, pad, time):
    """Pad voltage at a time after the falling input edge."""
    phases = timeline(parameters, pad)
    level, swing = phases["level"], phases["swing"]
    on, off = phases["on"], phases["off"]
    charged = on + phases["slew_time"]

    if time <= on:
        return phases["start"]

    if time <= min(charged, off):
        return slew(pad, phases["start"], phases["net"], time - on)

    if off <= charged:
        gap = level - slew(pad, phases["start"], phases["net"], off - on)
        return level - tail(gap, time - off, phases["tau_hold"], swing)

    gap = level - phases["slew_end"]
    if time <= off:
        return level - tail(gap, time - charged, phases["tau"], swing)
    gap = tail(gap, off - charged, phases["tau"], swing)
    return level - tail(gap, time - off, phases["tau_hold"], swing)


def first_bit(parameters, pad):
    return voltage_at(parameters, pad, parameters["sample"] * SCALES["sample"])


def compare(predicted, simulated, held):
    """Errors of the level and of its shortfall below the held level."""
    if not held > simulated > 0:
        raise ChargeError(f"simulated level {simulated} V must lie between 0 and the "
                          f"held level {held} V")
    level_error = (predicted - simulated) / simulated
    shortfall_error = (simulated - predicted) / (held - simulated)
    return {
        "level_error": level_error, "shortfall_error": shortfall_error,
        "passed": abs(level_error) <= TOLERANCE and abs(shortfall_error) <= TOLERANCE,
    }


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def perturbed(parameters, pad, other):
    """Levels with one parameter off by a factor, and with another corner's set."""
    rows = []
    for name in ("drive", "sink", "pulse", "slope"):
        for factor in FACTORS:
            changed = apply(parameters, [f"{name}={parameters[name] * factor}"])
            rows.append((f"{name} x {factor:g}", first_bit(changed, pad)))
    for factor in FACTORS:
        scaled = Pad(pad.volts, [q * factor for q in pad.coulombs])
        rows.append((f"charge x {factor:g}", first_bit(parameters, scaled)))
    for corner, (values, other_pad) in other.items():
        rows.append((f"{corner} set", first_bit(values, other_pad)))
    return rows


def report(corner, parameters, pad, other, trace):
    phases = timeline(parameters, pad)
    predicted = first_bit(parameters, pad)
    result = compare(predicted, parameters["simulated"], parameters["held"])

    print(f"{corner}")
    print(f"  n*Vt                {phases['swing'] * 1e3:8.2f} mV")
    print(f"  slew end            {phases['slew_end']:8.4f} V")
    print(f"  slew time           {phases['slew_time'] * 1e9:8.3f} ns")
    print(f"  load at level       {pad.capacitance(phases['level']) * 1e15:8.1f} fF")
    print(f"  tail, pulse on      {phases['tau'] * 1e9:8.3f} ns")
    print(f"  tail, weak stage    {phases['tau_hold'] * 1e9:8.3f} ns")
    print(f"  strong stage off    {phases['off'] * 1e9:8.3f} ns")
    print(f"  predicted           {predicted:8.4f} V")
    print(f"  simulated           {parameters['simulated']:8.4f} V")
    print(f"  level error         {result['level_error'] * 100:+8.1f} %")
    print(f"  shortfall error     {result['shortfall_error'] * 100:+8.1f} %")
    print(f"  check               {'pass' if result['passed'] else 'FAIL'}")

    if trace:
        print(f"  {'time ns':>8} {'pad V':>8}")
        steps = [k / 2 for k in range(1, int(parameters["sample"] * 2) + 1)]
        for time in [t for t in steps if t < parameters["sample"]] + [parameters["sample"]]:
            print(f"  {time:8.1f} {voltage_at(parameters, pad, time * 1e-9):8.4f}")

    print(f"  {'case':<14} {'level V':>8} {'level %':>8} {'short %':>8}  shows")
    for case, level in perturbed(parameters, pad, other):
        errors = compare(level, parameters["simulated"], parameters["held"])
        print(f"  {case:<14} {level:8.4f} {errors['level_error'] * 100:+8.1f} "
              f"{errors['shortfall_error'] * 100:+8.1f}  "
              f"{'no' if errors['passed'] else 'yes'}")
    return result["passed"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="first-bit level of lsdown from the "
                                                 "charge equations")
    parser.add_argument("--corner", action="append",
                        help="corner of the parameter table, every corner if not given")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="replace a parameter, and a new sink moves the level by "
                             "the follower law unless the level is set too")
    parser.add_argument("--trace", action="store_true", help="print the pad voltage "
                                                              "every 0.5 ns")
    args = parser.parse_args(argv)

    try:
        table = parse_parameters(PARAMETERS)
        charges = parse_charges(CHARGES, list(table))
        corners = args.corner or list(table)
        for corner in corners:
            if corner not in table:
                raise ChargeError(f"no corner {corner}, the table holds {', '.join(table)}")
        sets = {corner: (apply(table[corner], args.set), Pad(*charges[corner]))
                for corner in table}
        passed = True
        for corner in corners:
            other = {name: value for name, value in sets.items() if name != corner}
            passed &= report(corner, *sets[corner], other, args.trace)
    except ChargeError as error:
        print(f"charge.py: {error}", file=sys.stderr)
        return 2
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
