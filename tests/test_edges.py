import numpy as np
import pytest

from allrail.edges import crossings, delays, delivered_charge, delivered_current, levels, load, swing_pct
from allrail.measure import MeasureError

NS = 1e-9
EDGE = 0.5 * NS


def pulse(time, rises, falls, high, edge=EDGE):
    """A trapezoid wave from 0 to high, rising at rises and falling at falls (edge midpoints)."""
    wave = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        up = np.clip((time - rise) / edge + 0.5, 0, 1)
        down = np.clip((time - fall) / edge + 0.5, 0, 1)
        wave += up - down
    return high * wave


TIME = np.linspace(0, 400 * NS, 40001)
RISES = [50 * NS, 250 * NS]
FALLS = [150 * NS, 350 * NS]
SOURCE = pulse(TIME, RISES, FALLS, 1.2)


def shifted(rise_delay, fall_delay, high=3.3):
    return pulse(TIME, [t + rise_delay for t in RISES], [t + fall_delay for t in FALLS], high, edge=2 * NS)


# crossings

def test_crossings_at_edge_midpoints():
    np.testing.assert_allclose(crossings(TIME, SOURCE, 0.6, "rising"), RISES, atol=1e-12)
    np.testing.assert_allclose(crossings(TIME, SOURCE, 0.6, "falling"), FALLS, atol=1e-12)


def test_crossings_refuse_an_unknown_direction():
    with pytest.raises(MeasureError):
        crossings(TIME, SOURCE, 0.6, "up")


# delays

def test_delays_known_answer():
    response = shifted(3 * NS, 7 * NS)
    rise = delays(TIME, SOURCE, response, 0.6, 1.65, "rising")
    fall = delays(TIME, SOURCE, response, 0.6, 1.65, "falling")
    np.testing.assert_allclose(rise, [3 * NS, 3 * NS], rtol=1e-3)
    np.testing.assert_allclose(fall, [7 * NS, 7 * NS], rtol=1e-3)


def test_delays_keep_rise_and_fall_apart():
    response = shifted(7 * NS, 3 * NS)
    assert delays(TIME, SOURCE, response, 0.6, 1.65, "rising") == pytest.approx([7 * NS, 7 * NS], rel=1e-3)
    assert delays(TIME, SOURCE, response, 0.6, 1.65, "falling") == pytest.approx([3 * NS, 3 * NS], rel=1e-3)


def test_delays_scale_with_the_response():
    once = delays(TIME, SOURCE, shifted(4 * NS, 4 * NS), 0.6, 1.65, "rising")
    twice = delays(TIME, SOURCE, shifted(8 * NS, 8 * NS), 0.6, 1.65, "rising")
    np.testing.assert_allclose(twice / once, 2, rtol=1e-3)


def test_delays_refuse_an_inverted_response():
    inverted = 3.3 - shifted(3 * NS, 3 * NS)
    with pytest.raises(MeasureError, match="no rising response"):
        delays(TIME, SOURCE, inverted, 0.6, 1.65, "rising")


def test_delays_refuse_a_stalled_response():
    stalled = np.full_like(TIME, 2.6)
    with pytest.raises(MeasureError):
        delays(TIME, SOURCE, stalled, 0.6, 1.65, "falling")


def test_delays_refuse_a_response_after_the_next_source_edge():
    late = shifted(120 * NS, 120 * NS)
    with pytest.raises(MeasureError):
        delays(TIME, SOURCE, late, 0.6, 1.65, "rising")


def test_delays_need_a_source_edge():
    with pytest.raises(MeasureError, match="no rising edge"):
        delays(TIME, np.zeros_like(TIME), shifted(3 * NS, 3 * NS), 0.6, 1.65, "rising")


# levels and swing

def test_levels_are_window_means():
    response = shifted(3 * NS, 3 * NS)
    windows = [(100 * NS, 140 * NS), (180 * NS, 240 * NS)]
    np.testing.assert_allclose(levels(TIME, response, windows), [3.3, 0.0], atol=1e-9)


@pytest.mark.parametrize("highs, lows, expected", [
    ([3.3, 3.0], [0.0, 0.0], 100 * 3.0 / 3.3),
    ([3.0, 3.3], [0.0, 0.0], 100 * 3.0 / 3.3),
    ([3.3, 3.3], [0.33, 0.0], 90.0),
    ([3.3, 3.3], [0.0, 0.33], 90.0),
    ([3.135, 3.3], [0.0, 0.66], 80.0),
    ([3.3, 1.65], [0.0, 0.66], 50.0),
])
def test_swing_takes_the_worst_level(highs, lows, expected):
    assert swing_pct(highs, lows, 3.3) == pytest.approx(expected)


def test_swing_refuses_no_supply():
    with pytest.raises(MeasureError):
        swing_pct([3.3], [0.0], 0)


# supply current and charge

def test_delivered_current_and_charge_known_answer():
    branch = -(1e-9 + pulse(TIME, [100 * NS], [120 * NS], 50e-6, edge=1 * NS))
    assert delivered_current(TIME, branch, 20 * NS, 80 * NS) == pytest.approx(1e-9, rel=1e-6)
    charge = delivered_charge(TIME, branch, 80 * NS, 180 * NS)
    assert charge == pytest.approx(100 * NS * 1e-9 + 20 * NS * 50e-6, rel=1e-4)


def test_delivered_charge_refuses_a_turned_sign():
    branch = 1e-9 + pulse(TIME, [100 * NS], [120 * NS], 50e-6)
    with pytest.raises(MeasureError, match="sign"):
        delivered_charge(TIME, branch, 80 * NS, 180 * NS)


# reading a run

def write_run(tmp_path, text):
    path = tmp_path / "levelshift.txt"
    path.write_text(text)
    return path


GOOD = (" time v(in) v(out) i(vshift)\n"
        " 0.0e+00 0.0 0.0 -1.0e-12\n"
        " 1.0e-09 1.2 3.3 -2.0e-12\n")


def test_load_reads_the_named_vectors(tmp_path):
    data = load(write_run(tmp_path, GOOD), ["v(in)", "v(out)", "i(vshift)"])
    np.testing.assert_array_equal(data["v(out)"], [0.0, 3.3])


def test_load_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        load(tmp_path / "levelshift.txt", ["v(out)"])


@pytest.mark.parametrize("text", [
    "",
    GOOD.replace("3.3", "garbage"),
    GOOD.replace("-2.0e-12\n", "\n"),
    GOOD.splitlines()[0] + "\n",
])
def test_load_refuses_a_garbled_file(tmp_path, text):
    with pytest.raises(MeasureError):
        load(write_run(tmp_path, text), ["v(in)", "v(out)", "i(vshift)"])


def test_load_refuses_a_missing_vector(tmp_path):
    with pytest.raises(MeasureError, match="lacks v\\(out_fast\\)"):
        load(write_run(tmp_path, GOOD), ["v(in)", "v(out_fast)"])
