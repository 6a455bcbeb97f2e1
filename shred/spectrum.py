import math

import numpy as np
from scipy.interpolate import CubicSpline

from shred import MeasureError, WindowError


def tone_peak(time, value, frequency, start, cycles, points_per_cycle=32):
    """Peak amplitude (V) of the tone at frequency over cycles periods from start."""
    samples = window_samples(time, value, frequency, start, cycles, points_per_cycle)
    phase = np.exp(-2j * np.pi * np.arange(len(samples)) / points_per_cycle)
    return float(abs(2.0 * np.dot(samples, phase) / len(samples)))


def window_mean(time, value, frequency, start, cycles, points_per_cycle=32):
    """Mean of value over cycles periods of frequency from start."""
    return float(np.mean(window_samples(time, value, frequency, start, cycles, points_per_cycle)))


def window_samples(time, value, frequency, start, cycles, points_per_cycle=32):
    """Value resampled at points_per_cycle points a period over cycles periods from start."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 4:
        raise MeasureError("a window needs matching time and value vectors of at least 4 samples")
    if np.iscomplexobj(value):
        raise MeasureError("a window must be read from a real transient vector")
    if frequency <= 0 or cycles < 1 or cycles != int(cycles) or points_per_cycle < 4:
        raise MeasureError(f"bad window: {cycles} cycles at {frequency} Hz, {points_per_cycle} points a cycle")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards in the record (more than one run in one file?)")

    # allow for the 9 digits that wrdata prints
    period = 1.0 / frequency
    stop = start + cycles * period
    slack = 1e-6 * period
    if start < time[0] - slack:
        raise WindowError(f"window starts at {start:.6g} s, before the record starts at {time[0]:.6g} s")
    if stop > time[-1] + slack:
        raise WindowError(f"window ends at {stop:.6g} s, after the record ends at {time[-1]:.6g} s")

    # resample with a cubic spline because linear interpolation of steps up to
    # a 32nd of a period loses about 0.015 dB of amplitude
    keep = np.append(np.diff(time) > 0, True)
    spline = CubicSpline(time[keep], value[keep])
    count = int(cycles) * points_per_cycle
    return spline(start + np.arange(count) * (period / points_per_cycle))


def dbm_from_peak(v_peak, r=50.0):
    """Power (dBm) of a sine of peak amplitude v_peak across r."""
    if not v_peak > 0:
        raise MeasureError(f"no tone to measure (peak {v_peak} V)")
    return 10.0 * math.log10(v_peak**2 / (2.0 * r) / 1e-3)


def available_peak(dbm, r=50.0):
    """Open-circuit peak (V) of a source of impedance r with an available power of dbm."""
    return math.sqrt(8.0 * r * 1e-3 * 10.0 ** (dbm / 10.0))
