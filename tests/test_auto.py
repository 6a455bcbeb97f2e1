import numpy as np
import pytest

from shred import DataError, WindowError, auto
from shred.spectrum import available_peak

F = 2.45e9
T = 1.0 / F


def mode_wave(time, changes, high=1.8):
    """MODE as a logic level that toggles at each time in changes."""
    toggles = np.searchsorted(np.sort(np.asarray(changes, dtype=float)), time, side="right")
    return high * (toggles % 2)


def timeline(run, extra=()):
    points = np.concatenate((np.arange(0.0, run.stop_time, 1e-9), np.asarray(extra, dtype=float)))
    return np.unique(np.append(points, run.stop_time))


def test_the_runs_cross_each_threshold_from_its_side():
    assert auto.UP.sense > 0 and auto.UP.mode == "low" and auto.UP.margin_db == pytest.approx(-8.0)
    assert auto.DOWN.sense < 0 and auto.DOWN.mode == "high" and auto.DOWN.margin_db == pytest.approx(-14.0)
    # the down run enters auto after its manual high mode, and before its burst
    assert 0 < auto.DOWN.auto_start < auto.DOWN.burst_start


@pytest.mark.parametrize("delay", [0.25e-6, 0.6e-6])
def test_delay_and_count_up(delay):
    rise = auto.UP.burst_start + delay
    time = timeline(auto.UP, [rise, rise + 0.2e-9])
    figures = auto.mode_changes(time, mode_wave(time, [rise]), auto.UP)
    assert figures["changes"] == 1
    assert figures["delay_us"] == pytest.approx(delay * 1e6, abs=0.002)
    assert figures["change_us"] == pytest.approx(rise * 1e6, abs=0.002)


def test_down_run_counts_from_auto_start():
    # the manual request puts MODE high after reset; only the fall in auto counts
    fall = auto.DOWN.burst_start + 0.35e-6
    time = timeline(auto.DOWN, [fall, fall + 0.2e-9])
    figures = auto.mode_changes(time, mode_wave(time, [0.2e-6, fall]), auto.DOWN)
    assert figures["changes"] == 1
    assert figures["delay_us"] == pytest.approx(0.35, abs=0.002)


def test_a_false_switch_is_counted():
    # a rise and fall before the burst, as from a debounce that sampled with no carrier
    early = auto.UP.burst_start - 0.3e-6
    changes = [early, early + 0.1e-6, auto.UP.burst_start + 0.3e-6]
    time = timeline(auto.UP)
    assert auto.mode_changes(time, mode_wave(time, changes), auto.UP)["changes"] == 3


def test_a_change_back_is_counted():
    changes = [auto.UP.burst_start + 0.3e-6, auto.UP.burst_start + 0.7e-6]
    time = timeline(auto.UP)
    assert auto.mode_changes(time, mode_wave(time, changes), auto.UP)["changes"] == 2


def test_a_switch_in_auto_before_the_burst_is_counted_in_the_down_run():
    early = auto.DOWN.auto_start + 0.2e-6
    changes = [0.2e-6, early, early + 0.1e-6, auto.DOWN.burst_start + 0.3e-6]
    time = timeline(auto.DOWN)
    assert auto.mode_changes(time, mode_wave(time, changes), auto.DOWN)["changes"] == 3


def test_no_rise_fails():
    time = timeline(auto.UP)
    with pytest.raises(WindowError, match="never rises"):
        auto.mode_changes(time, mode_wave(time, [1e-6]), auto.UP)


def test_no_fall_fails():
    time = timeline(auto.DOWN)
    with pytest.raises(WindowError, match="never falls"):
        auto.mode_changes(time, mode_wave(time, [0.2e-6]), auto.DOWN)


def test_flat_mode_fails():
    time = timeline(auto.UP)
    with pytest.raises(DataError, match="never rises above"):
        auto.mode_changes(time, np.zeros_like(time), auto.UP)


def test_time_running_backwards_fails():
    time = timeline(auto.UP)[::-1]
    with pytest.raises(DataError, match="rising time scale"):
        auto.mode_changes(time, np.zeros_like(time), auto.UP)


def test_burst_levels_read_each_window():
    run = auto.UP
    change = run.burst_start + 0.35e-6
    time = np.unique(np.concatenate((timeline(run), np.arange(run.burst_start - 0.1e-6, run.stop_time, T / 40))))
    amplitude = np.where(time < run.burst_start, 0.0, available_peak(-8.0) / 2)
    amplitude = np.where(time >= change, available_peak(6.0) / 2, amplitude)
    output = amplitude * np.sin(2 * np.pi * F * time)
    figures = auto.burst_levels(time, output, change * 1e6, run)
    assert figures["before"] == pytest.approx(-8.0, abs=0.02)
    assert figures["after"] == pytest.approx(6.0, abs=0.02)


def test_burst_levels_fail_without_the_window():
    run = auto.UP
    time = timeline(run)
    with pytest.raises(WindowError, match="up run"):
        auto.burst_levels(time, np.zeros_like(time), 0.01, run)


def test_the_controller_is_named_by_a_link_in_the_run_folder(tmp_path):
    # ngspice lower-cases sim_args, so a project under a path with capitals needs a relative name
    root = tmp_path / "Project"
    (root / "build" / "ctrl").mkdir(parents=True)
    (root / "build" / "ctrl" / "shred_ctrl").write_text("compiled controller")
    text = f'.model shred_ctrl d_cosim simulation="ivlng" sim_args=["{root}/build/ctrl/shred_ctrl"]\n'
    assert auto.local_controller(text, root) == '.model shred_ctrl d_cosim simulation="ivlng" sim_args=["./shred_ctrl"]\n'
    run_folder = tmp_path / "up"
    run_folder.mkdir()
    auto.link_controller(run_folder, root)
    assert (run_folder / "shred_ctrl").read_text() == "compiled controller"


def test_a_deck_without_the_controller_or_a_missing_build_fails(tmp_path):
    with pytest.raises(DataError, match="controller once"):
        auto.local_controller(".model shred_ctrl d_cosim sim_args=[\"elsewhere\"]\n", tmp_path)
    with pytest.raises(DataError, match="make ctrl"):
        auto.link_controller(tmp_path, tmp_path / "nothing")
