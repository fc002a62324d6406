import math
import shutil
import subprocess

import numpy as np
import pytest

from allrail.measure import (
    MeasureError,
    check_settled,
    dc_gain_db,
    flatness_ratio,
    follower_check,
    follower_error_mv,
    follower_slope,
    follows,
    mean_over,
    read_wrdata,
    rejection_db,
    spot_density,
    step_overshoot_pct,
    tian_loop_gain,
    ugf_and_phase_margin,
    worst_of,
)


def two_pole(freq, a0, f1, f2):
    return a0 / ((1 + 1j * freq / f1) * (1 + 1j * freq / f2))


def two_pole_crossing(a0, f1, f2):
    a, b = 1 / f1**2, 1 / f2**2
    square = (-(a + b) + math.sqrt((a + b) ** 2 - 4 * a * b * (1 - a0**2))) / (2 * a * b)
    ugf = math.sqrt(square)
    margin = 180 - math.degrees(math.atan(ugf / f1) + math.atan(ugf / f2))
    return ugf, margin


# wrdata reader

HEADER = " frequency       mag(v(out))     v(out)          v(out)          i(v1)           i(v1)\n"
ROWS = (
    " 1.00000000e+03  9.99980261e-01  9.99960523e-01 -6.28293727e-03 -3.94768591e-08 -6.28293727e-06\n"
    " 1.00000000e+04  9.98031905e-01  9.96067682e-01 -6.25847783e-02 -3.93231759e-06 -6.25847783e-05\n"
)


def write(tmp_path, text, name="data.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_reader_real_and_complex(tmp_path):
    data = read_wrdata(write(tmp_path, HEADER + ROWS))
    assert list(data) == ["frequency", "mag(v(out))", "v(out)", "i(v1)"]
    assert not np.iscomplexobj(data["frequency"])
    assert not np.iscomplexobj(data["mag(v(out))"])
    assert np.iscomplexobj(data["v(out)"])
    np.testing.assert_array_equal(data["frequency"], [1e3, 1e4])
    assert data["v(out)"][1] == complex(9.96067682e-01, -6.25847783e-02)
    assert data["i(v1)"][0] == complex(-3.94768591e-08, -6.28293727e-06)


@pytest.mark.parametrize(
    "text",
    [
        "",
        "\n\n",
        HEADER,
        ROWS,
        HEADER + ROWS + " 1.0e+05  1.0\n",
        HEADER + ROWS.replace("9.98031905e-01", "garbage"),
        HEADER + ROWS.replace("9.98031905e-01", "nan"),
        HEADER + ROWS.replace("9.98031905e-01", "-nan"),
        HEADER + ROWS.replace("9.98031905e-01", "inf"),
        HEADER + ROWS.replace("9.98031905e-01", "1e999"),
        HEADER + ROWS.replace("9.98031905e-01", "9_98"),
        HEADER + ROWS.replace("\n", "\n\n", 1),
        " frequency  v(out)  v(out)  frequency  i(v1)  i(v1)\n 1 2 3 1 4 5\n",
    ],
    ids=[
        "empty",
        "blank",
        "header only",
        "no header",
        "short row",
        "text",
        "nan",
        "minus nan",
        "inf",
        "overflow",
        "underscore",
        "blank inside",
        "scale repeated",
    ],
)
def test_reader_refuses_bad_file(tmp_path, text):
    with pytest.raises(MeasureError):
        read_wrdata(write(tmp_path, text))


def test_reader_refuses_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.txt")
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path)


# tian probe on a nodal model

GM = 5e-3
RO, CO = 20e3, 2e-12
RF, CF = 5e3, 0.5e-12
RI, CI = 100e3, 1e-12


def impedances(freq):
    omega = 2j * np.pi * freq
    zo = 1 / (1 / RO + omega * CO)
    zf = 1 / (1 / RF + omega * CF)
    zi = 1 / (1 / RI + omega * CI)
    return zo, zf, zi


def true_loop_gain(freq):
    zo, zf, zi = impedances(freq)
    load = zf + zi
    return GM * (zo * load / (zo + load)) * zi / load


