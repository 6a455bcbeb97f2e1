import numpy as np
import pytest

from shred import SettleError, WindowError, envelope

F = 2.45e9
T = 1.0 / F


def mode_change(path, wrdata, fall_tau, rise_tau, stop=envelope.STOP, high=0.4, low=0.08):
    """Tone that steps from high to low amplitude at FALL and back at RISE, settling exponentially."""
    time = np.arange(0.0, stop, T / 32)
    amplitude = np.full(len(time), high)
    after_fall = (time >= envelope.FALL) & (time < envelope.RISE)
    after_rise = time >= envelope.RISE
    amplitude[after_fall] = low + (high - low) * np.exp(-(time[after_fall] - envelope.FALL) / fall_tau)
    amplitude[after_rise] = high - (high - low) * np.exp(-(time[after_rise] - envelope.RISE) / rise_tau)
    return wrdata(path, "time", time, {"v(rfout)": 0.9 + amplitude * np.sin(2 * np.pi * F * time)})


def settle_ns(tau, step, final, tolerance_db=envelope.TOLERANCE_DB):
    band = final * (10 ** (tolerance_db / 20) - 1)
    return 1e9 * tau * np.log(step / band)


def test_settling_after_each_edge(tmp_path, wrdata):
    path = mode_change(tmp_path / "mode.dat", wrdata, fall_tau=8e-9, rise_tau=20e-9)
    figures = envelope.main(["--data", str(path)])
    # a one-period window reads the amplitude about half a period late
    assert figures["settle_fall_ns"] == pytest.approx(settle_ns(8e-9, 0.32, 0.08), abs=1.0)
    assert figures["settle_rise_ns"] == pytest.approx(settle_ns(20e-9, 0.32, 0.4 * 10 ** (-0.05 / 20)), abs=1.5)
    assert figures["settle_ns"] == figures["settle_rise_ns"]


def test_worst_edge_is_reported_in_either_order(tmp_path, wrdata):
    path = mode_change(tmp_path / "mode.dat", wrdata, fall_tau=20e-9, rise_tau=8e-9)
    figures = envelope.main(["--data", str(path)])
    assert figures["settle_fall_ns"] > figures["settle_rise_ns"]
    assert figures["settle_ns"] == figures["settle_fall_ns"]


def test_looser_band_settles_sooner(tmp_path, wrdata):
    path = mode_change(tmp_path / "mode.dat", wrdata, fall_tau=8e-9, rise_tau=20e-9)
    tight = envelope.main(["--data", str(path)])
    loose = envelope.main(["--data", str(path), "--tolerance-db", "0.5"])
    assert loose["settle_rise_ns"] < tight["settle_rise_ns"] - 20


def test_tone_that_never_settles_fails(tmp_path, wrdata):
    path = mode_change(tmp_path / "mode.dat", wrdata, fall_tau=8e-9, rise_tau=200e-9)
    with pytest.raises(SettleError):
        envelope.main(["--data", str(path)])


def test_truncated_record_fails(tmp_path, wrdata):
    path = mode_change(tmp_path / "mode.dat", wrdata, fall_tau=8e-9, rise_tau=20e-9, stop=300e-9)
    with pytest.raises(WindowError):
        envelope.main(["--data", str(path)])
