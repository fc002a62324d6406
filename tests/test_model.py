import math

import numpy as np
import pytest

from allrail.measure import MeasureError, read_wrdata
from allrail.model import (
    Device,
    OpenLoop,
    SupplyGain,
    fit_noise,
    fit_open_loop,
    fit_supply_gain,
    follower_rejection,
    noise_density,
    offset_sigma,
    open_loop_gain,
    phase_margin_deg,
    rejection_db,
    ripple_error,
    supply_gain,
    unity_gain_frequency,
)

SWEEP = np.logspace(-1, 9, 101)
TRUE = OpenLoop(1e5, 100.0, 50e6, -80e6)
LOOP = 1e5 * (1 - 1j * SWEEP / 80e6) / ((1 + 1j * SWEEP / 100) * (1 + 1j * SWEEP / 50e6))
LATE = SWEEP >= 20
NAN_LOOP = np.where(np.arange(SWEEP.size) == 40, np.nan, LOOP)
FLIPPED = np.where(np.arange(SWEEP.size) == 0, -LOOP, LOOP)
NOISE = 10e-9 * np.sqrt(1 + 2e4 / SWEEP)


def crossing(a0, pole1, pole2, zero=math.inf):
    # |A| = 1 is a quadratic in f^2, solved for its positive root without cancellation
    quadratic = 1 / (pole1**2 * pole2**2)
    linear = 1 / pole1**2 + 1 / pole2**2 - a0**2 / zero**2
    constant = a0**2 - 1
    return math.sqrt(2 * constant / (linear + math.sqrt(linear**2 + 4 * quadratic * constant)))


def margin(ugf, pole1, pole2, zero=math.inf):
    lag = math.atan(ugf / pole1) + math.atan(ugf / pole2) - math.atan(ugf / zero)
    return 180 - math.degrees(lag)


def wrdata_text(freq, loop_gain):
    rows = "".join(f" {f:.8e}  {g.real:.8e}  {g.imag:.8e}\n" for f, g in zip(freq, loop_gain))
    return " frequency       v(loop)         v(loop)\n" + rows


# unity-gain frequency and phase margin

@pytest.mark.parametrize(
    "a0, pole1, pole2", [(1e5, 100, 50e6), (1e4, 1e3, 15e6), (300, 1e4, 1e6)])
def test_two_pole_margin(a0, pole1, pole2):
    ugf = crossing(a0, pole1, pole2)
    assert unity_gain_frequency(a0, pole1, pole2, math.inf) == pytest.approx(ugf, rel=1e-9)
    expected = margin(ugf, pole1, pole2)
    assert phase_margin_deg(a0, pole1, pole2, math.inf) == pytest.approx(expected, abs=1e-6)


def test_right_half_plane_zero_takes_margin():
    a0, pole1, pole2, zero = TRUE
    ugf = crossing(a0, pole1, pole2, zero)
    lag = math.degrees(math.atan(ugf / abs(zero)))
    base = margin(ugf, pole1, pole2)
    assert unity_gain_frequency(a0, pole1, pole2, zero) == pytest.approx(ugf, rel=1e-9)
    assert unity_gain_frequency(a0, pole1, pole2, -zero) == pytest.approx(ugf, rel=1e-9)
    assert phase_margin_deg(a0, pole1, pole2, zero) == pytest.approx(base - lag, abs=1e-6)
    assert phase_margin_deg(a0, pole1, pole2, -zero) == pytest.approx(base + lag, abs=1e-6)
    assert lag > 5


# A is symmetric in its two poles, and math.inf leaves a pole out
@pytest.mark.parametrize("a0, pole1, pole2", [(10, 1, 1e9), (10, 1e9, 1), (1e5, math.inf, 1e6)],
                         ids=["dominant first", "dominant second", "first pole left out"])
