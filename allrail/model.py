"""Behavioural model of the Allrail follower, with its parameters named as in the datasheet.

Every transfer is a function of frequency in Hz. A zero or pole frequency is positive in the left
half-plane and negative in the right half-plane, and math.inf leaves it out.
"""

import math
from typing import NamedTuple

import numpy as np

from allrail.measure import MeasureError, _frequencies, _number, _same_length, _vector


class ModelError(MeasureError):
    """A model parameter or a fit that cannot be decided from the data given."""


class OpenLoop(NamedTuple):
    a0: float
    pole1_hz: float
    pole2_hz: float
    zero_hz: float


class SupplyGain(NamedTuple):
    level: float
    corner_hz: float
    pole1_hz: float


class Noise(NamedTuple):
    white_v: float
    corner_hz: float


class Device(NamedTuple):
    name: str
    gm: float
    w_um: float
    l_um: float
    avt_v_um: float


# supply ripple from the neighbouring switching logic: the controller's 1 MHz and its harmonics
# falling as 1/k up to 10 MHz, 20 mV on the first, and 10 mV at 100 kHz, with half of each on vss
RIPPLE_VDD = [(1e5, 10e-3)] + [(k * 1e6, 20e-3 / k) for k in range(1, 11)]
RIPPLE_VSS = [(freq, amplitude / 2) for freq, amplitude in RIPPLE_VDD]


def _positive(value, name):
    value = _number(value, name)
    if value <= 0:
        raise ModelError(f"{name} must be positive, not {value!r}")
    return value


