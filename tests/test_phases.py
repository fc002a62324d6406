import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from allrail.measure import MeasureError, read_wrdata
from allrail.phases import complement_skews, crossings, handovers, level_error, pair_events

SUPPLY = 3.0
EDGE = 2e-9
TIME = np.linspace(0, 400e-9, 4001)
ROOT = Path(__file__).resolve().parents[1]


def ramp(start, rising):
    """A full-swing edge of EDGE from start, low before it when rising."""
    share = np.clip((TIME - start) / EDGE, 0, 1)
    return SUPPLY * (share if rising else 1 - share)


def pulse(rise, fall):
    return np.minimum(ramp(rise, True), ramp(fall, False))


def phases_with(straight_off, crossed_on, crossed_off, straight_on, skew=0.0):
    """Straight, then crossed, then straight again; each complement follows skew later."""
    straight = SUPPLY - pulse(straight_off, straight_on)
    straight_b = pulse(straight_off + skew, straight_on + skew)
    crossed = pulse(crossed_on, crossed_off)
    crossed_b = SUPPLY - pulse(crossed_on + skew, crossed_off + skew)
    return straight, straight_b, crossed, crossed_b


def expected_gap(off_start, on_start):
    """From the 0.6 V level of a falling edge to the 0.6 V level of a rising one."""
    return (on_start + EDGE * 0.6 / SUPPLY) - (off_start + EDGE * (SUPPLY - 0.6) / SUPPLY)


# crossings

def test_crossings_interpolate_with_direction():
    found = crossings(TIME, pulse(100e-9, 200e-9), 1.5)
    assert [sense for _, sense in found] == [1, -1]
    assert found[0][0] == pytest.approx(101e-9, abs=1e-12)
    assert found[1][0] == pytest.approx(201e-9, abs=1e-12)


# pair events: a pair is off only once both devices are, and on as soon as either is

def test_pair_turns_off_at_later_device_in_both_orders():
    for nmos_late in (True, False):
        late, early = 110e-9, 100e-9
        gate_n = SUPPLY - pulse(late if nmos_late else early, 300e-9)
        gate_p = pulse(early if nmos_late else late, 300e-9)
        events, first_on = pair_events(TIME, gate_n, gate_p, SUPPLY, 0.6)
        assert first_on
        off = [moment for moment, sense in events if sense < 0]
        assert off == [pytest.approx(late + EDGE * 0.8, abs=1e-12)]


def test_pair_turns_on_at_earlier_device_in_both_orders():
    for nmos_early in (True, False):
        early, late = 100e-9, 110e-9
        gate_n = pulse(early if nmos_early else late, 300e-9)
        gate_p = SUPPLY - pulse(late if nmos_early else early, 300e-9)
        events, first_on = pair_events(TIME, gate_n, gate_p, SUPPLY, 0.6)
        assert not first_on
        on = [moment for moment, sense in events if sense > 0]
        assert on == [pytest.approx(early + EDGE * 0.2, abs=1e-12)]


def test_margin_outside_the_supply_fails():
    with pytest.raises(MeasureError):
        pair_events(TIME, pulse(100e-9, 200e-9), SUPPLY - pulse(100e-9, 200e-9), SUPPLY, 2.0)


# handovers

def test_gap_known_answer_and_factor_of_two():
    for gap in (5e-9, 10e-9):
        waves = phases_with(100e-9, 100e-9 + gap + EDGE, 250e-9, 250e-9 + gap + EDGE)
        found = handovers(TIME, *waves, SUPPLY)
        assert [(item.leaving, item.entering) for item in found] == [
            ("straight", "crossed"), ("crossed", "straight")]
        for item in found:
            assert item.gap == pytest.approx(expected_gap(0, gap + EDGE), abs=1e-12)
    assert expected_gap(0, 10e-9 + EDGE) > 1.5 * expected_gap(0, 5e-9 + EDGE)


def test_unequal_gaps_in_both_orders():
    for first, second in ((4e-9, 9e-9), (9e-9, 4e-9)):
        waves = phases_with(100e-9, 100e-9 + first, 250e-9, 250e-9 + second)
        gaps = [item.gap for item in handovers(TIME, *waves, SUPPLY)]
        assert gaps == [pytest.approx(expected_gap(0, first), abs=1e-12),
                        pytest.approx(expected_gap(0, second), abs=1e-12)]


def test_overlap_reads_as_negative_gap():
    waves = phases_with(100e-9, 97e-9, 250e-9, 247e-9)
    found = handovers(TIME, *waves, SUPPLY)
    assert all(item.gap < -3e-9 for item in found)
    assert found[0].gap == pytest.approx(expected_gap(3e-9, 0), abs=1e-12)