def probe_run(freq, plus, minus, vac, iac):
    zo, zf, zi = impedances(freq)
    index = {"o": 0, "p": 1, "q": 2, "a": 3}
    matrix = np.zeros((6, 6), complex)
    source = np.zeros(6, complex)

    matrix[0, 0] += 1 / zo
    matrix[1, 1] += 1 / zf
    matrix[2, 2] += 1 / zf
    matrix[1, 2] -= 1 / zf
    matrix[2, 1] -= 1 / zf
    matrix[3, 3] += 1 / zi

    # g o 0 a 0 draws gm * v(a) out of node o
    matrix[0, 3] += GM

    # the break not probed is a plain 0 V source
    if {plus, minus} == {"o", "p"}:
        breaks = [(plus, minus, vac), ("q", "a", 0)]
    else:
        breaks = [(plus, minus, vac), ("o", "p", 0)]
    for branch, (first, second, volts) in enumerate(breaks, start=4):
        matrix[index[first], branch] += 1
        matrix[index[second], branch] -= 1
        matrix[branch, index[first]] = 1
        matrix[branch, index[second]] = -1
        source[branch] = volts

    # i 0 plus injects into plus
    source[index[plus]] += iac

    solution = np.linalg.solve(matrix, source)
    return solution[index[plus]], solution[4]


def tian_quantities(freq, plus, minus):
    runs = [
        [probe_run(f, plus, minus, vac, iac) for f in freq]
        for vac, iac in ((1, 0), (0, 1))
    ]
    vv, iv = np.array(runs[0]).T
    vi, ii = np.array(runs[1]).T
    return vv, iv, vi, ii


@pytest.mark.parametrize(
    "plus, minus", [("o", "p"), ("p", "o"), ("q", "a"), ("a", "q")])
def test_tian_returns_true_loop_gain(plus, minus):
    freq = np.logspace(2, 10, 17)
    true = true_loop_gain(freq)
    vv, iv, vi, ii = tian_quantities(freq, plus, minus)
    loop_gain = tian_loop_gain(vv, iv, vi, ii)
    np.testing.assert_allclose(loop_gain, true, rtol=1e-9)
    assert loop_gain[0].real == pytest.approx(GM * RO * RI / (RO + RF + RI), rel=1e-3)

    for wrong in (
        tian_loop_gain(vv, -iv, vi, -ii),
        tian_loop_gain(vv, -iv, vi, ii),
        tian_loop_gain(vv, iv, vi, -ii),
        tian_loop_gain(vi, ii, vv, iv),
    ):
        assert np.max(np.abs(wrong / true - 1)) > 0.1


def test_tian_refuses_bad_input():
    with pytest.raises(MeasureError):
        tian_loop_gain([1, 2], [1], [1, 2], [1, 2])
    with pytest.raises(MeasureError):
        tian_loop_gain([np.nan], [0], [0], [0])
    with pytest.raises(MeasureError):
        tian_loop_gain([1], [0], [0], [0])
    assert tian_loop_gain([0], [0], [0], [0])[0] == 0


# unity-gain frequency and phase margin

def test_two_pole_ugf_and_margin():
    freq = np.logspace(0, 9, 361)
    a0, f1, f2 = 1e4, 1e3, 15e6
    ugf, margin = ugf_and_phase_margin(freq, two_pole(freq, a0, f1, f2))
    true_ugf, true_margin = two_pole_crossing(a0, f1, f2)
    assert ugf == pytest.approx(true_ugf, rel=5e-4)
    assert margin == pytest.approx(true_margin, abs=0.02)
    assert 55 < margin < 65


def test_one_pole_margin_is_ninety():
    freq = np.logspace(0, 8, 161)
    ugf, margin = ugf_and_phase_margin(freq, 1e4 / (1 + 1j * freq / 100))
    assert ugf == pytest.approx(100 * math.sqrt(1e8 - 1), rel=5e-4)
    assert margin == pytest.approx(90, abs=0.05)


