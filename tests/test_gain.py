import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from shred import cli, gain
from shred.spectrum import available_peak

F = 2.45e9
T = 1.0 / F


def output_peak(source_dbm, gain_db):
    return available_peak(source_dbm + gain_db) / 2


def mode_record(path, wrdata, start, source_dbm, gain_db, stop=None):
    """Tone of one mode's run, held from time zero."""
    cycles = BENCH.cycles
    stop = stop if stop is not None else start + (cycles + 4) * T
    time = np.arange(0.0, stop, 1e-9)
    time = np.concatenate((time, np.arange(start - 2 * T, start + (cycles + 2) * T, T / 40)))
    time = np.unique(np.append(time[(time >= 0) & (time <= stop)], stop))
    amplitude = output_peak(source_dbm, gain_db)
    return wrdata(path, "time", time, {"v(rfout)": 0.6 + amplitude * np.sin(2 * np.pi * F * time + 1.1)})


BENCH = gain.BENCHES["gain"]


@pytest.fixture
def gain_files(tmp_path, wrdata):
    high = mode_record(tmp_path / "gain_high.dat", wrdata, BENCH.high, -25.0, 11.0)
    low = mode_record(tmp_path / "gain_low.dat", wrdata, BENCH.low, -25.0, -3.0)
    return high, low


def files(high, low):
    return ["--high-data", str(high), "--low-data", str(low)]


def test_gain_and_step(gain_files):
    figures = gain.main(files(*gain_files))
    assert figures["gain_high_db"] == pytest.approx(11.0, abs=0.01)
    assert figures["gain_low_db"] == pytest.approx(-3.0, abs=0.01)
    assert figures["step_db"] == pytest.approx(14.0, abs=0.01)
    assert figures["pout_high_dbm"] == pytest.approx(-14.0, abs=0.01)
    assert figures["pout_low_dbm"] == pytest.approx(-28.0, abs=0.01)


def test_swapped_files_give_a_negative_step(gain_files):
    high, low = gain_files
    figures = gain.main(files(low, high))
    assert figures["step_db"] == pytest.approx(-14.0, abs=0.01)


def test_source_power_sets_the_gain(gain_files):
    figures = gain.main(files(*gain_files) + ["--source-dbm", "-20"])
    assert figures["gain_high_db"] == pytest.approx(6.0, abs=0.01)
    assert figures["step_db"] == pytest.approx(14.0, abs=0.01)


def test_data_is_found_in_the_run_folder(gain_files, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(gain_files[0].parent))
    monkeypatch.chdir(ROOT)
    assert gain.main([])["step_db"] == pytest.approx(14.0, abs=0.01)


def test_gain_bench_takes_no_single_file(gain_files):
    with pytest.raises(SystemExit):
        gain.main(["--data", str(gain_files[0])])


def test_system_bench_takes_no_mode_files(gain_files):
    with pytest.raises(SystemExit):
        gain.main(["--system", "--high-data", str(gain_files[0])])


# controller timeline of the system bench stand-in: ready rises at each
# completion, mode follows the request two cycles late
READY_RISES = (2.164e-6, 2.602e-6, 3.039e-6)
REQUEST_EDGES = (2.207e-6, 2.637e-6)
MODE_EDGES = (2.289e-6, 2.727e-6)
SYSTEM_STOP = 3.065e-6


def logic(time, edges, start_high=False, level=1.8):
    state = np.full(len(time), start_high)
    for edge in edges:
        state ^= time >= edge
    return np.where(state, level, 0.0)


def system_record(path, wrdata, gains, source_dbm=-10.0, ready_rises=READY_RISES, mode_edges=MODE_EDGES,
                  tone_on=None, drift_db=0.0):
    """Tone whose gain steps with mode, and the controller's vectors.

    tone_on lists the (on, off) times of the source tone, which runs
    throughout without it. drift_db ramps the output over each window.
    """
    time = np.arange(0.0, SYSTEM_STOP, 1e-9)
    for start in ready_rises:
        time = np.concatenate((time, np.arange(start - 30 * T - 70 * T, start + 52 * T, T / 40)))
    time = np.unique(np.append(time[time <= SYSTEM_STOP], SYSTEM_STOP))

    mode = logic(time, mode_edges)
    ready = np.zeros(len(time))
    falls = list(mode_edges) + [np.inf]
    for rise in ready_rises:
        ready[(time >= rise) & (time < min(fall for fall in falls if fall > rise))] = 1.8
    amplitude = np.where(mode > 0.9, output_peak(source_dbm, gains[1]), output_peak(source_dbm, gains[0]))
    if len(gains) == 3:
        amplitude = np.where((mode < 0.9) & (time < mode_edges[0]), output_peak(source_dbm, gains[2]), amplitude)
    for rise in ready_rises:
        inside = (time >= rise) & (time < rise + 49 * T)
        amplitude[inside] *= 10.0 ** (drift_db * (time[inside] - rise) / (49 * T) / 20.0)

    gate = np.ones(len(time)) if tone_on is None else np.zeros(len(time))
    for on, off in tone_on or ():
        gate[(time >= on) & (time < off)] = 1.0
    phase = 2 * np.pi * F * time
    return wrdata(path, "time", time, {
        "v(rfout)": 0.6 + gate * amplitude * np.sin(phase + 1.1),
        "v(source)": gate * available_peak(source_dbm) * np.sin(phase),
        "v(ready)": ready,
        "v(mode_logic)": mode,
        "v(mode_req)": logic(time, REQUEST_EDGES),
    })


