"""Edges, levels and supply charge of logic waveforms from a transient."""

import numpy as np

from allrail.measure import MeasureError, _number, _same_length, _sequence, _times, _vector, mean_over, read_wrdata

DIRECTIONS = ("rising", "falling")


def _direction(direction):
    if direction not in DIRECTIONS:
        raise MeasureError(f"direction must be 'rising' or 'falling', not {direction!r}")
    return direction


def load(path, vectors):
    """Read a wrdata file and check that it holds every vector named."""
    data = read_wrdata(path)
    missing = [name for name in vectors if name not in data]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    for name in vectors:
        if np.iscomplexobj(data[name]):
            raise MeasureError(f"{path} holds {name} as a complex vector")
    return data


def crossings(time, signal, level, direction):
    """Times at which signal passes level in the given direction.

    Each is interpolated linearly between the two samples around it. A
    signal that touches the level without passing it does not count.
    """
    time = _times(time, strict=True)
    signal = _vector(signal, "signal")
    _same_length(time, signal)
    level = _number(level, "level")
    if _direction(direction) == "rising":
        before, after = signal[:-1] < level, signal[1:] >= level
    else:
        before, after = signal[:-1] > level, signal[1:] <= level
    found = np.flatnonzero(before & after)
    share = (level - signal[found]) / (signal[found + 1] - signal[found])
    return time[found] + share * (time[found + 1] - time[found])


def delays(time, source, response, source_level, response_level, direction):
    """Delay from each edge of source to the edge of response that follows it.

    Both edges go the same way, as in a non-inverting stage. Each source
    edge of the given direction must be answered by a response edge before
    the source moves again, so an inverting or stalled stage raises, as does
    a run without such a source edge. Returns the delays in seconds.
    """
    direction = _direction(direction)
    starts = crossings(time, source, source_level, direction)
    if starts.size == 0:
        raise MeasureError(f"the source has no {direction} edge")
    moves = np.sort(np.concatenate([crossings(time, source, source_level, way) for way in DIRECTIONS]))
    answers = crossings(time, response, response_level, direction)

    result = []
    for start in starts:
        later = moves[moves > start]
        limit = later[0] if later.size else np.inf
        reply = answers[(answers > start) & (answers < limit)]
        if reply.size == 0:
            raise MeasureError(f"no {direction} response follows the source edge at {start:.4g} s")
        result.append(reply[0] - start)
    return np.array(result)


def levels(time, signal, windows):
    """Mean of signal over each (start, stop) window."""
    windows = _sequence(windows, "windows")
    if not windows:
        raise MeasureError("no time window given")
    return np.array([mean_over(time, signal, start, stop) for start, stop in windows])


def swing_pct(highs, lows, supply):
    """Output swing as the smaller of high over supply and one less low over supply, in percent.

    The worst high (the lowest) and the worst low (the highest) are taken.
    """
    highs = _vector(_sequence(highs, "highs"), "highs")
    lows = _vector(_sequence(lows, "lows"), "lows")
    supply = _number(supply, "supply")
    if supply <= 0:
        raise MeasureError(f"supply must be positive, not {supply:g}")
    return float(100 * min(highs.min() / supply, 1 - lows.max() / supply))


def delivered_current(time, branch, start, stop):
    """Mean current a voltage source delivers over (start, stop), from its ngspice branch current.

    ngspice counts a branch current as positive into the source's positive
    terminal, so a source that delivers reads negative and the sign is
    turned here.
    """
    return -mean_over(time, branch, start, stop)


def delivered_charge(time, branch, start, stop):
    """Charge a supply delivers over (start, stop), from its ngspice branch current.

    A supply that takes charge back over the window raises, since a window
    with edges in it always draws.
    """
    charge = delivered_current(time, branch, start, stop) * (_number(stop, "stop") - _number(start, "start"))
    if charge <= 0:
        raise MeasureError(f"the supply delivers {charge:.3g} C over ({start:g}, {stop:g}), so the sign is wrong")
    return charge