def test_margin_below_zero_is_unwrapped():
    freq = np.logspace(0, 4, 201)
    ugf, margin = ugf_and_phase_margin(freq, 100 / (1 + 1j * freq / 10) ** 3)
    ratio = math.sqrt(100 ** (2 / 3) - 1)
    assert ugf == pytest.approx(10 * ratio, rel=1e-3)
    assert margin == pytest.approx(180 - 3 * math.degrees(math.atan(ratio)), abs=0.1)
    assert margin < 0


def test_first_crossing_is_taken():
    freq = np.array([1.0, 10.0, 100.0, 1000.0, 10000.0])
    loop_gain = np.array([10.0, 0.1, 10.0, 0.1, 0.01])
    ugf, _ = ugf_and_phase_margin(freq, loop_gain)
    assert ugf == pytest.approx(math.sqrt(10))


@pytest.mark.parametrize(
    "freq, loop_gain",
    [
        ([1, 10, 100], [0.5, 0.2, 0.1]),
        ([1, 10, 100], [10, 5, 2]),
        ([1, 100, 10], [10, 1, 0.1]),
        ([1, 1, 10], [10, 1, 0.1]),
        ([1, 10, 100], [-10, -1, -0.1]),
        ([1, 10], [10, 1, 0.1]),
    ],
    ids=[
        "starts below",
        "never crosses",
        "decreasing",
        "repeated",
        "positive feedback",
        "lengths",
    ],
)
def test_crossing_refused(freq, loop_gain):
    with pytest.raises(MeasureError):
        ugf_and_phase_margin(np.array(freq, float), np.array(loop_gain, complex))


# flatness, rejection, gain

def test_flatness_ratio():
    assert flatness_ratio([12e6, 10e6, 15e6]) == pytest.approx(1.5)
    for values in ([], [10e6, 0.0], [10e6, -1e6], [10e6, math.inf], [10e6, math.nan]):
        with pytest.raises(MeasureError):
            flatness_ratio(values)


def test_rejection_of_first_order_transfer():
    freq = np.logspace(1, 7, 50)
    transfer = 0.01 / (1 + 1j * freq / 1e4)
    assert 1e5 not in freq
    assert rejection_db(freq, transfer, 1e5) == pytest.approx(40 + 10 * math.log10(101), abs=0.05)
    assert rejection_db(freq, transfer, 10) == pytest.approx(40, abs=1e-3)
    for at_hz in (5.0, 2e7, math.nan):
        with pytest.raises(MeasureError):
            rejection_db(freq, transfer, at_hz)


def test_spot_density_of_a_flicker_corner():
    freq = np.logspace(2, 7, 26)
    density = 10e-9 * np.sqrt(1 + 1e4 / freq)
    assert 3e4 not in freq
    assert spot_density(freq, density, 3e4) == pytest.approx(10e-9 * math.sqrt(1 + 1 / 3), rel=0.01)
    assert spot_density(freq, density, 100) == pytest.approx(10e-9 * math.sqrt(101), rel=1e-9)
    assert spot_density(freq, 2 * density, 3e4) == pytest.approx(2 * spot_density(freq, density, 3e4))
    for at_hz in (50.0, 2e7, math.nan):
        with pytest.raises(MeasureError):
            spot_density(freq, density, at_hz)
    with pytest.raises(MeasureError):
        spot_density(freq, np.zeros_like(freq), 1e5)


def test_dc_gain():
    freq = np.logspace(-1, 9, 201)
    assert dc_gain_db(freq, two_pole(freq, 1e4, 1e3, 15e6)) == pytest.approx(80, abs=1e-4)
    assert dc_gain_db(freq, two_pole(freq, 3e4, 30, 15e6)) == pytest.approx(89.542, abs=0.01)
    with pytest.raises(MeasureError):
        dc_gain_db(freq[::-1], two_pole(freq, 1e4, 1e3, 15e6))
    with pytest.raises(MeasureError):
        dc_gain_db([1, 10], [0, 1])
    with pytest.raises(MeasureError):
        dc_gain_db(freq[:-1], two_pole(freq, 1e4, 1e3, 15e6))
    with pytest.raises(MeasureError):
        dc_gain_db([1, 10], [np.nan, 1])