def _pole_or_zero(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a number: {value!r}") from None
    if number == 0 or math.isnan(number):
        raise ModelError(f"{name} must be non-zero, not {value!r}")
    return number


def _points(freq):
    """Frequencies at which a transfer is evaluated: a number or an array, each finite and positive."""
    try:
        points = np.asarray(freq, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"frequencies are not numeric: {freq!r}") from None
    if points.size == 0:
        raise ModelError("no frequencies given")
    if not np.all(np.isfinite(points)) or np.any(points <= 0):
        raise ModelError("frequencies must be finite and positive")
    return points


def _term(freq, corner_hz):
    return 1 + 1j * freq / corner_hz


# open-loop gain

def open_loop_gain(freq, a0, pole1_hz, pole2_hz, zero_hz):
    """A(f) = A0 (1 + jf/fz) / ((1 + jf/fp1) (1 + jf/fp2))."""
    a0 = _positive(a0, "A0")
    pole1_hz = _pole_or_zero(pole1_hz, "fp1")
    pole2_hz = _pole_or_zero(pole2_hz, "fp2")
    zero_hz = _pole_or_zero(zero_hz, "fz")
    freq = _points(freq)
    return a0 * _term(freq, zero_hz) / (_term(freq, pole1_hz) * _term(freq, pole2_hz))


def open_loop_phase_deg(freq, pole1_hz, pole2_hz, zero_hz):
    """Phase of A(f) in degrees, summed term by term so that it never wraps."""
    freq = _points(freq)
    pole1_hz = _pole_or_zero(pole1_hz, "fp1")
    pole2_hz = _pole_or_zero(pole2_hz, "fp2")
    zero_hz = _pole_or_zero(zero_hz, "fz")
    return np.degrees(np.arctan(freq / zero_hz) - np.arctan(freq / pole1_hz)
                      - np.arctan(freq / pole2_hz))


# follower bandwidth and phase margin

def unity_gain_frequency(a0, pole1_hz, pole2_hz, zero_hz):
    """Lowest frequency at which |A(f)| = 1, by bisection in log frequency."""
    def magnitude(freq):
        return abs(open_loop_gain(freq, a0, pole1_hz, pole2_hz, zero_hz))

    # start three decades below the lowest finite pole or zero, where |A| is A0
    corners = [abs(_pole_or_zero(value, name)) for value, name in
               ((pole1_hz, "fp1"), (pole2_hz, "fp2"), (zero_hz, "fz"))]
    corners = [corner for corner in corners if math.isfinite(corner)]
    high = 1e-3 * min(corners, default=1.0)
    if magnitude(high) <= 1:
        raise ModelError("A0 is not above 1")
    while magnitude(high) > 1:
        high *= 2
        if high > 1e18:
            raise ModelError("|A| never falls below 1")
    low = high / 2
    for _ in range(200):
        middle = math.sqrt(low * high)
        if magnitude(middle) > 1:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def phase_margin_deg(a0, pole1_hz, pole2_hz, zero_hz):
    """180 deg plus the phase of A at the unity-gain frequency."""
    ugf = unity_gain_frequency(a0, pole1_hz, pole2_hz, zero_hz)
    return float(180 + open_loop_phase_deg(ugf, pole1_hz, pole2_hz, zero_hz))


# offset

def offset_sigma(devices, gm_input):
    """Input offset sigma from Pelgrom's law.

    sigma^2 = sum over devices of (gm_i / gm_input)^2 AVT_i^2 / (W_i L_i), with AVT the sigma of
    one device's threshold times the root of its area and gm_input the transconductance of the
    conducting input on one side (both pairs' devices together where both conduct).
    """
    gm_input = _positive(gm_input, "gm of the input")
    devices = list(devices)
    if not devices:
        raise ModelError("no devices refer to the input")
    total = 0.0
    for device in devices:
        gm = _number(device.gm, f"gm of {device.name}")
        if gm < 0:
            raise ModelError(f"gm of {device.name} is negative")
        area = _positive(device.w_um, f"W of {device.name}") * _positive(device.l_um, f"L of {device.name}")
        avt = _positive(device.avt_v_um, f"AVT of {device.name}")
        total += (gm / gm_input) ** 2 * avt ** 2 / area
    return math.sqrt(total)


# supply and ground rejection

def supply_gain(freq, level, corner_hz, pole1_hz):
    """A_supply(f) = L (1 + jf/fc) / (1 + jf/fp1), open loop from vdd or vss to the output.

    Below the dominant pole fp1 the supply reaches the output at L. Above it the transfer falls
    with A until the corner fc, where the path around the loop takes over and it levels out.
    """
    level = _positive(level, "L")
    corner_hz = _pole_or_zero(corner_hz, "fc")
    pole1_hz = _pole_or_zero(pole1_hz, "fp1")
    freq = _points(freq)
    return level * _term(freq, corner_hz) / _term(freq, pole1_hz)


def follower_rejection(loop_gain, supply):
    """PSRR = |1 + A| / |A_supply| of the unity-gain follower, as a ratio."""
    try:
        loop_gain = np.asarray(loop_gain, dtype=complex)
        supply = np.asarray(supply, dtype=complex)
    except (TypeError, ValueError):
        raise ModelError("the loop gain and the supply transfer must be numeric") from None
    if loop_gain.shape != supply.shape or loop_gain.size == 0:
        raise ModelError("the loop gain and the supply transfer must have one and the same shape")
    if not (np.all(np.isfinite(loop_gain)) and np.all(np.isfinite(supply))):
        raise ModelError("the loop gain or the supply transfer is not finite")
    magnitude = np.abs(supply)
    if np.any(magnitude == 0):
        raise ModelError("the supply transfer is zero")
    return np.abs(1 + loop_gain) / magnitude


def rejection_db(freq, open_loop, supply):
    """Follower rejection in dB at the frequencies given, from the fitted A and A_supply."""
    if not isinstance(open_loop, OpenLoop) or not isinstance(supply, SupplyGain):
        raise ModelError("an OpenLoop and a SupplyGain are needed")
    ratio = follower_rejection(open_loop_gain(freq, *open_loop), supply_gain(freq, *supply))
    return 20 * np.log10(ratio)


# noise

def noise_density(freq, white_v, corner_hz):
    """en(f) = en_white sqrt(1 + fc / f) in V/rtHz, with fc the flicker corner."""
    white_v = _positive(white_v, "white level")
    corner_hz = _number(corner_hz, "flicker corner")
    if corner_hz < 0:
        raise ModelError("the flicker corner must not be negative")
    freq = _points(freq)
    return white_v * np.sqrt(1 + corner_hz / freq)


# supply ripple

def ripple_error(lines_vdd, lines_vss, rejection_vdd, rejection_vss):
    """Output error of the follower under ripple lines on vdd and on vss.

    Each line is (frequency in Hz, amplitude in V) and the rejections are functions of frequency
    that return a ratio. Returns (peak, rms) in V. The peak adds every line's error in phase. The
    rms is that of the sum of sinusoids, with lines of one frequency on both rails taken in phase
    as for the peak.
    """
    errors = {}
    for lines, rejection, rail in ((lines_vdd, rejection_vdd, "vdd"), (lines_vss, rejection_vss, "vss")):
        for freq, amplitude in lines:
            freq = _positive(freq, f"ripple frequency on {rail}")
            amplitude = _number(amplitude, f"ripple amplitude on {rail}")
            if amplitude < 0:
                raise ModelError(f"ripple amplitude on {rail} is negative")
            ratio = _positive(float(np.squeeze(rejection(freq))), f"rejection at {freq:g} Hz on {rail}")
            errors[freq] = errors.get(freq, 0.0) + amplitude / ratio
    if not errors:
        raise ModelError("no ripple lines")
    errors = np.array(list(errors.values()))
    return float(errors.sum()), float(math.sqrt(np.sum(errors ** 2) / 2))


# fits

def _crossing(freq, magnitude, level):
    """First frequency at which magnitude falls through level, interpolated in log-log."""
    below = np.nonzero(magnitude < level)[0]
    if below.size == 0 or below[0] == 0:
        raise ModelError(f"the data do not fall through {level:g} inside the sweep")
    upper = below[0]
    lower = upper - 1
    fraction = (math.log(magnitude[lower]) - math.log(level)) / (
        math.log(magnitude[lower]) - math.log(magnitude[upper]))
    return math.exp(math.log(freq[lower]) + fraction * math.log(freq[upper] / freq[lower]))


def fit_open_loop(freq, loop_gain):
    """Fit A0, fp1, fp2 and fz to a measured loop gain.

    A0 is |T| at the lowest frequency, which must have a positive real part and lie a decade
    below fp1. fp1 is where |T| has fallen by 3 dB. fp2 and fz come from a linear least-squares
    fit (Levy's) of T (1 + jf/fp1) / A0 = (1 + jf/fz) / (1 + jf/fp2) from 10 fp1 to twice the
    unity-gain frequency.
    """
    freq = _frequencies(freq)
    loop_gain = _vector(loop_gain, "loop gain", complex)
    _same_length(freq, loop_gain)
    magnitude = np.abs(loop_gain)
    if loop_gain[0].real <= 0:
        raise ModelError("the loop gain has no positive real part at the lowest frequency")
    a0 = float(magnitude[0])
    if a0 <= 1:
        raise ModelError("the loop gain is not above 1 at the lowest frequency")
    pole1 = _crossing(freq, magnitude, a0 / math.sqrt(2))
    if freq[0] > pole1 / 10:
        raise ModelError("the sweep does not start a decade below the dominant pole")
    ugf = _crossing(freq, magnitude, 1.0)

    band = (freq >= 10 * pole1) & (freq <= 2 * ugf)
    if np.count_nonzero(band) < 4:
        raise ModelError("fewer than four points between 10 fp1 and twice the unity-gain frequency")
    f = freq[band]
    ratio = loop_gain[band] * _term(f, pole1) / a0
    # ratio (1 + jf a) = 1 + jf b with a = 1/fp2 and b = 1/fz, linear in a and b
    columns = np.stack([-1j * f * ratio, 1j * f], axis=1)
    target = ratio - 1
    matrix = np.concatenate([columns.real, columns.imag])
    vector = np.concatenate([target.real, target.imag])
    (inverse_pole2, inverse_zero), *_ = np.linalg.lstsq(matrix, vector, rcond=None)
    if inverse_pole2 <= 0:
        raise ModelError("the fit gives no second pole in the left half-plane")
    zero = math.inf if inverse_zero == 0 else 1 / inverse_zero
    return OpenLoop(a0, pole1, float(1 / inverse_pole2), float(zero))


def fit_supply_gain(freq, transfer, pole1_hz, top_hz):
    """Fit L and fc of A_supply to an open-loop transfer from a supply to the output.

    L is |A_supply| at the lowest frequency. fc is fitted to |A_supply|^2 (1 + f^2/fp1^2) / L^2
    = 1 + f^2/fc^2 up to top_hz, each point weighted by its relative error.
    """
    freq = _frequencies(freq)
    transfer = _vector(transfer, "supply transfer", complex)
    _same_length(freq, transfer)
    pole1_hz = _positive(pole1_hz, "fp1")
    top_hz = _positive(top_hz, "top of the fit")
    magnitude = np.abs(transfer)
    if np.any(magnitude == 0):
        raise ModelError("the supply transfer is zero at some frequency")
    if freq[0] > pole1_hz / 10:
        raise ModelError("the sweep does not start a decade below the dominant pole")
    level = float(magnitude[0])

    band = freq <= top_hz
    if np.count_nonzero(band) < 4:
        raise ModelError("fewer than four points below the top of the fit")
    f = freq[band]
    ratio = (magnitude[band] / level) ** 2 * (1 + (f / pole1_hz) ** 2)
    weight = f ** 2 / ratio
    slope = float(np.sum(weight * (ratio - 1) / ratio) / np.sum(weight ** 2))
    if slope <= 0:
        raise ModelError("the supply transfer does not level out above the dominant pole")
    return SupplyGain(level, 1 / math.sqrt(slope), pole1_hz)


def fit_noise(freq, density, low_hz, high_hz):
    """Fit the white level and flicker corner of en(f) from low_hz to high_hz.

    en^2 = w^2 + w^2 fc / f is linear in w^2 and w^2 fc, fitted with each point weighted by the
    inverse of its own level.
    """
    freq = _frequencies(freq)
    density = _vector(density, "noise density")
    _same_length(freq, density)
    if np.any(density <= 0):
        raise ModelError("the noise density must be positive")
    low_hz = _positive(low_hz, "bottom of the noise fit")
    high_hz = _positive(high_hz, "top of the noise fit")
    band = (freq >= low_hz) & (freq <= high_hz)
    if np.count_nonzero(band) < 3:
        raise ModelError("fewer than three points inside the noise fit band")
    f = freq[band]
    power = density[band] ** 2
    matrix = np.stack([1 / power, 1 / (f * power)], axis=1)
    (white_power, flicker), *_ = np.linalg.lstsq(matrix, np.ones_like(f), rcond=None)
    if white_power <= 0:
        raise ModelError("the fit gives no white noise level")
    if flicker < 0:
        raise ModelError("the fit gives a negative flicker term")
    return Noise(math.sqrt(white_power), float(flicker / white_power))
