import math

import numpy as np
import pytest

from shred import MeasureError, WindowError
from shred.spectrum import available_peak, dbm_from_peak, tone_peak

F = 2.45e9
T = 1.0 / F


def jittered_time(stop, seed=1):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3, 1.0, int(stop / T * 32 / 0.3) + 10) * T / 32
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def test_tone_of_100_mv_peak_is_minus_10_dbm():
    # 0.1 V peak across 50 ohm is 0.1 mW, and a dB slip, a factor of 2 or an
    # rms reading would each miss by 3 dB or more
    time = jittered_time(30e-9)
    value = 0.9 + 0.1 * np.sin(2 * np.pi * F * time + 0.7) + 0.05 * np.sin(6 * np.pi * F * time)
    peak = tone_peak(time, value, F, 5e-9, 49)
    assert peak == pytest.approx(0.1, rel=1e-3)
    assert dbm_from_peak(peak) == pytest.approx(-10.0, abs=0.01)


def test_uniform_grid_is_exact():
    time = np.arange(0, 2000) * T / 32
    value = 0.25 * np.cos(2 * np.pi * F * time)
    assert tone_peak(time, value, F, 10 * T, 49) == pytest.approx(0.25, rel=1e-9)


def test_power_conversions():
    assert dbm_from_peak(1.0) == pytest.approx(10.0, abs=1e-9)
    assert dbm_from_peak(1.0, r=100) == pytest.approx(10 * math.log10(5.0), abs=1e-9)
    assert available_peak(-25.0) == pytest.approx(0.0355656, rel=1e-5)
    assert available_peak(10.0) == pytest.approx(2.0 * math.sqrt(1.0), rel=1e-9)


def test_available_power_reaches_a_matched_load():
    for dbm in (-25.0, -10.0, 3.0):
        assert dbm_from_peak(available_peak(dbm) / 2) == pytest.approx(dbm, abs=1e-9)


def test_no_signal_has_no_power():
    with pytest.raises(MeasureError):
        dbm_from_peak(0.0)


def test_window_past_the_end_fails():
    time = jittered_time(20e-9)
    value = np.sin(2 * np.pi * F * time)
    with pytest.raises(WindowError, match="after the record ends"):
        tone_peak(time, value, F, 5e-9, 49)


def test_window_before_the_start_fails():
    time = jittered_time(30e-9)[10:]
    value = np.sin(2 * np.pi * F * time)
    with pytest.raises(WindowError, match="before the record starts"):
        tone_peak(time, value, F, 0.0, 10)


def test_backward_time_fails():
    time = np.concatenate((jittered_time(10e-9), jittered_time(10e-9, seed=2)))
    with pytest.raises(MeasureError, match="backwards"):
        tone_peak(time, np.sin(2 * np.pi * F * time), F, 1e-9, 5)