def test_dc_gain_of_a_right_half_plane_pole_is_refused():
    # the loop that the cm and gain benches met in low-power mode: -1.9e6 at DC, pole at 1.5 Hz
    freq = np.logspace(-2, 9, 111)
    loop_gain = -1.9e6 / (1 - 1j * freq / 1.5)
    assert 20 * math.log10(abs(loop_gain[0])) > 125
    with pytest.raises(MeasureError, match="positive real part"):
        dc_gain_db(freq, loop_gain)
    assert dc_gain_db(freq, -loop_gain) == pytest.approx(20 * math.log10(1.9e6), abs=0.01)


def test_dc_gain_sign_is_taken_at_the_lowest_frequency():
    freq = np.array([1.0, 10.0, 100.0])
    with pytest.raises(MeasureError):
        dc_gain_db(freq, np.array([-1e4, 1e4, 1e3], complex))
    with pytest.raises(MeasureError):
        dc_gain_db(freq, np.array([1e4j, 1e4, 1e3]))
    assert dc_gain_db(freq, np.array([1e4, -1e4, -1e3], complex)) == pytest.approx(80)


def test_dc_gain_below_one_is_reported():
    freq = np.logspace(0, 6, 61)
    assert dc_gain_db(freq, 0.5 / (1 + 1j * freq / 1e3)) == pytest.approx(-6.0206, abs=0.01)


@pytest.mark.parametrize("values", [[85.2, 91.0], [91.0, 85.2]])
def test_worst_of_both_orders(values):
    assert worst_of(values, "smallest") == 85.2
    assert worst_of(values, "largest") == 91.0


def test_worst_of_refused():
    for values, pick in (([], "smallest"), ([1.0, math.nan], "largest"), ([1.0], "min")):
        with pytest.raises(MeasureError):
            worst_of(values, pick)


# follower measurements

def staircase():
    time = np.linspace(0, 4e-6, 401)
    vin = np.where(time < 2e-6, 0.1, 3.2)
    vout = np.where(time < 2e-6, 0.102, 3.197)
    vout[(time >= 2e-6) & (time < 2.5e-6)] = 0.1
    vout[150] += 0.5
    return time, vin, vout


def test_follower_error_over_windows():
    time, vin, vout = staircase()
    spike = time[150]
    windows = [(0.5e-6, time[149]), (3.0e-6, 4.0e-6)]
    assert follower_error_mv(time, vin, vout, windows) == pytest.approx(3.0)
    assert follower_error_mv(time, vin, vout, windows[:1]) == pytest.approx(2.0)
    assert follower_error_mv(time, vin, vout, [(1.0e-6, spike)]) == pytest.approx(502.0)
    assert follower_error_mv(time, vin, vout, [(spike, 1.9e-6)]) == pytest.approx(502.0)
    assert follower_error_mv(time, vin, vout, [(time[151], 1.9e-6)]) == pytest.approx(2.0)


def test_follower_error_refused():
    time, vin, vout = staircase()
    for windows in ([], [(1.49e-6, 0.5e-6)], [(1.001e-6, 1.009e-6)], [(3e-6, 5e-6)], [(1e-6,)]):
        with pytest.raises(MeasureError):
            follower_error_mv(time, vin, vout, windows)
    with pytest.raises(MeasureError):
        follower_error_mv(time, vin, vout[:-1], [(1e-6, 2e-6)])
    with pytest.raises(MeasureError):
        follower_error_mv(time, vin, vout + 0j, [(1e-6, 2e-6)])


def test_follower_slope():
    slope = follower_slope(0.1, 0.101, 3.2, 3.199)
    assert slope == pytest.approx(3.098 / 3.1)
    assert follower_slope(3.2, 3.199, 0.1, 0.101) == pytest.approx(slope)
    assert follows(slope)
    assert follows(0.99) and follows(1.01)
    assert not follows(0.98) and not follows(1.02) and not follows(0.5) and not follows(-1.0)
    with pytest.raises(MeasureError):
        follower_slope(1.0, 1.0, 1.0005, 1.0005)
    with pytest.raises(MeasureError):
        follows(math.nan)