def test_unity_gain_for_any_pole_order(a0, pole1, pole2):
    expected = crossing(a0, pole1, pole2)
    assert unity_gain_frequency(a0, pole1, pole2, math.inf) == pytest.approx(expected, rel=1e-9)


# follower rejection

@pytest.mark.parametrize("freq", [100.0, 1e5, 1e7])
def test_one_pole_follower_rejection(freq):
    a0, pole1, level, corner = 1e4, 1e3, 0.1, 1e6
    x = freq / pole1
    follower = math.hypot(1 + a0 / (1 + x**2), a0 * x / (1 + x**2))
    ratio = follower / (level * math.sqrt(1 + (freq / corner) ** 2) / math.sqrt(1 + x**2))

    loop, rail = OpenLoop(a0, pole1, math.inf, math.inf), SupplyGain(level, corner, pole1)
    assert rejection_db(freq, loop, rail) == pytest.approx(20 * math.log10(ratio), abs=1e-9)
    rejection = follower_rejection(open_loop_gain(freq, *loop), supply_gain(freq, *rail))
    assert rejection == pytest.approx(ratio, rel=1e-12)


# offset

INPUT = Device("input", 100e-6, 10.0, 1.0, 5e-3)
LOAD = Device("load", 50e-6, 4.0, 2.0, 4e-3)


def test_offset_sigma_of_two_devices():
    # 1^2 * 25e-6 / 10 + 0.5^2 * 16e-6 / 8 = 3e-6 V^2
    assert offset_sigma([INPUT, LOAD], 100e-6) == pytest.approx(math.sqrt(3e-6), rel=1e-9)
    assert offset_sigma([LOAD, INPUT], 100e-6) == pytest.approx(math.sqrt(3e-6), rel=1e-9)
    assert offset_sigma([INPUT, LOAD], 200e-6) == pytest.approx(math.sqrt(3e-6) / 2, rel=1e-9)
    doubled = offset_sigma([INPUT, LOAD._replace(gm=100e-6)], 100e-6)
    assert doubled == pytest.approx(math.sqrt(4.5e-6), rel=1e-9)


# supply ripple

def test_ripple_of_one_line():
    peak, rms = ripple_error([(1e6, 20e-3)], [], lambda freq: freq / 10, lambda freq: 1.0)
    assert peak == pytest.approx(20e-3 / 1e5, rel=1e-12)
    assert rms == pytest.approx(peak / math.sqrt(2), rel=1e-12)


def test_ripple_on_both_rails():
    vdd, vss = [(1e6, 20e-3)], [(1e5, 10e-3)]
    peak, rms = ripple_error(vdd, vss, lambda freq: freq / 10, lambda freq: 2e3)
    vdd_error, vss_error = 2e-7, 5e-6
    assert peak == pytest.approx(vdd_error + vss_error, rel=1e-12)
    assert rms == pytest.approx(math.hypot(vdd_error, vss_error) / math.sqrt(2), rel=1e-12)


def test_ripple_of_one_frequency_on_both_rails_adds_in_phase():
    peak, rms = ripple_error([(1e6, 20e-3)], [(1e6, 10e-3)], lambda freq: 100.0, lambda freq: 20.0)
    assert peak == pytest.approx(2e-4 + 5e-4, rel=1e-12)
    assert rms == pytest.approx(7e-4 / math.sqrt(2), rel=1e-12)


# noise density

def test_noise_density_about_the_corner():
    freq = np.array([200.0, 2e4, 2e5])
    expected = 10e-9 * np.sqrt([101, 2, 1.1])
    np.testing.assert_allclose(noise_density(freq, 10e-9, 2e4), expected, rtol=1e-12)
    np.testing.assert_allclose(noise_density(freq, 10e-9, 0), 10e-9, rtol=1e-12)


# model parameters and evaluation points

def ripple(vdd, vss, rejection=1e3):
    return ripple_error(vdd, vss, lambda freq: rejection, lambda freq: rejection)


