# -----------------------------------------------------------------------------
# test_waves.py    Crossings, samples and averages
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from tahsel.waves import WaveError, average, crossings, first_after, last_before, nearest, sample, vector

TIME = np.linspace(0, 10e-9, 1001)
# ramp up from 1 ns to 2 ns, down from 6 ns to 8 ns, 0 to 1.8 V
WAVE = np.interp(TIME, [0, 1e-9, 2e-9, 6e-9, 8e-9, 10e-9], [0, 0, 1.8, 1.8, 0, 0])


def test_rising_and_falling_crossings():
    assert crossings(TIME, WAVE, 0.9, "rise") == pytest.approx([1.5e-9], abs=1e-13)
    assert crossings(TIME, WAVE, 0.9, "fall") == pytest.approx([7e-9], abs=1e-13)


def test_crossing_level_moves_the_time():
    assert crossings(TIME, WAVE, 0.45, "rise")[0] == pytest.approx(1.25e-9, abs=1e-13)
    assert crossings(TIME, WAVE, 0.45, "fall")[0] == pytest.approx(7.5e-9, abs=1e-13)


def test_bad_direction_fails():
    with pytest.raises(WaveError):
        crossings(TIME, WAVE, 0.9, "up")


def test_sample_and_window():
    assert sample(TIME, WAVE, 1.5e-9) == pytest.approx(0.9)
    with pytest.raises(WaveError):
        sample(TIME, WAVE, 11e-9)


def test_first_and_last_in_window():
    times = np.array([1.0, 2.0, 3.0, 4.0])
    assert first_after(times, 1.5, 4.0) == 2.0
    assert last_before(times, 1.5, 4.0) == 3.0
    assert first_after(times, 4.5, 5.0) is None


def test_nearest_needs_a_close_crossing():
    times = np.array([1.0, 2.0])
    assert nearest(times, 2.1, 0.2) == 2.0
    with pytest.raises(WaveError):
        nearest(times, 3.0, 0.2)
    with pytest.raises(WaveError):
        nearest(np.array([]), 1.0, 0.2)


def test_average_of_a_ramp():
    # 0 to 1.8 V over the first 2 ns: mean of the trapezoid 0-1 ns at 0, 1-2 ns ramp
    assert average(TIME, WAVE, 0, 2e-9) == pytest.approx(0.45, rel=1e-6)
    assert average(TIME, WAVE, 2e-9, 6e-9) == pytest.approx(1.8, rel=1e-6)
    with pytest.raises(WaveError):
        average(TIME, WAVE, 5e-9, 12e-9)


def test_vector_names():
    raw = {"time": TIME, "v(clk)": WAVE, "vsupply#branch": -WAVE}
    assert vector(raw, "clk") is WAVE
    assert vector(raw, "v(clk)") is WAVE
    assert vector(raw, "vsupply")[5] == -WAVE[5]
    with pytest.raises(WaveError):
        vector(raw, "dout0")