def test_complement_that_lags_shortens_the_gap():
    plain = handovers(TIME, *phases_with(100e-9, 110e-9, 250e-9, 260e-9), SUPPLY)
    lagging = handovers(TIME, *phases_with(100e-9, 110e-9, 250e-9, 260e-9, skew=3e-9), SUPPLY)
    assert lagging[0].gap == pytest.approx(plain[0].gap - 3e-9, abs=1e-12)


def test_swapped_true_and_complement_fail():
    straight, straight_b, crossed, crossed_b = phases_with(100e-9, 110e-9, 250e-9, 260e-9)
    with pytest.raises(MeasureError):
        handovers(TIME, straight_b, straight, crossed, crossed_b, SUPPLY)


def test_pair_that_never_turns_on_fails():
    straight, straight_b, _, _ = phases_with(100e-9, 110e-9, 250e-9, 260e-9)
    with pytest.raises(MeasureError):
        handovers(TIME, straight, straight_b, np.zeros_like(TIME), np.full_like(TIME, SUPPLY), SUPPLY)


def test_both_pairs_on_throughout_fail():
    with pytest.raises(MeasureError):
        handovers(TIME, np.full_like(TIME, SUPPLY), np.zeros_like(TIME),
                  np.full_like(TIME, SUPPLY), np.zeros_like(TIME), SUPPLY)


def test_handover_beyond_window_fails():
    waves = phases_with(100e-9, 150e-9, 250e-9, 300e-9)
    with pytest.raises(MeasureError):
        handovers(TIME, *waves, SUPPLY, window=20e-9)


def test_garbled_waveform_fails():
    straight, straight_b, crossed, crossed_b = phases_with(100e-9, 110e-9, 250e-9, 260e-9)
    straight[50] = np.nan
    with pytest.raises(MeasureError):
        handovers(TIME, straight, straight_b, crossed, crossed_b, SUPPLY)
    with pytest.raises(MeasureError):
        handovers(TIME[:-1], *phases_with(100e-9, 110e-9, 250e-9, 260e-9), SUPPLY)


# skew between a true output and its complement

def test_skew_sign_in_both_orders():
    for skew in (2e-9, -1e-9):
        straight, straight_b, _, _ = phases_with(100e-9, 110e-9, 250e-9, 260e-9, skew=skew)
        assert complement_skews(TIME, straight, straight_b, SUPPLY) == [
            pytest.approx(skew, abs=1e-12), pytest.approx(skew, abs=1e-12)]


def test_skew_without_opposite_edge_fails():
    straight, _, _, _ = phases_with(100e-9, 110e-9, 250e-9, 260e-9)
    with pytest.raises(MeasureError):
        complement_skews(TIME, straight, straight, SUPPLY)
    with pytest.raises(MeasureError):
        complement_skews(TIME, straight, np.zeros_like(TIME), SUPPLY)


# held level

def test_level_error_known_answer():
    wave = np.full_like(TIME, SUPPLY)
    wave[(TIME > 200e-9) & (TIME < 210e-9)] = SUPPLY - 0.25
    assert level_error(TIME, wave, SUPPLY, 150e-9, 300e-9) == pytest.approx(0.25)
    assert level_error(TIME, wave, SUPPLY, 250e-9, 300e-9) == pytest.approx(0.0)


def test_level_error_empty_window_fails():
    with pytest.raises(MeasureError):
        level_error(TIME, np.zeros_like(TIME), 0.0, 500e-9, 600e-9)


# files

def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "phasegen_wave.txt")
    garbled = tmp_path / "phasegen_wave.txt"
    garbled.write_text(" time supply_current\n 0.0 1e-6\n 1e-9 nan(ind)\n")
    with pytest.raises(MeasureError):
        read_wrdata(garbled)


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "bench/post/phasegen.py")], env=environment,
                          capture_output=True, text=True, cwd=ROOT)


def test_post_without_wave_prints_no_figure(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_post_with_too_few_handovers_prints_no_figure(tmp_path):
    straight, straight_b, crossed, crossed_b = phases_with(100e-9, 110e-9, 250e-9, 260e-9)
    columns = [TIME, np.full_like(TIME, 1e-6), np.full_like(TIME, SUPPLY), straight, straight_b,
               crossed, crossed_b, np.zeros_like(TIME), np.zeros_like(TIME)]
    header = "time supply_current supply straight straight_b crossed crossed_b phase chop"
    np.savetxt(tmp_path / "phasegen_wave.txt", np.column_stack(columns), header=header, comments="")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout
