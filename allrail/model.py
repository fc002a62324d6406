"""Behavioural model of the Allrail follower, with its parameters named as in the datasheet.

Every transfer is a function of frequency in Hz. A zero or pole frequency is positive in the left
half-plane and negative in the right half-plane, and math.inf leaves it out. Times are in seconds,
and the chopped mode's waveforms start at t = 0 with a straight half-period.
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


class ChoppedResidual(NamedTuple):
    mean_v: float
    sigma_v: float
    bound_v: float


class ChoppedSamples(NamedTuple):
    samples_v: np.ndarray
    pairs_v: np.ndarray


class ChoppedNoise(NamedTuple):
    floor_v: float
    flicker_v: float
    crossover_hz: float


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

# f_clk / f_chop for div 0 to 3
CHOP_RATIOS = (8, 16, 32, 64)

# zeta(3), and the flicker fraction that square-wave chopping leaves near DC
APERY = 1.2020569031595942
CHOPPED_FLICKER = 7 * APERY / math.pi**2


def _real(value, name):
    try:
        return _number(value, name)
    except MeasureError as error:
        raise ModelError(str(error)) from None


def _positive(value, name):
    value = _real(value, name)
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


def _points(values, name="frequencies", zero_allowed=False):
    """Points at which a quantity is evaluated: a number or an array, each finite and positive, or
    not negative where zero is allowed (times from the start of chopping)."""
    try:
        points = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{name} are not numeric: {values!r}") from None
    if points.size == 0:
        raise ModelError(f"no {name} given")
    below = points < 0 if zero_allowed else points <= 0
    if not np.all(np.isfinite(points)) or np.any(below):
        raise ModelError(f"{name} must be finite and {'not negative' if zero_allowed else 'positive'}")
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


# chopped mode

def chopping_frequency(clock_hz, ratio):
    """f_chop = f_clk / N, with N one of the divider's ratios 8, 16, 32 and 64."""
    clock_hz = _positive(clock_hz, "clock frequency")
    if ratio not in CHOP_RATIOS:
        raise ModelError(f"the divider has no ratio {ratio!r}, only {CHOP_RATIOS}")
    return clock_hz / ratio


def strobe_delay(clock_hz, ratio):
    """Time from a phase edge to the rise of sample, which is high during the last clock of each half.

    A half-period lasts N/2 clocks, so sample rises (N/2 - 1) / f_clk after the edge, and the model
    takes the value that the ADC converts at the end of the half-period, N / (2 f_clk) after it.
    """
    half = 1 / (2 * chopping_frequency(clock_hz, ratio))
    return half * (1 - 2 / ratio)


def settling_tau(ugf_hz):
    """tau = 1 / (2 pi fu), the time constant of a first-order follower of unity-gain frequency fu."""
    return 1 / (2 * math.pi * _positive(ugf_hz, "unity-gain frequency"))


def chopped_residual(static_sigma_v, dynamic_v, static_mean_v=0.0, sigmas=3):
    """Residual offset VR of the chopped follower: its mean, its sigma and |mean| + k sigma.

    The static part, the mean of the straight and crossed operating points, changes from one
    mismatch sample to the next and brings the sigma (and the mean over the samples, zero for a
    balanced design). The dynamic part, the shift of the pair-averaged settled output from the
    static mean by charge injection and slow tails, has the same sign in every sample, so it adds
    to the mean and never to the sigma:
        mean = static mean + dynamic,  sigma = static sigma,  bound = |mean| + k sigma.
    """
    static_sigma_v = _real(static_sigma_v, "static sigma")
    if static_sigma_v < 0:
        raise ModelError(f"the static sigma must not be negative, not {static_sigma_v!r}")
    mean = _real(static_mean_v, "static mean") + _real(dynamic_v, "dynamic shift")
    bound = abs(mean) + _positive(sigmas, "number of sigmas") * static_sigma_v
    return ChoppedResidual(mean, static_sigma_v, bound)