def test_system_windows_follow_the_controller(tmp_path, wrdata, monkeypatch):
    system_record(tmp_path / "system.dat", wrdata, (-4.5, 10.0, -4.0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    figures = gain.main(["--system"])
    assert figures["gain_high_db"] == pytest.approx(10.0, abs=0.01)
    assert figures["gain_low_db"] == pytest.approx(-4.5, abs=0.01)
    assert figures["gain_low_first_db"] == pytest.approx(-4.0, abs=0.01)
    assert figures["step_db"] == pytest.approx(14.5, abs=0.01)
    assert figures["step_rise_db"] == pytest.approx(14.0, abs=0.01)
    assert figures["ready_high_us"] == pytest.approx(2.602, abs=1e-3)


def test_system_step_sign_follows_the_mode(tmp_path, wrdata):
    path = system_record(tmp_path / "system.dat", wrdata, (10.0, -4.5))
    figures = gain.main(["--system", "--data", str(path)])
    assert figures["step_db"] == pytest.approx(-14.5, abs=0.01)


def test_ready_with_mode_unequal_to_request_is_no_completion(tmp_path, wrdata):
    # mode stays low, so the second ready rise reports low against a high request
    path = system_record(tmp_path / "system.dat", wrdata, (-4.5, 10.0), mode_edges=(2.289e-6, 2.290e-6))
    with pytest.raises(gain.WindowError, match="expected completions"):
        gain.main(["--system", "--data", str(path)])


def test_missing_completion_fails(tmp_path, wrdata):
    path = system_record(tmp_path / "system.dat", wrdata, (-4.5, 10.0), ready_rises=READY_RISES[:2])
    with pytest.raises(gain.WindowError, match="expected completions"):
        gain.main(["--system", "--data", str(path)])


def test_ready_falling_inside_a_window_fails(tmp_path, wrdata):
    # the last completion starts 10 ns before the record ends, short of 49 periods
    path = system_record(tmp_path / "system.dat", wrdata, (-4.5, 10.0), ready_rises=READY_RISES[:2] + (3.055e-6,))
    with pytest.raises(gain.WindowError):
        gain.main(["--system", "--data", str(path)])


def test_gated_tone_through_each_window_is_measured(tmp_path, wrdata):
    gates = [(rise - 40e-9, rise + 25e-9) for rise in READY_RISES]
    path = system_record(tmp_path / "system.dat", wrdata, (-4.5, 10.0), tone_on=gates)
    figures = gain.main(["--system", "--data", str(path)])
    assert figures["step_db"] == pytest.approx(14.5, abs=0.01)


def test_tone_on_too_late_before_a_window_fails(tmp_path, wrdata):
    # the high window's tone starts 10 ns before its completion, short of the settling time
    gates = [(rise - (10e-9 if index == 1 else 40e-9), rise + 25e-9) for index, rise in enumerate(READY_RISES)]
    path = system_record(tmp_path / "system.dat", wrdata, (-4.5, 10.0), tone_on=gates)
    with pytest.raises(gain.WindowError, match="high window: source tone"):
        gain.main(["--system", "--data", str(path)])


def test_tone_off_inside_a_window_fails(tmp_path, wrdata):
    # a completion that moved late runs past the end of its tone
    gates = [(rise - 40e-9, rise + 15e-9) for rise in READY_RISES]
    path = system_record(tmp_path / "system.dat", wrdata, (-4.5, 10.0), tone_on=gates)
    with pytest.raises(gain.WindowError, match="source tone"):
        gain.main(["--system", "--data", str(path)])


def test_output_moving_through_a_window_fails(tmp_path, wrdata):
    path = system_record(tmp_path / "system.dat", wrdata, (-4.5, 10.0), drift_db=0.05)
    with pytest.raises(gain.WindowError, match="moves by"):
        gain.main(["--system", "--data", str(path)])


def test_system_needs_the_controller_vectors(gain_files):
    with pytest.raises(gain.DataError, match="no vector"):
        gain.main(["--system", "--data", str(gain_files[0])])


def test_matched_load_from_ngspice_has_no_gain(cases):
    record = gain.waveform.read(cases / "tone.dat")
    trace = (record.scale, record["v(rfout)"])
    figures = gain.measure({"high": trace, "low": trace}, -25.0, {"high": 1e-9, "low": 3e-9}, 4)
    assert figures["gain_high_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["step_db"] == pytest.approx(0.0, abs=0.01)


def test_truncated_record_fails(gain_files, wrdata, capsys):
    high, low = gain_files
    mode_record(low, wrdata, BENCH.low, -25.0, -3.0, stop=BENCH.low + 10 * T)
    assert cli.run(gain.main, files(high, low), program="shred.gain") == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "gain_low.dat: low mode: window ends" in captured.err
    assert captured.err.count("\n") == 1


def test_garbled_file_fails(gain_files, capsys):
    high, low = gain_files
    high.write_text(" time v(rfout)\n 0.0 0.0\n 1e-12 0.0 0.0\n")
    assert cli.run(gain.main, files(high, low), program="shred.gain") == 1
    assert "gain_high.dat:3:" in capsys.readouterr().err


def test_missing_file_exits_non_zero(gain_files):
    high, low = gain_files
    low.unlink()
    result = subprocess.run(
        [sys.executable, "-m", "shred.gain"] + files(high, low),
        cwd=ROOT,
        capture_output=True,
        text=True,
    )
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("shred.gain: error: ")
    assert "gain_low.dat: no such file" in result.stderr
    assert result.stderr.count("\n") == 1


def seconds(value):
    scale = {"p": 1e-12, "n": 1e-9}
    return float(value[:-1]) * scale[value[-1]]


def test_gain_deck_covers_both_windows():
    deck = (ROOT / "benches" / "gain.inc").read_text().splitlines()
    runs = [line.split() for line in deck if line.startswith("tran ")]
    written = [line.split()[1] for line in deck if line.startswith("wrdata ")]
    assert written == list(BENCH.data)
    assert len(runs) == 2
    for run, start in zip(runs, (BENCH.high, BENCH.low)):
        assert seconds(run[2]) >= start + BENCH.cycles * T
        # 16.33 ps rounds a 25th of a period up by 0.02 %
        assert seconds(run[1]) <= 1.001 * T / 25
