"""Timing of the chopper phases from the waveforms that the phase generator bench writes."""

from typing import NamedTuple

import numpy as np

from allrail.measure import MeasureError, _number, _same_length, _times, _vector


class Handover(NamedTuple):
    time: float
    leaving: str
    entering: str
    gap: float


def _signal(time, values, name):
    values = _vector(values, name)
    _same_length(time, values)
    return values


def _crossing(time, values, index, level):
    """Time at which the straight line between samples index and index + 1 reaches level."""
    start, stop = values[index], values[index + 1]
    if stop == start:
        return float(time[index])
    share = (level - start) / (stop - start)
    return float(time[index] + share * (time[index + 1] - time[index]))


def crossings(time, values, level):
    """Times and directions (+1 rising, -1 falling) at which values pass level."""
    time = _times(time, strict=False)
    values = _signal(time, values, "waveform")
    level = _number(level, "level")
    above = values > level
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        found.append((_crossing(time, values, index, level), 1 if above[index + 1] else -1))
    return found


def pair_events(time, gate_n, gate_p, supply, margin):
    """Times at which a transmission gate turns on (+1) and off (-1).

    The gate counts as on while its nmos gate is above margin or its pmos gate is below
    supply - margin. Between two samples both gates are taken as straight lines, so the pair turns
    on at the earlier of the two devices' crossings and off at the later one.
    """
    time = _times(time, strict=False)
    supply = _number(supply, "supply")
    margin = _number(margin, "margin")
    if not 0 < margin < supply / 2:
        raise MeasureError(f"margin {margin} V must lie between 0 and half the supply")
    drive = [_signal(time, gate_n, "nmos gate") - margin,
             (supply - margin) - _signal(time, gate_p, "pmos gate")]
    on = np.maximum(drive[0], drive[1]) > 0

    events = []
    for index in np.flatnonzero(on[1:] != on[:-1]):
        turning_on = bool(on[index + 1])
        moments = []
        for device in drive:
            was, now = device[index] > 0, device[index + 1] > 0
            if was != now and now == turning_on:
                moments.append(_crossing(time, device, index, 0.0))
        if not moments:
            raise MeasureError(f"pair state changes at {time[index]:.4g} s with no device crossing")
        events.append((min(moments) if turning_on else max(moments), 1 if turning_on else -1))
    return events, bool(on[0])


def _match(offs, ons, window, what):
    """Pairs each time in offs with the nearest time in ons, one to one, within window."""
    pairs = []
    taken = set()
    for off in offs:
        if not ons:
            raise MeasureError(f"{what}: a pair turns off at {off:.4g} s and the other never turns on")
        nearest = min(range(len(ons)), key=lambda index: abs(ons[index] - off))
        if abs(ons[nearest] - off) > window:
            raise MeasureError(f"{what}: nothing turns on within {window:.3g} s of {off:.4g} s")
        if nearest in taken:
            raise MeasureError(f"{what}: two turn-offs share the turn-on at {ons[nearest]:.4g} s")
        taken.add(nearest)
        pairs.append((off, ons[nearest]))
    if len(taken) != len(ons):
        lone = min(ons[index] for index in range(len(ons)) if index not in taken)
        raise MeasureError(f"{what}: a pair turns on at {lone:.4g} s while the other stays on")
    return pairs


def handovers(time, straight, straight_b, crossed, crossed_b, supply, margin=0.6, window=100e-9):
    """Every handover between the straight and crossed transmission gates, in time order.

    The gap runs from the leaving pair's turn-off to the entering pair's turn-on, so an overlap is
    negative. Every turn-off must meet exactly one turn-on of the other pair within window, and the
    pairs must not both be on at the first sample.
    """
    time = _times(time, strict=False)
    straight_events, straight_first = pair_events(time, straight, straight_b, supply, margin)
    crossed_events, crossed_first = pair_events(time, crossed, crossed_b, supply, margin)
    if straight_first and crossed_first:
        raise MeasureError("both pairs are on at the first sample")

    found = []
    for leaving, entering, off_events, on_events in (
            ("straight", "crossed", straight_events, crossed_events),
            ("crossed", "straight", crossed_events, straight_events)):
        offs = [moment for moment, sense in off_events if sense < 0]
        ons = [moment for moment, sense in on_events if sense > 0]
        for off, on in _match(offs, ons, window, f"{leaving} to {entering}"):
            found.append(Handover(min(off, on), leaving, entering, on - off))
    if not found:
        raise MeasureError("no handover between the pairs")
    return sorted(found)


def complement_skews(time, true, complement, supply, window=50e-9):
    """Signed delay of each complement edge after the true signal's opposite edge, at half supply."""
    supply = _number(supply, "supply")
    true_edges = crossings(time, true, supply / 2)
    complement_edges = crossings(time, complement, supply / 2)
    if not true_edges:
        raise MeasureError("the true signal never switches")

    skews = []
    taken = set()
    for moment, sense in true_edges:
        candidates = [index for index, (_, other) in enumerate(complement_edges) if other == -sense]
        if not candidates:
            raise MeasureError(f"no opposite complement edge for the edge at {moment:.4g} s")
        nearest = min(candidates, key=lambda index: abs(complement_edges[index][0] - moment))
        skew = complement_edges[nearest][0] - moment
        if abs(skew) > window or nearest in taken:
            raise MeasureError(f"the edge at {moment:.4g} s has no complement edge of its own")
        taken.add(nearest)
        skews.append(skew)
    if len(taken) != len(complement_edges):
        raise MeasureError("the complement switches where the true signal does not")
    return skews


def level_error(time, values, target, start, stop):
    """Largest distance of values from target over the samples from start to stop."""
    time = _times(time, strict=False)
    values = _signal(time, values, "waveform")
    target, start, stop = (_number(value, name) for value, name in
                           ((target, "target"), (start, "start"), (stop, "stop")))
    inside = (time >= start) & (time <= stop)
    if stop <= start or np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two samples from {start:.4g} s to {stop:.4g} s")
    return float(np.max(np.abs(values[inside] - target)))
