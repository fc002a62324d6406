import math

import numpy as np
import pytest

from allrail.model import (
    APERY,
    CHOPPED_FLICKER,
    ModelError,
    chopped_noise,
    chopped_noise_density,
    chopped_output,
    chopped_residual,
    chopped_samples,
    chopped_settling_time,
    chopping_frequency,
    noise_density,
    settling_tau,
    strobe_delay,
)

VIN, RESIDUAL, VOS = 1.65, 12e-6, 2e-3
CHOP = 500e3
HALF = 1e-6
WHITE, CORNER = 10e-9, 20e3


def recursion(count, decay, start=VOS):
    # output about VIN + residual at the end of each half-period, one edge at a time
    values, level = [], start
    for index in range(count):
        target = VOS if index % 2 == 0 else -VOS
        level = target + (level - target) * decay
        values.append(level)
    return np.array(values)


# clock, divider and strobe

@pytest.mark.parametrize("ratio", [8, 16, 32, 64])
def test_chopping_frequency_and_strobe(ratio):
    assert chopping_frequency(4e6, ratio) == pytest.approx(4e6 / ratio, rel=1e-15)
    assert strobe_delay(4e6, ratio) == pytest.approx((ratio / 2 - 1) / 4e6, rel=1e-12)


def test_settling_tau_of_ten_megahertz():
    assert settling_tau(10e6) == pytest.approx(15.915494309e-9, rel=1e-9)


# residual offset

def test_residual_adds_dynamic_shift_to_mean():
    residual = chopped_residual(20e-6, -5e-6)
    assert residual.mean_v == pytest.approx(-5e-6, rel=1e-12)
    assert residual.sigma_v == pytest.approx(20e-6, rel=1e-12)
    assert residual.bound_v == pytest.approx(65e-6, rel=1e-12)

    residual = chopped_residual(20e-6, -5e-6, static_mean_v=8e-6, sigmas=4)
    assert residual.mean_v == pytest.approx(3e-6, rel=1e-9)
    assert residual.bound_v == pytest.approx(83e-6, rel=1e-9)


# output waveform and samples

def test_settled_waveform_alternates_about_residual():
    middles = (np.arange(8) + 0.5) * HALF
    output = chopped_output(middles, VIN, RESIDUAL, VOS, CHOP, 1e-12)
    expected = VIN + RESIDUAL + VOS * np.array([1, -1] * 4)
    np.testing.assert_allclose(output, expected, rtol=0, atol=1e-15)


def test_settled_samples_and_pairs():
    samples, pairs = chopped_samples(4, VIN, RESIDUAL, VOS, CHOP, 1e-12)
    np.testing.assert_allclose(samples, VIN + RESIDUAL + VOS * np.array([1, -1] * 4), rtol=0, atol=1e-15)
    np.testing.assert_allclose(pairs, VIN + RESIDUAL, rtol=0, atol=1e-15)


def test_first_edge_settles_with_tau():
    tau = HALF / 4
    output = chopped_output([1.5 * HALF, 1.9 * HALF], VIN, RESIDUAL, VOS, CHOP, tau)
    expected = VIN + RESIDUAL - VOS + 2 * VOS * np.exp(-np.array([0.5, 0.9]) * HALF / tau)
    np.testing.assert_allclose(output, expected, rtol=1e-12)


def test_start_from_input_level():
    tau = HALF / 3
    output = chopped_output(HALF / 2, VIN, RESIDUAL, VOS, CHOP, tau, initial=VIN + RESIDUAL)
    assert output == pytest.approx(VIN + RESIDUAL + VOS * (1 - math.exp(-1.5)), rel=1e-12)


def test_samples_carry_settling_error():
    decay = math.exp(-2)
    samples, pairs = chopped_samples(20, VIN, RESIDUAL, VOS, CHOP, HALF / 2)
    np.testing.assert_allclose(samples - VIN - RESIDUAL, recursion(40, decay), rtol=0, atol=1e-15)

    # pair j is off by VOS a^(2j+1) from rest, and the periodic samples by 2 VOS a / (1 + a)
    expected = VIN + RESIDUAL + VOS * decay ** (2 * np.arange(20) + 1)
    np.testing.assert_allclose(pairs, expected, rtol=0, atol=1e-15)
    shortfall = 2 * VOS * decay / (1 + decay)
    assert samples[-2] == pytest.approx(VIN + RESIDUAL + VOS - shortfall, abs=1e-15)
    assert samples[-1] == pytest.approx(VIN + RESIDUAL - VOS + shortfall, abs=1e-15)


def test_waveform_meets_samples_at_half_period_ends():
    tau = HALF / 5
    ends = (np.arange(12) + 1) * HALF
    output = chopped_output(ends, VIN, RESIDUAL, VOS, CHOP, tau, initial=VIN)
    samples, _ = chopped_samples(6, VIN, RESIDUAL, VOS, CHOP, tau, initial=VIN)
    np.testing.assert_allclose(output, samples, rtol=0, atol=1e-14)


def test_settling_time_reaches_error():
    tau, error = 10e-9, 0.1e-3
    settle = chopped_settling_time(error, VOS, tau)
    assert settle == pytest.approx(tau * math.log(40), rel=1e-12)
    assert chopped_settling_time(error, -VOS, tau) == settle
    output = chopped_output(HALF + settle, VIN, RESIDUAL, VOS, CHOP, tau)
    assert output == pytest.approx(VIN + RESIDUAL - VOS + error, abs=1e-12)
    assert chopped_settling_time(error, 40e-6, tau) == 0.0