def _chopped_levels(vin, residual, vos, chop_hz, tau):
    centre = _real(vin, "VIN") + _real(residual, "residual offset")
    vos = _real(vos, "VOS")
    half = 1 / (2 * _positive(chop_hz, "chopping frequency"))
    tau = _positive(tau, "tau")
    return centre, vos, half, tau, math.exp(-half / tau)


def _edge_values(index, vos, decay, start):
    """x_k, the output about VIN + VR at the edge that opens half-period k.

    x_(k+1) = s_k VOS + (x_k - s_k VOS) a with s_k = (-1)^k and a = exp(-T/(2 tau)) is solved by
    x_k = P_k + a^k (x_0 - P_0), with the periodic part P_k = -(-1)^k VOS (1 - a) / (1 + a).
    """
    sign = np.where(index % 2 == 0, 1.0, -1.0)
    periodic = -sign * vos * (1 - decay) / (1 + decay)
    return periodic + decay**index * (start + vos * (1 - decay) / (1 + decay))


def chopped_output(time, vin, residual, vos, chop_hz, tau, initial=None):
    """Output of the chopped follower at the times given, from the start of chopping at t = 0.

    v(t) = VIN + VR + s(t) VOS, with s = +1 in the straight half-periods (the first from t = 0) and
    -1 in the crossed ones, each lasting T/2 = 1 / (2 f_chop). Each edge settles as a first-order
    step, so in half-period k
        v(t) = VIN + VR + s_k VOS + (x_k - s_k VOS) exp(-(t - k T/2) / tau),
    with x_k the output at the edge about VIN + VR. The output starts from initial, by default the
    straight level VIN + VR + VOS, on which it rests while the choppers are held straight.
    """
    centre, vos, half, tau, decay = _chopped_levels(vin, residual, vos, chop_hz, tau)
    start = vos if initial is None else _real(initial, "initial output") - centre
    time = _points(time, "times", zero_allowed=True)
    index = np.floor(time / half).astype(np.int64)
    sign = np.where(index % 2 == 0, 1.0, -1.0)
    edge = _edge_values(index, vos, decay, start)
    return centre + sign * vos + (edge - sign * vos) * np.exp(-(time - index * half) / tau)


def chopped_samples(periods, vin, residual, vos, chop_hz, tau, initial=None):
    """Output at the end of each half-period, where the ADC converts it, and the mean of each pair.

    Half-period k ends on x_(k+1) about VIN + VR. In the periodic state every sample falls short of
    its level VIN + VR +- VOS by 2 VOS a / (1 + a), about the fraction a = exp(-T/(2 tau)) of the
    2 VOS step, and the shortfalls of a straight and the following crossed sample cancel, so the
    pair mean is VIN + VR. From the straight level at rest, pair j (halves 2j and 2j + 1) is still
    off by VOS a^(2j+1).
    """
    centre, vos, _, _, decay = _chopped_levels(vin, residual, vos, chop_hz, tau)
    start = vos if initial is None else _real(initial, "initial output") - centre
    if isinstance(periods, bool) or int(_real(periods, "periods")) != periods or periods < 1:
        raise ModelError(f"periods must be a whole number from 1, not {periods!r}")
    samples = centre + _edge_values(np.arange(1, 2 * int(periods) + 1), vos, decay, start)
    return ChoppedSamples(samples, samples.reshape(-1, 2).mean(axis=1))


def chopped_settling_time(error_v, vos, tau):
    """Time after a phase edge from which the output stays within error of its level.

    A step of 2 |VOS| from a settled level is left at 2 |VOS| exp(-t / tau), within the error from
    t = tau ln(2 |VOS| / error), or from the edge itself when 2 |VOS| is no more than the error.
    That is the step of the first edge after the choppers have rested, the largest one, and in the
    periodic state an edge steps by 2 |VOS| / (1 + a).
    """
    error_v = _positive(error_v, "settling error")
    step = 2 * abs(_real(vos, "VOS"))
    tau = _positive(tau, "tau")
    return tau * math.log(step / error_v) if step > error_v else 0.0


