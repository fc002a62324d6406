"""Measurements on the data that the ngspice benches write with wrdata."""

import math
import re
from pathlib import Path
from typing import NamedTuple

import numpy as np

_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


class MeasureError(ValueError):
    """A measurement that cannot be decided from the data given."""


def _vector(values, name, dtype=float):
    if dtype is float and np.iscomplexobj(values):
        raise MeasureError(f"{name} is complex where a real vector is needed")
    try:
        array = np.asarray(values, dtype=dtype)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name} must be a non-empty one-dimensional array")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a non-finite value")
    return array


def _number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name} is not finite: {value!r}")
    return number


def _sequence(values, name):
    try:
        return list(values)
    except TypeError:
        raise MeasureError(f"{name} is not a sequence: {values!r}") from None


def _same_length(*arrays):
    if len({array.size for array in arrays}) != 1:
        sizes = ", ".join(str(array.size) for array in arrays)
        raise MeasureError(f"arrays differ in length ({sizes})")


def _frequencies(freq):
    freq = _vector(freq, "frequency")
    if freq.size < 2:
        raise MeasureError("at least two frequencies are needed")
    if np.any(freq <= 0):
        raise MeasureError("frequencies must be positive")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must be strictly increasing")
    return freq


def _magnitudes(transfer, name):
    magnitude = np.abs(_vector(transfer, name, complex))
    if np.any(magnitude == 0):
        raise MeasureError(f"{name} is zero at some frequency, so it has no level in dB")
    return magnitude


def _times(time, strict):
    time = _vector(time, "time")
    steps = np.diff(time)
    if np.any(steps <= 0 if strict else steps < 0):
        order = "strictly increasing" if strict else "non-decreasing"
        raise MeasureError(f"time must be {order}")
    return time