# flicker noise moved to the chopping frequency

def test_chopped_flicker_series():
    odd = 2 * np.arange(100000) + 1.0
    assert APERY == pytest.approx(1.2020569, abs=1e-7)
    assert CHOPPED_FLICKER == pytest.approx(7 * 1.2020569 / math.pi**2, abs=1e-7)
    assert CHOPPED_FLICKER == pytest.approx(8 / math.pi**2 * np.sum(1 / odd**3), rel=1e-9)
    assert round(CHOPPED_FLICKER, 4) == 0.8526


def test_white_part_is_unchanged():
    floor, flicker, crossover = chopped_noise(WHITE, 0.0, CHOP)
    assert (floor, flicker, crossover) == (pytest.approx(WHITE, rel=1e-15), 0.0, 0.0)
    freq = np.array([1.0, 1e3, 0.49 * CHOP])
    np.testing.assert_allclose(chopped_noise_density(freq, WHITE, 0.0, CHOP), WHITE, rtol=1e-15)


def test_chopping_at_the_corner():
    floor, flicker, crossover = chopped_noise(WHITE, CORNER, CORNER)
    assert floor**2 == pytest.approx(WHITE**2 * (1 + 0.85256), rel=1e-5)
    assert flicker**2 == pytest.approx(WHITE**2 * 0.85256, rel=1e-5)
    assert noise_density(crossover, WHITE, CORNER) == pytest.approx(floor, rel=1e-12)


def test_chopped_density_near_dc_and_at_half_chop():
    floor = chopped_noise(WHITE, CORNER, CHOP).floor_v
    assert chopped_noise_density(1e-3, WHITE, CORNER, CHOP) == pytest.approx(floor, rel=1e-12)

    # the sum over odd n of 1 / (n (n^2 - 1/4)) is 2 ln 2
    top = WHITE * math.sqrt(1 + CORNER / CHOP * 16 * math.log(2) / math.pi**2)
    assert chopped_noise_density(CHOP / 2 * (1 - 1e-12), WHITE, CORNER, CHOP) == pytest.approx(top, rel=1e-9)


def test_chopped_density_from_the_sidebands():
    freq = 0.3 * CHOP
    odd = 2 * np.arange(200000) + 1.0
    sidebands = noise_density(odd * CHOP - freq, WHITE, CORNER)**2 + noise_density(odd * CHOP + freq, WHITE, CORNER)**2
    # the white part of the harmonics above the last summed has the weight of their 1/n^2 sum
    power = np.sum(4 / (odd * math.pi) ** 2 * sidebands) + WHITE**2 * (1 - 8 / math.pi**2 * np.sum(1 / odd**2))
    assert chopped_noise_density(freq, WHITE, CORNER, CHOP) == pytest.approx(math.sqrt(power), rel=1e-9)


# bad inputs

@pytest.mark.parametrize(
    "call",
    [lambda: chopping_frequency(4e6, 12), lambda: chopping_frequency(-4e6, 8),
     lambda: strobe_delay(4e6, "8"), lambda: settling_tau(0.0),
     lambda: chopped_residual(-1e-6, 0.0), lambda: chopped_residual(1e-6, math.nan),
     lambda: chopped_residual(1e-6, 0.0, sigmas=0),
     lambda: chopped_output([0.0], VIN, RESIDUAL, math.nan, CHOP, 1e-8),
     lambda: chopped_output([0.0], VIN, RESIDUAL, VOS, CHOP, 0.0),
     lambda: chopped_output([-1e-6], VIN, RESIDUAL, VOS, CHOP, 1e-8),
     lambda: chopped_output([math.inf], VIN, RESIDUAL, VOS, CHOP, 1e-8),
     lambda: chopped_output([], VIN, RESIDUAL, VOS, CHOP, 1e-8),
     lambda: chopped_output(["late"], VIN, RESIDUAL, VOS, CHOP, 1e-8),
     lambda: chopped_output([0.0], VIN, RESIDUAL, VOS, -CHOP, 1e-8),
     lambda: chopped_output([0.0], VIN, RESIDUAL, VOS, CHOP, 1e-8, initial=math.nan),
     lambda: chopped_samples(0, VIN, RESIDUAL, VOS, CHOP, 1e-8),
     lambda: chopped_samples(2.5, VIN, RESIDUAL, VOS, CHOP, 1e-8),
     lambda: chopped_samples(2, "input", RESIDUAL, VOS, CHOP, 1e-8),
     lambda: chopped_settling_time(0.0, VOS, 1e-8), lambda: chopped_settling_time(1e-4, VOS, -1e-8),
     lambda: chopped_noise(WHITE, -CORNER, CHOP), lambda: chopped_noise(WHITE, CORNER, 0.0),
     lambda: chopped_noise(math.nan, CORNER, CHOP),
     lambda: chopped_noise_density(-1e3, WHITE, CORNER, CHOP),
     lambda: chopped_noise_density(CHOP / 2, WHITE, CORNER, CHOP),
     lambda: chopped_noise_density(1e3, WHITE, CORNER, CHOP, terms=0)],
    ids=["ratio 12", "negative clock", "text ratio", "zero ugf", "negative sigma", "nan dynamic",
         "zero sigmas", "nan vos", "zero tau", "negative time", "infinite time", "no times",
         "text time", "negative chopping", "nan initial", "no periods", "half a period",
         "text input", "zero error", "negative tau", "negative corner", "zero chopping",
         "nan white", "negative frequency", "half the chopping frequency", "no terms"],
)
def test_chopped_inputs_refused(call):
    with pytest.raises(ModelError):
        call()
