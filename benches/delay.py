# ===========================================================================
# delay.py  Edge delays of a cell, named by the output edge
# ===========================================================================

import math


class DelayError(Exception):
    pass


# ---------------------------------------------------------------------------
# Input checks
# ---------------------------------------------------------------------------

def as_floats(values, name):
    try:
        result = [float(value) for value in values]
    except (TypeError, ValueError) as error:
        raise DelayError(f"{name}: not a sequence of numbers ({error})") from error
    if not all(math.isfinite(value) for value in result):
        raise DelayError(f"{name}: NaN or infinite value")
    return result


def threshold_array(threshold, count, name):
    """A scalar threshold repeated, or one value for every point."""
    if isinstance(threshold, (int, float)):
        return as_floats([threshold] * count, name)
    values = as_floats(threshold, name)
    if len(values) != count:
        raise DelayError(f"{name}: {len(values)} values for {count} points")
    return values


# ---------------------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------------------

def crossings(time, values, threshold):
    """Times and senses (+1 rising, -1 falling) of threshold crossings.

    A point that lies exactly on the threshold keeps the side held before it,
    so a waveform that only touches the threshold does not cross it.
    """
    found = []
    side = 0
    for i in range(len(time)):
        level = values[i] - threshold[i]
        now = 1 if level > 0 else -1 if level < 0 else side
        if side and now != side:
            before = values[i - 1] - threshold[i - 1]
            share = before / (before - level)
            found.append((time[i - 1] + share * (time[i] - time[i - 1]), now))
        side = now
    return found


# ---------------------------------------------------------------------------
# Delays
# ---------------------------------------------------------------------------

def edge_delays(time, vin, vout, in_threshold, out_threshold, inverting=True,
                window=None):
    """Delays in seconds from each input crossing to the output edge it causes.

    With window = (start, stop), only input crossings from start to before stop
    are measured. Those outside it still end the search of the one before.
    """
    time = as_floats(time, "time")
    vin = as_floats(vin, "input")
    vout = as_floats(vout, "output")
    if not len(time) == len(vin) == len(vout):
        raise DelayError(f"unequal lengths: time {len(time)}, input {len(vin)}, "
                         f"output {len(vout)}")
    if len(time) < 2:
        raise DelayError(f"{len(time)} points, at least two needed")
    for i in range(1, len(time)):
        if not time[i] > time[i - 1]:
            raise DelayError(f"time does not increase at point {i} ({time[i]:.6e} s)")
    in_levels = threshold_array(in_threshold, len(time), "input threshold")
    out_levels = threshold_array(out_threshold, len(time), "output threshold")

    start, stop = -math.inf, math.inf
    if window is not None:
        bounds = as_floats(window, "window")
        if len(bounds) != 2:
            raise DelayError(f"window: {len(bounds)} values, expected start and stop")
        start, stop = bounds
    if not start < stop:
        raise DelayError(f"window from {start:.6e} s to {stop:.6e} s is empty")
    inputs = crossings(time, vin, in_levels)
    chosen = [k for k, (when, _) in enumerate(inputs) if start <= when < stop]
    if not chosen:
        where = "" if window is None else f" from {start:.6e} s to {stop:.6e} s"
        raise DelayError(f"the input never crosses its threshold{where}")
    outputs = crossings(time, vout, out_levels)

    delays = {"rise": [], "fall": []}
    for k in chosen:
        began, sense = inputs[k]
        wanted = -sense if inverting else sense
        end = inputs[k + 1][0] if k + 1 < len(inputs) else math.inf
        caused = [when for when, out_sense in outputs
                  if out_sense == wanted and began <= when < end]
        if not caused:
            edge = "rising" if sense > 0 else "falling"
            until = f"{end:.6e} s" if math.isfinite(end) else "the end"
            raise DelayError(f"input {edge} at {began:.6e} s: no output "
                             f"{'rising' if wanted > 0 else 'falling'} before {until}")
        delays["rise" if wanted > 0 else "fall"].append(caused[0] - began)
    return delays


def worst(delays):
    """Greatest of a list of delays."""
    values = as_floats(delays, "delays")
    if not values:
        raise DelayError("no delays")
    return max(values)