def test_follower_check_of_a_good_follower():
    check = follower_check((0.825, 0.8251), (0.875, 0.87509), "current")
    assert check.slope == pytest.approx(0.04999 / 0.05)
    assert check.refusal is None
    assert check.report == "follower slope 0.99980 at 0.825 V"


def test_follower_check_in_both_orders():
    forward = follower_check((0.825, 0.8251), (0.875, 0.87509), "offset")
    reverse = follower_check((0.875, 0.87509), (0.825, 0.8251), "offset")
    assert reverse == forward


@pytest.mark.parametrize("first, second, slope", [
    ((0.825, 1.650), (0.875, 1.6525), 0.05),
    ((0.5, 0.25), (0.75, 0.75), 2.0),
    ((0.825, 0.875), (0.875, 0.825), -1.0),
    ((0.825, 0.825), (0.875, 0.874), 0.98),
    ((0.825, 0.825), (0.875, 0.876), 1.02),
], ids=["dead", "exactly two", "inverting", "just below", "just above"])
def test_follower_check_refuses_outside_the_band(first, second, slope):
    for points in ((first, second), (second, first)):
        check = follower_check(*points, "start-up error")
        assert check.slope == pytest.approx(slope, rel=1e-9)
        assert check.refusal == "the output does not follow the input, so no start-up error is given"
        assert check.report == f"follower slope {slope:.5f} at {first[0]:.3f} V"


@pytest.mark.parametrize("first, second, figure", [
    ((0.825, 0.825), (0.825, 0.875), "current"),
    ((0.825, 0.825), (0.8255, 0.8255), "current"),
    ((0.825,), (0.875, 0.875), "current"),
    ((0.825, 0.825, 0.0), (0.875, 0.875), "current"),
    ((0.825, math.nan), (0.875, 0.875), "current"),
    ((0.825, "dead"), (0.875, 0.875), "current"),
    (0.825, (0.875, 0.875), "current"),
    ((0.825, 0.825), (0.875, 0.875), ""),
    ((0.825, 0.825), (0.875, 0.875), None),
], ids=["equal inputs", "inputs 0.5 mV apart", "short pair", "long pair", "nan", "text",
        "not a pair", "empty figure", "no figure"])
def test_follower_check_refused(first, second, figure):
    with pytest.raises(MeasureError):
        follower_check(first, second, figure)


def test_mean_over_uneven_steps():
    time = np.concatenate((np.linspace(0, 1, 1001), [1.1, 1.5, 2.0]))
    value = np.interp(time, [0, 1, 1.1, 2], [1, 1, 0, 0])
    assert mean_over(time, value, 0, 2) == pytest.approx(0.525)
    assert np.mean(value) > 0.9
    assert mean_over(time, value, 1.05, 1.8) == pytest.approx(0.5 * 0.05 * 0.5 / 0.75)
    for start, stop in ((-0.1, 1.0), (0.5, 2.1), (1.0, 1.0), (1.5, 1.0)):
        with pytest.raises(MeasureError):
            mean_over(time, value, start, stop)
    with pytest.raises(MeasureError):
        mean_over(time[::-1], value, 0, 2)


# real ngspice output

DECK = f"""tian probe on a transconductance loop
* voltage run
g1 o1 0 a1 0 {GM}
ro1 o1 0 {RO}
co1 o1 0 {CO}
vp1 o1 p1 dc 0 ac 1
ip1 0 o1 dc 0 ac 0
rf1 p1 a1 {RF}
cf1 p1 a1 {CF}
ri1 a1 0 {RI}
ci1 a1 0 {CI}
* current run
g2 o2 0 a2 0 {GM}
ro2 o2 0 {RO}
co2 o2 0 {CO}
vp2 o2 p2 dc 0 ac 0
ip2 0 o2 dc 0 ac 1
rf2 p2 a2 {RF}
cf2 p2 a2 {CF}
ri2 a2 0 {RI}
ci2 a2 0 {CI}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 5 100 10g
wrdata tian.txt mag(v(o1)) v(o1) i(vp1) v(o2) i(vp2)
quit
.endc
.end
"""


