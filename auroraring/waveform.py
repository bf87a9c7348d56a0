"""Measurements on ring, tap and clock waveforms."""

import numpy as np

RING = 18


class MeasureError(Exception):
    pass


def crossings(time, volts, level, direction):
    """Times where volts crosses level, rising (+1) or falling (-1), by linear interpolation."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if time.ndim != 1 or time.shape != volts.shape or len(time) < 2:
        raise MeasureError("a waveform needs matching time and value arrays of two points or more")
    if not np.all(np.isfinite(volts)) or not np.all(np.diff(time) >= 0):
        raise MeasureError("a waveform holds a value that is not a number, or its time runs backwards")
    above = volts >= level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = volts[index], volts[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_after(times, start):
    later = times[times > start]
    if not len(later):
        raise MeasureError(f"no crossing after {start * 1e9:.3f} ns")
    return later[0]


def cycles(time, tap, next_node, vdd, start, stop=None):
    """Ring cycles between START rising and stop: rising crossings of vdd/2 at the tap node that the next ring
    node answers with a falling crossing of its own.

    The next node is an inverted, delayed copy of the tap, so its crossings are matched in order with the
    tap's of the other direction. A tap crossing is answered by the next node's next crossing if that comes
    before the tap crosses the same way again. A tap pulse that the next node does not answer at all is a
    runt that the ring never carried, and only the last pulse of a race can be one."""
    level = vdd / 2
    tap_times, tap_ways = _crossing_sequence(time, tap, level)
    next_times, next_ways = _crossing_sequence(time, next_node, level)
    keep = tap_times > start
    tap_times, tap_ways = tap_times[keep], tap_ways[keep]
    if not len(tap_times):
        return 0
    keep = next_times > tap_times[0]
    next_times, next_ways = next_times[keep], next_ways[keep]
    within = int(np.sum(tap_times < (np.inf if stop is None else stop)))

    count, answer, index, dropped = 0, 0, 0, None
    while index < within:
        bound = tap_times[index + 2] if index + 2 < len(tap_times) else np.inf
        if answer < len(next_times) and next_times[answer] < bound:
            if next_ways[answer] == tap_ways[index]:
                raise MeasureError(f"the next node crosses the same way as the tap at {next_times[answer] * 1e9:.3f} ns, "
                                   "so it is not the inverted, delayed copy of the tap")
            # only the last pulse can be narrower than an element delay
            if index + 2 < within and next_times[answer] >= tap_times[index + 1]:
                raise MeasureError(f"the next node answers the tap crossing at {tap_times[index] * 1e9:.3f} ns only after "
                                   "the tap has crossed back, so it lags the tap by a phase or more")
            if dropped is not None:
                raise MeasureError(f"the tap pulse at {dropped * 1e9:.3f} ns went unanswered although later ones were "
                                   "answered, so the next node does not follow the tap")
            count += tap_ways[index] > 0
            answer += 1
            index += 1
        else:
            if dropped is not None:
                raise MeasureError(f"tap pulses at {dropped * 1e9:.3f} ns and {tap_times[index] * 1e9:.3f} ns both went "
                                   "unanswered, so the next node does not follow the tap")
            dropped = tap_times[index]
            index += 2
    return count


def _crossing_sequence(time, volts, level):
    """Every crossing of level in time order, with +1 for a rise and -1 for a fall."""
    rises = crossings(time, volts, level, +1)
    falls = crossings(time, volts, level, -1)
    times = np.concatenate([rises, falls])
    ways = np.concatenate([np.ones(len(rises), int), -np.ones(len(falls), int)])
    order = np.argsort(times, kind="stable")
    return times[order], ways[order]


def edge_times(time, nodes, vdd, start, revolutions):
    """Crossing times of the two launched edges at each ring node, revolution by revolution.

    nodes[i] is the output of element i. Edge A leaves element 0 falling and edge B leaves element 9
    falling; each element inverts, so A crosses node i falling for even i and B the other way.
    Returns arrays a, b of shape (revolutions, RING)."""
    if len(nodes) != RING:
        raise MeasureError(f"the ring has {RING} nodes, {len(nodes)} were given")
    level = vdd / 2
    rising = [crossings(time, node, level, +1) for node in nodes]
    falling = [crossings(time, node, level, -1) for node in nodes]

    a = _follow(rising, falling, start, 0, revolutions)
    b = _follow(rising, falling, start, 9, revolutions)
    return a, b


def _follow(rising, falling, start, first, revolutions):
    times = np.zeros((revolutions, RING))
    now, falls = start, True
    for step in range(revolutions * RING):
        element = (first + step) % RING
        now = first_after(falling[element] if falls else rising[element], now)
        times[step // RING, element] = now
        falls = not falls
    return times


def element_delays(time, nodes, vdd, start, revolutions=2):
    """Fall and rise delay of every element, from the second revolution of both edges.

    The first revolution of each edge starts at a NAND driven by START, so its own element's delay there
    is the launch and not a ring delay."""
    if revolutions < 2:
        raise MeasureError("element delays need two revolutions")
    a, b = edge_times(time, nodes, vdd, start, revolutions)
    fall, rise = np.zeros(RING), np.zeros(RING)
    for times, first in ((a, 0), (b, 9)):
        order = [(first + step) % RING for step in range(RING)]
        for position, element in enumerate(order):
            before = order[position - 1]
            row_before = 1 if position > 0 else 0
            delay = times[1, element] - times[row_before, before]
            falls_here = (element % 2 == 0) == (first == 0)
            (fall if falls_here else rise)[element] = delay
    if np.any(fall <= 0) or np.any(rise <= 0):
        raise MeasureError("an element delay came out zero or negative, so the edges were not followed")
    return fall, rise


def mismatch_delta(fall, rise):
    """Delta, the change of the gap per revolution: sum of (-1)^i (t_f,i - t_r,i)."""
    sign = np.array([(-1) ** i for i in range(RING)])
    return float(np.sum(sign * (np.asarray(fall) - np.asarray(rise))))


def tap_phases(time, tap, vdd, start, stop=None):
    """Alternating high and low phases at the tap after START, as (high durations, low durations)."""
    rises = crossings(time, tap, vdd / 2, +1)
    falls = crossings(time, tap, vdd / 2, -1)
    rises, falls = rises[rises > start], falls[falls > start]
    if stop is not None:
        rises, falls = rises[rises < stop], falls[falls < stop]
    high = [f - r for r in rises for f in falls[falls > r][:1]]
    low = [r - f for f in falls for r in rises[rises > f][:1]]
    return np.array(high), np.array(low)


def narrowing_phase(time, tap, vdd, start, stop=None, last=4):
    """'high' or 'low': the phase of the tap that shrinks over the last pulses before collapse."""
    high, low = tap_phases(time, tap, vdd, start, stop)
    if len(high) < last or len(low) < last:
        raise MeasureError(f"fewer than {last} phases of each kind at the tap")
    high_trend = high[-1] - high[-last]
    low_trend = low[-1] - low[-last]
    if high_trend < 0 and low_trend > 0:
        return "high"
    if low_trend < 0 and high_trend > 0:
        return "low"
    raise MeasureError(f"neither tap phase narrows alone (high {high_trend * 1e12:.1f} ps, low {low_trend * 1e12:.1f} ps)")


def skew(time, first, second, vdd, start):
    """Absolute time between the first falling vdd/2 crossings of two nodes after start."""
    level = vdd / 2
    return abs(first_after(crossings(time, first, level, -1), start) - first_after(crossings(time, second, level, -1), start))


def node_frequency(time, node, vdd, start, skip=1, count=4):
    """1/T_rev from the rising crossings of one ring node: skip the first periods, average the next count."""
    rises = crossings(time, node, vdd / 2, +1)
    rises = rises[rises > start]
    if len(rises) < skip + count + 1:
        raise MeasureError(f"{len(rises)} rising crossings, {skip + count + 1} needed")
    periods = np.diff(rises[skip:skip + count + 1])
    return 1.0 / float(np.mean(periods))


def worst(values, key=abs):
    """The value of largest key, whichever order the values come in."""
    values = list(values)
    if not values:
        raise MeasureError("no value to take the worst of")
    return max(values, key=key)