@pytest.mark.parametrize(
    "call",
    [lambda: open_loop_gain(1e3, *TRUE._replace(a0=0)),
     lambda: open_loop_gain(1e3, *TRUE._replace(a0=-1e5)),
     lambda: open_loop_gain(1e3, *TRUE._replace(pole1_hz=0)),
     lambda: open_loop_gain(1e3, *TRUE._replace(pole2_hz=math.nan)),
     lambda: open_loop_gain(1e3, *TRUE._replace(pole1_hz="fast")),
     lambda: unity_gain_frequency(*TRUE._replace(a0=0.5)),
     lambda: supply_gain(1e3, -0.1, 1e6, 100), lambda: supply_gain(1e3, 0.1, 0, 100),
     lambda: rejection_db(1e3, tuple(TRUE), SupplyGain(0.1, 1e6, 100)),
     lambda: follower_rejection([1e3], [0]),
     lambda: noise_density(1e3, 0, 2e4), lambda: noise_density(1e3, 10e-9, -2e4),
     lambda: offset_sigma([], 1e-4), lambda: offset_sigma([INPUT], 0.0),
     lambda: offset_sigma([INPUT], math.nan),
     lambda: offset_sigma([INPUT._replace(gm=-1e-6)], 1e-4),
     lambda: offset_sigma([INPUT._replace(gm="big")], 1e-4),
     lambda: offset_sigma([INPUT._replace(w_um=0.0)], 1e-4),
     lambda: offset_sigma([INPUT._replace(avt_v_um=-5e-3)], 1e-4),
     lambda: ripple([], []), lambda: ripple([(1e6, -1e-3)], []),
     lambda: ripple([], [(1e6, math.nan)]),
     lambda: ripple([(0.0, 1e-3)], []), lambda: ripple([(1e6, 1e-3)], [], 0.0)],
    ids=["zero a0", "negative a0", "zero pole", "nan pole", "text pole", "a0 below one",
         "negative level", "zero corner", "tuple for open loop", "zero supply", "zero white",
         "negative flicker corner", "no devices", "zero input gm", "nan input gm", "negative gm",
         "text gm", "zero width", "negative avt", "no ripple", "negative ripple", "nan ripple",
         "zero ripple frequency", "zero rejection"],
)
def test_parameters_refused(call):
    with pytest.raises(MeasureError):
        call()


@pytest.mark.parametrize(
    "call",
    [lambda: open_loop_gain([], *TRUE), lambda: open_loop_gain([math.nan], *TRUE),
     lambda: open_loop_gain(["high"], *TRUE), lambda: noise_density([0.0], 10e-9, 2e4),
     lambda: noise_density([-1e3], 10e-9, 2e4),
     lambda: follower_rejection([1e3, 1e2, 1e1], [0.1, 0.1]),
     lambda: follower_rejection([1e3, 1e2], [0.1]), lambda: follower_rejection([math.nan], [0.1])],
    ids=["empty", "nan", "text", "zero frequency", "negative frequency", "lengths", "broadcast",
         "nan gain"],
)
def test_evaluation_points_refused(call):
    with pytest.raises(MeasureError):
        call()


# fits

