import numpy as np
import pytest

from allrail.measure import (
    MeasureError,
    check_chopped,
    check_phases,
    chopped_offset,
    pair_mean,
    quarter_means,
    settling_error,
)

HALF = 1e-6


def chopped_wave(residual, offset, tail=0.0, tau=50e-9, periods=4, points=4001):
    # error alternating +offset, -offset about residual, each half-period starting with a tail
    time = np.linspace(0, 2 * periods * HALF, points)
    # a sample on a boundary closes the half-period before it, as a transient's continuous wave does
    index = np.maximum(np.ceil(time / HALF).astype(int) - 1, 0)
    sign = np.where(index % 2 == 0, 1.0, -1.0)
    since = time - index * HALF
    return time, residual + sign * offset + tail * np.exp(-since / tau)


def test_chopped_offset_mean_and_half_difference():
    residual, alternating = chopped_offset(2.0e-3 + 10e-6, -2.0e-3 + 10e-6)
    assert residual == pytest.approx(10e-6, abs=1e-12)
    assert alternating == pytest.approx(2.0e-3, rel=1e-9)


def test_chopped_offset_stuck_chopper_reads_whole_offset():
    residual, alternating = chopped_offset(2.5e-3, 2.5e-3)
    assert residual == pytest.approx(2.5e-3)
    assert alternating == pytest.approx(0.0, abs=1e-15)


def test_chopped_offset_refuses_garbage():
    with pytest.raises(MeasureError):
        chopped_offset("nan", 1e-3)
    with pytest.raises(MeasureError):
        chopped_offset(None, 1e-3)


def test_quarter_means_known_levels():
    time, value = chopped_wave(20e-6, 2e-3)
    means = quarter_means(time, value, HALF, 4, 4)
    assert means == pytest.approx([2.02e-3, -1.98e-3, 2.02e-3, -1.98e-3], abs=1e-9)
    assert pair_mean(means) == pytest.approx(20e-6, abs=1e-9)


def test_quarter_means_ignores_the_settled_tail_but_not_a_slow_one():
    time, fast_tail = chopped_wave(0.0, 1e-3, tail=0.5, tau=10e-9)
    assert pair_mean(quarter_means(time, fast_tail, HALF, 4, 4)) == pytest.approx(0.0, abs=1e-9)
    time, slow_tail = chopped_wave(0.0, 1e-3, tail=1e-3, tau=1e-6)
    assert pair_mean(quarter_means(time, slow_tail, HALF, 4, 4)) > 2e-4


def test_quarter_means_half_period_doubled_is_wrong():
    time, value = chopped_wave(0.0, 2e-3, periods=8, points=8001)
    # at twice the half-period every quarter lies in a crossed half, so the pair mean is the offset
    assert pair_mean(quarter_means(time, value, 2 * HALF, 2, 2)) == pytest.approx(-2e-3, abs=1e-9)


def test_quarter_means_outside_the_data_fails():
    time, value = chopped_wave(0.0, 1e-3)
    with pytest.raises(MeasureError):
        quarter_means(time, value, HALF, 7, 2)
    with pytest.raises(MeasureError):
        quarter_means(time, value, -HALF, 0, 2)


def test_pair_mean_needs_whole_pairs():
    with pytest.raises(MeasureError):
        pair_mean([1e-3, -1e-3, 1e-3])
    with pytest.raises(MeasureError):
        pair_mean([])


def test_settling_error_against_targets():
    time, value = chopped_wave(0.0, 1e-3, tail=2e-3, tau=100e-9)
    targets = [1e-3, -1e-3, 1e-3, -1e-3]
    error = settling_error(time, value, HALF, 4, targets)
    # the tail at three quarters of a half-period: 2 mV * exp(-7.5)
    assert error == pytest.approx(2e-3 * np.exp(-7.5), rel=0.02)


def test_settling_error_picks_the_worst_in_either_order():
    time, value = chopped_wave(0.0, 1e-3)
    early = settling_error(time, value, HALF, 4, [1.1e-3, -1e-3, 1e-3, -1e-3])
    late = settling_error(time, value, HALF, 4, [1e-3, -1e-3, 1e-3, -1.1e-3])
    assert early == pytest.approx(1e-4, rel=1e-6)
    assert late == pytest.approx(1e-4, rel=1e-6)


def test_settling_error_swapped_targets_read_the_whole_swing():
    time, value = chopped_wave(0.0, 1e-3)
    assert settling_error(time, value, HALF, 4, [-1e-3, 1e-3, -1e-3, 1e-3]) == pytest.approx(2e-3, rel=1e-6)


def test_settling_error_refuses_garbled_input():
    time, value = chopped_wave(0.0, 1e-3)
    with pytest.raises(MeasureError):
        settling_error(time, value[:-1], HALF, 4, [0, 0])
    with pytest.raises(MeasureError):
        settling_error(time, value, HALF, 7, [0, 0])


def test_check_phases():
    check_phases(3.29, 3.30, 3.3)
    with pytest.raises(MeasureError):
        check_phases(3.3, 0.01, 3.3)
    with pytest.raises(MeasureError):
        check_phases(0.01, 3.3, 3.3)
    with pytest.raises(MeasureError):
        check_phases(3.3, 3.3, 0)


def test_check_chopped_refuses_a_stuck_chopper_or_a_dead_follower():
    check_chopped(3.29, 3.30, 3.3, 30e-6, -2e-3)
    with pytest.raises(MeasureError):
        check_chopped(3.3, 0.01, 3.3, 30e-6, -2e-3)
    with pytest.raises(MeasureError):
        check_chopped(3.3, 3.3, 3.3, 1.55, -2e-3)
    with pytest.raises(MeasureError):
        check_chopped(3.3, 3.3, 3.3, 30e-6, -0.5)