def read_wrdata(path):
    """Read a file written by ngspice wrdata with wr_singlescale and wr_vecnames set.

    Returns a dict from vector name to array, the scale (time, frequency or
    sweep) first. The header decides the type of each vector. The first
    column is the scale. A name given in two adjacent columns is a complex
    vector (real part, then imaginary part), and any other name is a real
    vector. A name that occurs again otherwise raises, which catches a file
    written without wr_singlescale, where the scale is repeated before every
    vector. Note that a real vector written twice in a row reads as one
    complex vector, so a deck must not do that.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None

    lines = text.rstrip().splitlines()
    if not lines:
        raise MeasureError(f"{path} is empty")
    names = lines[0].split()
    if not names or any(_NUMBER.fullmatch(name) for name in names):
        raise MeasureError(f"{path} has no header line of vector names")

    columns = {names[0]: [0]}
    index = 1
    while index < len(names):
        name = names[index]
        if name in columns:
            raise MeasureError(f"{path} names {name} twice outside a complex pair")
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name] = [index, index + 1]
            index += 2
        else:
            columns[name] = [index]
            index += 1

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            raise MeasureError(f"{path} line {number} is blank inside the data")
        if len(fields) != len(names):
            raise MeasureError(
                f"{path} line {number} has {len(fields)} fields, the header {len(names)}")
        for field in fields:
            if not _NUMBER.fullmatch(field):
                raise MeasureError(f"{path} line {number} holds {field!r}, not a number")
        rows.append([float(field) for field in fields])
    if not rows:
        raise MeasureError(f"{path} has a header but no data")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value out of range")

    data = {}
    for name, where in columns.items():
        if len(where) == 2:
            data[name] = table[:, where[0]] + 1j * table[:, where[1]]
        else:
            data[name] = table[:, where[0]].copy()
    return data


def tian_loop_gain(vv, iv, vi, ii):
    """Loop gain from the two AC runs of Tian's probe.

    T = -1 / (1 - 1 / (2 (Iv Vi - Vv Ii) + Vv + Ii)), after Tian,
    Kanamarlapudi, Liu and Yang, "Striving for small-signal stability",
    IEEE Circuits and Devices Magazine, 2001.

    The loop is broken at node x. A voltage source (vprobe x y dc 0) is
    placed in series, with its positive terminal at x, and a current source
    (iprobe 0 x dc 0) injects into x. In the voltage run vprobe has AC 1 and
    iprobe AC 0, and the other way round in the current run (AC 1 A). Either
    side of the break may be x. The arguments are, per frequency:

    | argument | run | quantity |
    | --- | --- | --- |
    | vv | voltage | v(x) |
    | iv | voltage | i(vprobe) |
    | vi | current | v(x) |
    | ii | current | i(vprobe) |

    i(vprobe) is the branch current as ngspice reports it, positive when it
    flows into the positive terminal at x, through the source and out at y.
    Both runs must share one frequency sweep.

    The result is the return ratio T, so that the closed-loop gain goes as
    T / (1 + T). A stable negative-feedback loop gives T close to +A0 at
    low frequency.
    """
    vv = _vector(vv, "vv", complex)
    iv = _vector(iv, "iv", complex)
    vi = _vector(vi, "vi", complex)
    ii = _vector(ii, "ii", complex)
    _same_length(vv, iv, vi, ii)

    # -1 / (1 - 1 / u) is written as u / (1 - u) so that u = 0 gives T = 0
    inner = 2 * (iv * vi - vv * ii) + vv + ii
    if np.any(inner == 1):
        raise MeasureError("probe data make Tian's formula singular")
    loop_gain = inner / (1 - inner)
    if not np.all(np.isfinite(loop_gain)):
        raise MeasureError("Tian's formula overflows on the probe data")
    return loop_gain


def ugf_and_phase_margin(freq, loop_gain):
    """Unity-gain frequency and phase margin of a return ratio T(f).

    The unity-gain frequency is where |T| first falls through 1, found by
    linear interpolation of log |T| in log frequency. The phase of T is
    unwrapped from the lowest frequency, where T must have a positive real
    part, and interpolated the same way. The phase margin is 180 deg less
    the phase lag there, so a one-pole loop gives about 90 deg and a loop
    whose lag passes 180 deg gives a negative margin. Returns (Hz, deg).
    """
    freq = _frequencies(freq)
    loop_gain = _vector(loop_gain, "loop gain", complex)
    _same_length(freq, loop_gain)
    magnitude = _magnitudes(loop_gain, "loop gain")

    if magnitude[0] <= 1:
        raise MeasureError("|T| is not above 1 at the lowest frequency")
    if loop_gain[0].real <= 0:
        raise MeasureError("T has no positive real part at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasureError("|T| never falls below 1")

    upper = below[0]
    lower = upper - 1
    log_freq = np.log(freq[lower:upper + 1])
    log_magnitude = np.log(magnitude[lower:upper + 1])
    fraction = log_magnitude[0] / (log_magnitude[0] - log_magnitude[1])
    ugf = math.exp(log_freq[0] + fraction * (log_freq[1] - log_freq[0]))

    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase_at_ugf = phase[lower] + fraction * (phase[upper] - phase[lower])
    return ugf, float(180.0 + phase_at_ugf)


def flatness_ratio(values):
    """Largest over smallest of a set of unity-gain frequencies."""
    name = "unity-gain frequencies"
    values = _vector(_sequence(values, name), name)
    if np.any(values <= 0):
        raise MeasureError("unity-gain frequencies must be positive")
    return float(values.max() / values.min())


def _log_level_at(freq, values, name, at_hz):
    """Natural log of |values| at one frequency, interpolated in log frequency."""
    freq = _frequencies(freq)
    magnitude = _magnitudes(values, name)
    _same_length(freq, magnitude)
    at_hz = _number(at_hz, "frequency")
    if not freq[0] <= at_hz <= freq[-1]:
        raise MeasureError(
            f"{at_hz:g} Hz is outside the data ({freq[0]:g} Hz to {freq[-1]:g} Hz)")
    return float(np.interp(math.log(at_hz), np.log(freq), np.log(magnitude)))


def rejection_db(freq, transfer, at_hz):
    """Rejection -20 log10 |transfer| in dB at one frequency.

    The level in dB is interpolated linearly in log frequency. A frequency
    outside the data raises.
    """
    return -20 / math.log(10) * _log_level_at(freq, transfer, "transfer", at_hz)


def spot_density(freq, density, at_hz):
    """A noise density at one frequency, interpolated in log frequency and log density."""
    return math.exp(_log_level_at(freq, density, "density", at_hz))


def dc_gain_db(freq, loop_gain):
    """Open-loop DC gain, 20 log10 |T| at the lowest frequency of the data.

    T must have a positive real part there. A loop gain of the wrong sign
    at DC (a right-half-plane pole with the feedback broken) is a circuit
    fault and raises, however large |T| is. A positive T below 1 is
    reported as it is, a gain below 0 dB, because it is a real measurement
    of an amplifier with little gain and the limit judges it.
    """
    freq = _frequencies(freq)
    loop_gain = _vector(loop_gain, "loop gain", complex)
    _same_length(freq, loop_gain)
    magnitude = _magnitudes(loop_gain, "loop gain")
    if loop_gain[0].real <= 0:
        raise MeasureError("T has no positive real part at the lowest frequency")
    return float(20 * math.log10(magnitude[0]))


def worst_of(values, pick):
    """The worst of one figure over several levels.

    pick is "smallest" for a figure with a lower limit and "largest" for one
    with an upper limit.
    """
    values = _vector(_sequence(values, "values"), "values")
    if pick == "smallest":
        return float(values.min())
    if pick == "largest":
        return float(values.max())
    raise MeasureError(f"pick must be 'smallest' or 'largest', not {pick!r}")


def follower_error_mv(time, vin, vout, windows):
    """Largest |vout - vin| in mV over the samples inside the time windows.

    Each window is a (start, stop) pair in seconds and includes both ends. A
    window that is reversed, reaches outside the data or holds no sample
    raises.
    """
    time = _times(time, strict=False)
    vin = _vector(vin, "vin")
    vout = _vector(vout, "vout")
    _same_length(time, vin, vout)
    windows = _sequence(windows, "windows")
    if not windows:
        raise MeasureError("no time window given")

    error = np.abs(vout - vin)
    worst = 0.0
    for window in windows:
        pair = _sequence(window, "window")
        if len(pair) != 2:
            raise MeasureError(f"window {window!r} is not a (start, stop) pair")
        start = _number(pair[0], "window start")
        stop = _number(pair[1], "window stop")
        if start >= stop:
            raise MeasureError(f"window ({start:g}, {stop:g}) does not open")
        if start < time[0] or stop > time[-1]:
            raise MeasureError(f"window ({start:g}, {stop:g}) reaches outside the data")
        inside = (time >= start) & (time <= stop)
        if not np.any(inside):
            raise MeasureError(f"window ({start:g}, {stop:g}) holds no sample")
        worst = max(worst, float(error[inside].max()))
    return 1e3 * worst


def follower_slope(vin_a, vout_a, vin_b, vout_b):
    """Slope (vout_b - vout_a) / (vin_b - vin_a) of a follower."""
    vin_a = _number(vin_a, "vin_a")
    vout_a = _number(vout_a, "vout_a")
    vin_b = _number(vin_b, "vin_b")
    vout_b = _number(vout_b, "vout_b")
    if abs(vin_b - vin_a) < 1e-3:
        raise MeasureError("the two inputs are less than 1 mV apart")
    return (vout_b - vout_a) / (vin_b - vin_a)


def follows(slope):
    """True when a follower slope lies within 0.99 to 1.01."""
    slope = _number(slope, "slope")
    return 0.99 <= slope <= 1.01


class SlopeCheck(NamedTuple):
    slope: float
    report: str
    refusal: str | None


def follower_check(first, second, figure):
    """Check that a follower's output follows its input between two points.

    first and second are (input, output) pairs in volts, in either order.
    Returns the slope, the line that reports it at the lower input, and the
    line that a bench prints in place of its figure when the slope lies
    outside 0.99 to 1.01 (None when the output follows). figure names what
    the bench then withholds, for example "current".
    """
    pairs = []
    for name, pair in (("first", first), ("second", second)):
        pair = _sequence(pair, name)
        if len(pair) != 2:
            raise MeasureError(f"{name} point {pair!r} is not an (input, output) pair")
        pairs.append((_number(pair[0], f"{name} input"), _number(pair[1], f"{name} output")))
    if not isinstance(figure, str) or not figure.strip():
        raise MeasureError(f"figure must name what is withheld, not {figure!r}")

    slope = follower_slope(*pairs[0], *pairs[1])
    low = min(pairs[0][0], pairs[1][0])
    report = f"follower slope {slope:.5f} at {low:.3f} V"
    refusal = None
    if not follows(slope):
        refusal = f"the output does not follow the input, so no {figure} is given"
    return SlopeCheck(slope, report, refusal)


def mean_over(time, value, start, stop):
    """Time average of a waveform over (start, stop) by the trapezoidal rule.

    The samples may be spaced unevenly, as a transient writes them. The ends
    of the window are interpolated linearly, and a window that reaches
    outside the data raises.
    """
    time = _times(time, strict=True)
    value = _vector(value, "value")
    _same_length(time, value)
    start = _number(start, "start")
    stop = _number(stop, "stop")
    if start >= stop:
        raise MeasureError(f"window ({start:g}, {stop:g}) does not open")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window ({start:g}, {stop:g}) reaches outside the data")

    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    levels = np.interp(points, time, value)
    area = np.sum(np.diff(points) * (levels[1:] + levels[:-1]) / 2)
    return float(area / (stop - start))


def step_overshoot_pct(time, value, step_time, settled_from):
    """Overshoot of a step response in percent of the step.

    The level before the step is the mean over the tenth of the run that ends at
    step_time, and the final level the mean from settled_from to the end. The
    overshoot is the largest excursion beyond the final level, in the step's own
    direction, after step_time; a response that never passes its final level
    gives 0. A step of less than 1 mV raises.
    """
    time = _times(time, strict=True)
    value = _vector(value, "value")
    _same_length(time, value)
    step_time = _number(step_time, "step_time")
    settled_from = _number(settled_from, "settled_from")
    if not time[0] < step_time < settled_from < time[-1]:
        raise MeasureError("the step and the settled window must lie inside the run, in that order")

    before = mean_over(time, value, step_time - (step_time - time[0]) / 10, step_time)
    final = mean_over(time, value, settled_from, time[-1])
    step = final - before
    if abs(step) < 1e-3:
        raise MeasureError(f"the step is {step * 1e3:.3f} mV, too small to judge an overshoot")
    after = value[time > step_time]
    excursion = (after - final) / step
    return 100 * max(float(excursion.max()), 0.0)


# a closed loop holds its output within its offset of the target; farther means an unsettled
# operating point, such as a transient operating point that stopped too early
SETTLED_V = 0.02


def check_settled(output, target, tolerance=SETTLED_V):
    """Raise when a loop's DC output lies more than tolerance volts from its target."""
    output = _number(output, "output")
    target = _number(target, "target")
    if abs(output - target) > tolerance:
        raise MeasureError(f"the operating point left the output at {output:.4f} V, not {target:.3f} V")