def test_fit_open_loop_returns_parameters(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text(wrdata_text(SWEEP, LOOP))
    data = read_wrdata(path)
    for fit in fit_open_loop(SWEEP, LOOP), fit_open_loop(data["frequency"], data["v(loop)"]):
        assert fit.a0 == pytest.approx(TRUE.a0, rel=1e-4)
        assert fit.pole1_hz == pytest.approx(TRUE.pole1_hz, rel=1e-3)
        assert fit.pole2_hz == pytest.approx(TRUE.pole2_hz, rel=1e-2)
        assert fit.zero_hz == pytest.approx(TRUE.zero_hz, rel=1e-2)


def test_fit_open_loop_bound_at_no_second_pole():
    # a right-half-plane zero alone makes the free fit's second pole negative
    loop = 1e5 * (1 - 1j * SWEEP / 6e7) / (1 + 1j * SWEEP / 300)
    fit = fit_open_loop(SWEEP, loop)
    assert fit.pole2_hz == math.inf
    assert fit.zero_hz == pytest.approx(-6e7, rel=1e-2)
    assert fit.pole1_hz == pytest.approx(300, rel=1e-2)


def test_fit_supply_gain_returns_parameters():
    transfer = 0.5 * (1 + 1j * SWEEP / 1e6) / (1 + 1j * SWEEP / 100)
    fit = fit_supply_gain(SWEEP, transfer, 100.0, 1e8)
    assert fit.level == pytest.approx(0.5, rel=1e-4)
    assert fit.corner_hz == pytest.approx(1e6, rel=1e-3)
    assert fit.pole1_hz == 100.0


def test_fit_noise_returns_parameters():
    freq = np.logspace(0, 7, 71)
    exact = 10e-9 * np.sqrt(1 + 2e4 / freq)
    fit = fit_noise(freq, exact, 10, 1e6)
    assert fit.white_v == pytest.approx(10e-9, rel=1e-6)
    assert fit.corner_hz == pytest.approx(2e4, rel=1e-6)

    # seeded 3 % scatter
    scattered = exact * np.exp(np.random.default_rng(1).normal(0, 0.03, freq.size))
    fit = fit_noise(freq, scattered, 10, 1e6)
    assert fit.white_v == pytest.approx(10e-9, rel=0.05)
    assert fit.corner_hz == pytest.approx(2e4, rel=0.25)


@pytest.mark.parametrize(
    "call",
    [lambda: fit_open_loop([], []), lambda: fit_open_loop(SWEEP, NAN_LOOP),
     lambda: fit_open_loop(SWEEP, ["gain"] * SWEEP.size), lambda: fit_open_loop(SWEEP, LOOP[:-1]),
     lambda: fit_open_loop(SWEEP[::-1], LOOP), lambda: fit_open_loop(SWEEP, FLIPPED),
     lambda: fit_open_loop(SWEEP[LATE], LOOP[LATE]),
     lambda: fit_supply_gain(SWEEP[LATE], LOOP[LATE], 100, 1e8),
     lambda: fit_supply_gain(SWEEP, LOOP, 0, 1e8), lambda: fit_supply_gain(SWEEP, LOOP, 100, 0.15),
     lambda: fit_supply_gain(SWEEP, np.zeros(SWEEP.size), 100, 1e8),
     lambda: fit_noise(SWEEP, NOISE, 1e3, 1.3e3), lambda: fit_noise(SWEEP, -NOISE, 10, 1e6),
     lambda: fit_noise(SWEEP, NOISE[:-1], 10, 1e6), lambda: fit_noise(SWEEP, NOISE, "low", 1e6)],
    ids=["empty", "nan", "text", "lengths", "decreasing", "negative real part",
         "sweep starts late", "supply sweep starts late", "zero pole", "top too low",
         "zero transfer", "narrow noise band", "negative density", "noise lengths",
         "text band edge"],
)
def test_fit_refused(call):
    with pytest.raises(MeasureError):
        call()


# fits from wrdata files

@pytest.mark.parametrize(
    "text",
    [None, "", "loop gain at 1 kHz\n", wrdata_text(SWEEP, LOOP).replace("e+0", "x+0", 7),
     wrdata_text(SWEEP, LOOP).rsplit(" ", 1)[0] + "\n", wrdata_text(SWEEP, -LOOP)],
    ids=["missing", "empty", "prose", "garbled number", "short row", "loop gain of wrong sign"],
)
def test_fit_from_bad_file(tmp_path, text):
    path = tmp_path / "loop.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasureError):
        data = read_wrdata(path)
        fit_open_loop(data["frequency"], data["v(loop)"])

