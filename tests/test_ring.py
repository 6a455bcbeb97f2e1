import numpy as np
import pytest

from shred import MeasureError, WindowError, ring

STEP = 50e-12
STOP = 1025.5e-9


def record(amplitude_at, frequency=1.6e9, drift=1e-3):
    """RFOUT with a slow drift and a tone whose peak amplitude is amplitude_at(t)."""
    time = np.arange(0.0, STOP + STEP / 2, STEP)
    value = drift * time / STOP + amplitude_at(time) * np.sin(2 * np.pi * frequency * time)
    return time, value


def write(folder, wrdata, records):
    for bond, (time, value) in records.items():
        wrdata(folder / f"ring_{bond}.dat", "time", time, {"v(rfout)": value})


def test_a_quiet_record_reads_its_tail(tmp_path, wrdata, monkeypatch):
    quiet = record(lambda t: 1e-9 * np.ones_like(t))
    write(tmp_path, wrdata, {"0.5n": quiet, "1.5n": quiet})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    figures = ring.main([])
    # 1 nV peak into 50 ohm is -170 dBm; the 50 ps samples of a 1.6 GHz tone catch its peak within 0.2 dB
    assert figures["ring_dbm"] == pytest.approx(-170.0, abs=0.3)


def test_a_growing_oscillation_is_the_worst(tmp_path, wrdata, monkeypatch):
    quiet = record(lambda t: 1e-9 * np.ones_like(t))
    # grows from 1 uV at the first edge with a 25 ns time constant, held at 0.3 V from about 320 ns
    growing = record(lambda t: np.minimum(1e-6 * np.exp(np.maximum(t - 10.2e-9, 0) / 25e-9), 0.3))
    write(tmp_path, wrdata, {"0.5n": quiet, "1.5n": growing})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    figures = ring.main([])
    expected = 10 * np.log10(0.3**2 / 100 / 1e-3)
    assert figures["ring_fall_15_dbm"] == pytest.approx(expected, abs=0.3)
    assert figures["ring_dbm"] == figures["ring_fall_15_dbm"]
    assert figures["ring_fall_05_dbm"] < -150


def test_a_record_cut_before_the_last_window_fails(tmp_path, wrdata, monkeypatch):
    time, value = record(lambda t: 1e-9 * np.ones_like(t))
    short = (time[time < 1000e-9], value[time < 1000e-9])
    write(tmp_path, wrdata, {"0.5n": (time, value), "1.5n": short})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(WindowError, match="outside the record"):
        ring.main([])


def test_a_flat_record_has_no_power():
    time = np.arange(0.0, STOP, STEP)
    with pytest.raises(MeasureError, match="no power"):
        ring.dbm(ring.window_amplitude(time, np.zeros_like(time), 510.2e-9))