def check_phases(straight_high, crossed_high, vdd, share=0.9):
    """Raise unless the straight phase was high in the first operating point and the crossed
    phase in the second, each above share of the supply."""
    straight_high = _number(straight_high, "straight_high")
    crossed_high = _number(crossed_high, "crossed_high")
    vdd = _number(vdd, "vdd")
    if vdd <= 0:
        raise MeasureError(f"the supply is {vdd:g} V")
    for name, level in (("straight", straight_high), ("crossed", crossed_high)):
        if level < share * vdd:
            raise MeasureError(f"the {name} phase sat at {level:.3f} V of {vdd:.3f} V, so the chopper did not move")


def check_chopped(straight_gate, crossed_gate, vdd, straight_error, crossed_error):
    """Raise unless the chopper moved between the two phases and the follower held its output on
    the input in both, since a stuck chopper reads no residual and a dead follower no error."""
    check_phases(straight_gate, crossed_gate, vdd)
    check_settled(straight_error, 0.0)
    check_settled(crossed_error, 0.0)


def chopped_offset(straight, crossed):
    """Residual offset and alternating amplitude of a chopped follower from its two phases.

    The residual is the mean of the two phases' errors, which an ADC averaging one sample of each
    half-period sees; the alternating amplitude is half their difference, the unchopped offset.
    """
    straight = _number(straight, "straight")
    crossed = _number(crossed, "crossed")
    return (straight + crossed) / 2, abs(straight - crossed) / 2


