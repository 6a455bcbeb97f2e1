import numpy as np
import pytest

from shred import DataError, WindowError, auto
from shred.spectrum import available_peak

F = 2.45e9
T = 1.0 / F
SEQUENCE = auto.Sequence()


def mode_wave(time, changes, high=1.8):
    """MODE as a logic level that toggles at each time in changes."""
    toggles = np.searchsorted(np.sort(np.asarray(changes, dtype=float)), time, side="right")
    return high * (toggles % 2)


def timeline(extra=()):
    points = np.concatenate((np.arange(0.0, SEQUENCE.stop_time, 1e-9), np.asarray(extra, dtype=float)))
    return np.unique(np.append(points, SEQUENCE.stop_time))


@pytest.mark.parametrize("up, down", [(0.25e-6, 0.5e-6), (0.6e-6, 0.3e-6)])
def test_delays_and_count(up, down):
    rise = SEQUENCE.first_start + up
    fall = SEQUENCE.second_start + down
    time = timeline([rise, rise + 0.2e-9, fall, fall + 0.2e-9])
    figures = auto.mode_changes(time, mode_wave(time, [rise, fall]), SEQUENCE)
    assert figures["changes"] == 2
    assert figures["delay_up_us"] == pytest.approx(up * 1e6, abs=0.002)
    assert figures["delay_down_us"] == pytest.approx(down * 1e6, abs=0.002)
    assert figures["delay_us"] == pytest.approx(max(up, down) * 1e6, abs=0.002)


def test_a_false_switch_is_counted():
    # a rise and fall before the first burst, as from a debounce that sampled with no carrier
    early = SEQUENCE.first_start - 0.3e-6
    changes = [early, early + 0.1e-6, SEQUENCE.first_start + 0.3e-6, SEQUENCE.second_start + 0.4e-6]
    time = timeline()
    figures = auto.mode_changes(time, mode_wave(time, changes), SEQUENCE)
    assert figures["changes"] == 4


def test_no_rise_fails():
    time = timeline()
    with pytest.raises(WindowError, match="never rises"):
        auto.mode_changes(time, mode_wave(time, [1e-6]), SEQUENCE)


def test_no_fall_fails():
    time = timeline()
    with pytest.raises(WindowError, match="never falls"):
        auto.mode_changes(time, mode_wave(time, [SEQUENCE.first_start + 0.3e-6]), SEQUENCE)


def test_flat_mode_fails():
    time = timeline()
    with pytest.raises(DataError, match="never rises above"):
        auto.mode_changes(time, np.zeros_like(time), SEQUENCE)


def test_time_running_backwards_fails():
    time = timeline()[::-1]
    with pytest.raises(DataError, match="rising time scale"):
        auto.mode_changes(time, np.zeros_like(time), SEQUENCE)


def test_burst_levels_read_each_window():
    rise = SEQUENCE.first_start + 0.35e-6
    fall = SEQUENCE.second_start + 0.5e-6
    time = np.unique(np.concatenate((timeline(), np.arange(2.2e-6, SEQUENCE.stop_time, T / 40))))
    peaks = [
        (rise, available_peak(-8.0) / 2),
        (SEQUENCE.first_stop, available_peak(6.0) / 2),
        (SEQUENCE.second_start, 0.0),
        (fall, available_peak(-14.0) / 2),
        (SEQUENCE.stop_time + 1e-9, available_peak(-28.0) / 2),
    ]
    amplitude = np.zeros_like(time)
    start = SEQUENCE.first_start
    for stop, peak in peaks:
        amplitude = np.where((time >= start) & (time < stop), peak, amplitude)
        start = stop
    output = amplitude * np.sin(2 * np.pi * F * time)
    figures = auto.burst_levels(time, output, mode_wave(time, [rise, fall]), SEQUENCE)
    assert figures["above_dbm"] == pytest.approx(-8.0, abs=0.02)
    assert figures["first_high_dbm"] == pytest.approx(6.0, abs=0.02)
    assert figures["second_dbm"] == pytest.approx(-14.0, abs=0.02)
    assert figures["second_low_dbm"] == pytest.approx(-28.0, abs=0.02)