def chopped_noise(white_v, corner_hz, chop_hz):
    """Input noise of the follower near DC with square-wave chopping at f_chop.

    s(t) = +-1 has no power at DC and 8 / (n^2 pi^2) at each odd harmonic n f_chop, both sidebands
    counted, and chopping brings the density at each harmonic down to DC:
        S(0) = sum over odd n of 8 / (n^2 pi^2) S_in(n f_chop).
    With S_in(f) = w^2 (1 + fc / f), the white part sums to w^2 because the odd 1/n^2 sum to pi^2/8,
    and the flicker part to w^2 (fc / f_chop) (8 / pi^2) (7 zeta(3) / 8), since the odd 1/n^3 sum to
    7/8 of zeta(3):
        S(0) = w^2 (1 + 0.8526 fc / f_chop).
    Returns sqrt(S(0)), the flicker part alone as a density, and f_chop / 0.8526, the frequency at
    which the unchopped density falls to sqrt(S(0)), below which chopping lowers the noise (zero
    when there is no flicker). The follower's bandwidth is taken as far above the harmonics that
    carry the sums.
    """
    white_v = _positive(white_v, "white level")
    corner_hz = _real(corner_hz, "flicker corner")
    if corner_hz < 0:
        raise ModelError("the flicker corner must not be negative")
    chop_hz = _positive(chop_hz, "chopping frequency")
    flicker = CHOPPED_FLICKER * corner_hz / chop_hz
    crossover = chop_hz / CHOPPED_FLICKER if corner_hz > 0 else 0.0
    return ChoppedNoise(white_v * math.sqrt(1 + flicker), white_v * math.sqrt(flicker), crossover)


def chopped_noise_density(freq, white_v, corner_hz, chop_hz, terms=2000):
    """en(f) of the chopped follower below f_chop / 2, in V/rtHz.

    At f each odd harmonic brings S_in from n f_chop - f and from n f_chop + f, 4 / (n^2 pi^2) each,
    and 1 / (n - x) + 1 / (n + x) = 2n / (n^2 - x^2) with x = f / f_chop gives
        S(f) = w^2 + w^2 (fc / f_chop) (8 / pi^2) sum over odd n of 1 / (n (n^2 - x^2)).
    The sum is 7 zeta(3) / 8 at DC and 2 ln 2 at f_chop / 2, a third higher. It is taken over the
    first terms odd n, and the rest as their integral 1 / (4 (n_last + 1)^2), which leaves a
    relative error of order 1 / n_last^4.
    """
    white_v = _positive(white_v, "white level")
    corner_hz = _real(corner_hz, "flicker corner")
    if corner_hz < 0:
        raise ModelError("the flicker corner must not be negative")
    chop_hz = _positive(chop_hz, "chopping frequency")
    freq = _points(freq)
    if np.any(freq >= chop_hz / 2):
        raise ModelError("the chopped density is modelled below half the chopping frequency only")
    if isinstance(terms, bool) or int(_real(terms, "terms")) != terms or terms < 1:
        raise ModelError(f"terms must be a whole number from 1, not {terms!r}")
    odd = 2 * np.arange(int(terms)) + 1.0
    x = (freq / chop_hz)[..., np.newaxis]
    series = np.sum(1 / (odd * (odd**2 - x**2)), axis=-1) + 1 / (4 * (odd[-1] + 1) ** 2)
    return white_v * np.sqrt(1 + corner_hz / chop_hz * 8 / math.pi**2 * series)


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
    unity-gain frequency. The fit is held to fp2 > 0: where the free fit puts the second pole in
    the right half-plane, the best fit with a pole in the left half-plane has none below infinity,
    and fz alone is fitted with fp2 infinite.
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
        # the least-squares error is convex in both, so the bound is where it is least
        inverse_pole2 = 0.0
        (inverse_zero,), *_ = np.linalg.lstsq(matrix[:, 1:], vector, rcond=None)
    pole2 = math.inf if inverse_pole2 == 0 else 1 / inverse_pole2
    zero = math.inf if inverse_zero == 0 else 1 / inverse_zero
    return OpenLoop(a0, pole1, float(pole2), float(zero))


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