def test_ngspice_file_and_probe_sign(tmp_path):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    (tmp_path / "tian.cir").write_text(DECK)
    result = subprocess.run(
        [ngspice, "-b", "tian.cir"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr

    data = read_wrdata(tmp_path / "tian.txt")
    assert list(data) == ["frequency", "mag(v(o1))", "v(o1)", "i(vp1)", "v(o2)", "i(vp2)"]
    freq = data["frequency"]
    assert not np.iscomplexobj(freq) and freq.size == 41
    assert not np.iscomplexobj(data["mag(v(o1))"])
    np.testing.assert_allclose(data["mag(v(o1))"], np.abs(data["v(o1)"]), rtol=1e-7)

    loop_gain = tian_loop_gain(data["v(o1)"], data["i(vp1)"], data["v(o2)"], data["i(vp2)"])
    np.testing.assert_allclose(loop_gain, true_loop_gain(freq), rtol=1e-4)
    wrong = tian_loop_gain(data["v(o1)"], -data["i(vp1)"], data["v(o2)"], -data["i(vp2)"])
    assert np.max(np.abs(wrong / true_loop_gain(freq) - 1)) > 0.1


# step overshoot

def second_order_step(zeta, omega=2 * math.pi * 1e6, step=0.02, start=1e-6, stop=20e-6, points=20001):
    time = np.linspace(0, stop, points)
    shifted = np.clip(time - start, 0, None)
    omega_d = omega * math.sqrt(1 - zeta ** 2)
    phase = math.acos(zeta)
    response = 1 - np.exp(-zeta * omega * shifted) * np.sin(omega_d * shifted + phase) / math.sqrt(1 - zeta ** 2)
    return time, 1.0 + step * np.where(time > start, response, 0.0)


def test_step_overshoot_matches_second_order_formula():
    for zeta in (0.3, 0.6):
        expected = 100 * math.exp(-zeta * math.pi / math.sqrt(1 - zeta ** 2))
        time, value = second_order_step(zeta)
        assert step_overshoot_pct(time, value, 1e-6, 15e-6) == pytest.approx(expected, rel=0.01)


def test_step_overshoot_of_a_falling_step():
    time, value = second_order_step(0.45)
    falling = 2.0 - value
    expected = 100 * math.exp(-0.45 * math.pi / math.sqrt(1 - 0.45 ** 2))
    assert step_overshoot_pct(time, falling, 1e-6, 15e-6) == pytest.approx(expected, rel=0.01)


def test_step_overshoot_zero_without_ringing():
    time = np.linspace(0, 20e-6, 2001)
    value = 1.0 + 0.02 * np.where(time > 1e-6, 1 - np.exp(-(time - 1e-6) / 1e-6), 0.0)
    assert step_overshoot_pct(time, value, 1e-6, 15e-6) == pytest.approx(0.0, abs=0.01)


def test_step_overshoot_refuses_no_step_and_bad_windows():
    time = np.linspace(0, 20e-6, 2001)
    with pytest.raises(MeasureError):
        step_overshoot_pct(time, np.ones_like(time), 1e-6, 15e-6)
    time, value = second_order_step(0.5)
    with pytest.raises(MeasureError):
        step_overshoot_pct(time, value, 15e-6, 1e-6)
    with pytest.raises(MeasureError):
        step_overshoot_pct(time, value[:-1], 1e-6, 15e-6)
    garbled = value.copy()
    garbled[100] = np.nan
    with pytest.raises(MeasureError):
        step_overshoot_pct(time, garbled, 1e-6, 15e-6)


# settled operating point

def test_check_settled_passes_inside_and_refuses_outside_in_both_directions():
    check_settled(1.65, 1.65)
    check_settled(1.669, 1.65)
    check_settled(1.631, 1.65)
    for output in (1.6711, 1.6289, 2.41):
        with pytest.raises(MeasureError):
            check_settled(output, 1.65)


def test_check_settled_refuses_garbled_input():
    for output in (float("nan"), "garbled", None):
        with pytest.raises(MeasureError):
            check_settled(output, 1.65)