def quarter_means(time, value, half_period, first, count):
    """Mean of value over the last quarter of each of count half-periods from the first'th.

    Half-period k runs from k * half_period to (k + 1) * half_period after time zero.
    """
    half_period = _number(half_period, "half_period")
    if half_period <= 0:
        raise MeasureError(f"half_period must be positive, not {half_period:g}")
    if int(first) != first or int(count) != count or first < 0 or count < 1:
        raise MeasureError(f"first {first!r} and count {count!r} must be whole, count at least one")
    means = []
    for index in range(int(first), int(first) + int(count)):
        stop = (index + 1) * half_period
        means.append(mean_over(time, value, stop - half_period / 4, stop))
    return means


def pair_mean(values):
    """Mean over whole pairs of half-periods, as an ADC that averages pairs sees it."""
    values = _vector(values, "values")
    if values.size % 2:
        raise MeasureError(f"{values.size} half-periods make no whole pairs")
    return float(values.mean())


def settling_error(time, value, half_period, first, targets):
    """Largest distance of value from each half-period's target over its last quarter.

    targets holds one settled level for each half-period from the first'th on.
    """
    time = _times(time, strict=True)
    value = _vector(value, "value")
    _same_length(time, value)
    targets = _vector(targets, "targets")
    half_period = _number(half_period, "half_period")
    if half_period <= 0:
        raise MeasureError(f"half_period must be positive, not {half_period:g}")
    worst = 0.0
    for offset, target in enumerate(targets):
        stop = (int(first) + offset + 1) * half_period
        start = stop - half_period / 4
        if start < time[0] or stop > time[-1] * (1 + 1e-9):
            raise MeasureError(f"the quarter ({start:g}, {stop:g}) reaches outside the data")
        inside = (time >= start) & (time <= stop)
        if not np.any(inside):
            raise MeasureError(f"no sample in the quarter ({start:g}, {stop:g})")
        edges = np.interp([start, stop], time, value)
        worst = max(worst, float(np.max(np.abs(np.concatenate((value[inside], edges)) - target))))
    return worst
