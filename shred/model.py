import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import least_squares

from shred import CompressionError, DataError, FitError, MeasureError, cli, sweep
from shred.spectrum import available_peak, window_mean

DECK = sweep.ROOT / "benches" / "model.sp"
DATA = "model.dat"
SUPPLY = "supply"
MODES = ("high", "low")
MODE_LEVEL = {"high": "{vdd}", "low": "0"}
POINTS = 6
LEVELS = {
    "high": (-25.0, -12.0, -6.0, -3.0, 0.0, 3.0),
    "low": (-25.0, -18.0, -13.0, -7.0, -3.0, 1.0),
}

# share of time and output range (dBm) of each mode, from the specification
USE = {"low": (0.7, -25.0, -10.0), "high": (0.3, -10.0, 5.0)}
GRID = 301

# near compression the output still drifts by about 0.006 dB/ns 20 ns after the
# tone's turn-on, so the window is short and centred at 19.5 ns like the mean from
# 9.5 to 29.5 ns, and model.sp stops at its end
START = 17.05e-9
CYCLES = 12

LOW_HELD_OUT_DBM = -10.0

# auto mode: the detector's thresholds at RFOUT (dBm) and the bounds of the project's rows on them
THRESHOLD_UP_DBM = -10.0
THRESHOLD_UP_ROW_DBM = (-12.0, -8.0)
THRESHOLD_DOWN_ROW_DBM = (-14.0, -10.0)
BACKOFF_DB = 6.0
TONE_SAMPLES = 1024

# a fit needs 1 dB of compression among its points to place saturation
COMPRESSION_DB = 1.0
SMOOTHNESS_BOUNDS = (0.3, 10.0)
EVALUATIONS = 2000


# amplitudes are square roots of power in watts, so a tone of amplitude A carries A**2 W
def amplitude(power_dbm):
    return np.sqrt(1e-3 * 10.0 ** (np.asarray(power_dbm, dtype=float) / 10.0))


def dbm(a):
    return 10.0 * np.log10(np.asarray(a, dtype=float) ** 2 / 1e-3)


@dataclass(frozen=True)
class Rapp:
    """Rapp AM-AM curve: small-signal gain g0, saturated output a_sat and smoothness p."""

    g0: float
    a_sat: float
    p: float

    def output(self, a):
        g0, a_sat, p = self.g0, self.a_sat, self.p
        a = np.asarray(a, dtype=float)
        return g0 * a / (1.0 + (g0 * a / a_sat) ** (2 * p)) ** (1 / (2 * p))

    def input(self, output):
        """Input amplitude that gives output, which must lie below saturation."""
        g0, a_sat, p = self.g0, self.a_sat, self.p
        output = np.asarray(output, dtype=float)
        if np.any(output <= 0) or np.any(output >= a_sat):
            raise MeasureError(
                f"no input gives {dbm(np.max(output)):.4g} dBm out of a curve that saturates at {dbm(a_sat):.4g} dBm"
            )
        return output / g0 / (1.0 - (output / a_sat) ** (2 * p)) ** (1 / (2 * p))

    def compression_input(self, drop=1.0):
        """Input amplitude at which the gain has fallen by drop dB."""
        g0, a_sat, p = self.g0, self.a_sat, self.p
        return a_sat / g0 * (10.0 ** (drop * p / 10.0) - 1.0) ** (1 / (2 * p))


class SupplyCurrent:
    """Supply current against available input power (dBm), monotone cubic through the points.

    Below the lowest point the current is held at its value there, which is the
    quiescent current when that point is small signal. Above the highest point
    there is no data, and asking for it fails.
    """

    def __init__(self, pin_dbm, current, name="supply"):
        pin = np.asarray(pin_dbm, dtype=float)
        current = np.asarray(current, dtype=float)
        if pin.ndim != 1 or pin.shape != current.shape or len(pin) < 2 or np.any(np.diff(pin) <= 0):
            raise MeasureError(f"{name} current needs at least two points in rising order of input")
        if not np.all(np.isfinite(current)) or np.any(current <= 0):
            raise DataError(f"{name} current is not a positive number at every point")
        self.name = name
        self.lowest = pin[0]
        self.highest = pin[-1]
        self.spline = PchipInterpolator(pin, current, extrapolate=False)

    def __call__(self, pin_dbm):
        pin = np.asarray(pin_dbm, dtype=float)
        if np.any(pin > self.highest + 1e-9):
            raise MeasureError(
                f"{self.name} current is known up to {self.highest:g} dBm input, "
                f"asked at {np.max(pin):.4g} dBm"
            )
        return self.spline(np.clip(pin, self.lowest, self.highest))


@dataclass(frozen=True)
class Mode:
    curve: Rapp
    current: SupplyCurrent

    def dc_power(self, pout_dbm, vdd):
        """DC power (W) at the input that gives pout_dbm in this mode."""
        pin_dbm = dbm(self.curve.input(amplitude(pout_dbm)))
        return vdd * self.current(pin_dbm)


def rising_points(pin_dbm, pout_dbm):
    pin = np.asarray(pin_dbm, dtype=float)
    pout = np.asarray(pout_dbm, dtype=float)
    if pin.ndim != 1 or pin.shape != pout.shape:
        raise MeasureError("input and output levels must be two lists of the same length")
    if len(pin) < POINTS:
        raise MeasureError(f"a fit needs {POINTS} points, got {len(pin)}")
    if not (np.all(np.isfinite(pin)) and np.all(np.isfinite(pout))):
        raise DataError("a level is not a finite number")
    if np.any(np.diff(pin) <= 0):
        raise MeasureError("input levels must rise")
    return pin, pout


def residual_db(curve, pin_dbm, pout_dbm):
    return dbm(curve.output(amplitude(pin_dbm))) - np.asarray(pout_dbm, dtype=float)


def fit(pin_dbm, pout_dbm):
    """Rapp curve through output against available input power (dBm), least squares in output dB."""
    pin, pout = rising_points(pin_dbm, pout_dbm)
    gain = pout - pin
    if gain[0] - gain.min() < COMPRESSION_DB:
        raise CompressionError(
            f"gain falls by only {gain[0] - gain.min():.3g} dB up to {pin[-1]:g} dBm input, "
            f"short of the {COMPRESSION_DB:g} dB a fit needs"
        )

    def curve(x):
        g0_db, psat_dbm, p = x
        return Rapp(10.0 ** (g0_db / 20.0), float(amplitude(psat_dbm)), p)

    # start from the lowest point's gain, saturation 3 dB above the highest output and p = 2
    start = (gain[0], pout.max() + 3.0, 2.0)
    lower, upper = SMOOTHNESS_BOUNDS
    result = least_squares(
        lambda x: residual_db(curve(x), pin, pout),
        start,
        bounds=([-np.inf, -np.inf, lower], [np.inf, np.inf, upper]),
        max_nfev=EVALUATIONS,
    )
    if not result.success:
        raise FitError(f"Rapp fit did not converge: {result.message}")
    if not np.all(np.isfinite(result.fun)):
        raise FitError("Rapp fit ended on a non-finite residual")
    fitted = curve(result.x)
    if np.isclose(fitted.p, lower) or np.isclose(fitted.p, upper):
        raise FitError(f"Rapp fit ran p to its bound {fitted.p:g}, so the points do not settle the knee")
    return fitted


def uniform_mean(values, x):
    return float(np.trapezoid(values, x) / (x[-1] - x[0]))


def average_efficiency(modes, vdd, use=USE, grid=GRID, boundary=None):
    """Average output power over average DC power, switching modes and in high mode alone.

    Each mode's share of time spreads uniformly in output dBm over its range of
    use. With no boundary each range is served by its own mode. With a boundary
    (dBm), every level below it is served in low mode and every level above it
    in high mode, as when auto mode switches there.
    """
    output = switched = high_only = 0.0
    for mode, (share, lowest, highest) in use.items():
        pout_dbm = np.linspace(lowest, highest, grid)
        output += share * uniform_mean(amplitude(pout_dbm) ** 2, pout_dbm)
        high_only += share * uniform_mean(modes["high"].dc_power(pout_dbm, vdd), pout_dbm)
        if boundary is None:
            switched += share * uniform_mean(modes[mode].dc_power(pout_dbm, vdd), pout_dbm)
            continue
        for served, low_end, high_end in (("low", lowest, min(highest, boundary)), ("high", max(lowest, boundary), highest)):
            if high_end <= low_end:
                continue
            part = np.linspace(low_end, high_end, grid)
            fraction = (high_end - low_end) / (highest - lowest)
            switched += share * fraction * uniform_mean(modes[served].dc_power(part, vdd), part)
    return output / switched, output / high_only


def compression_db(curve, pout_dbm):
    """Gain compression (dB) of curve at the output level pout_dbm."""
    a_in = curve.input(amplitude(pout_dbm))
    return float(20.0 * math.log10(curve.g0) - (pout_dbm - dbm(a_in)))


def intermodulation(transfer, tone, samples=TONE_SAMPLES):
    """Third-order product over one fundamental (dBc), two tones of amplitude tone through transfer.

    transfer maps envelope amplitude to output amplitude and adds no phase. The
    window is one period of the envelope, so the tones fall in bins -1 and 1 and
    their third-order products in bins -3 and 3.
    """
    phase = 2.0 * np.pi * np.arange(samples) / samples
    envelope = tone * (np.exp(-1j * phase) + np.exp(1j * phase))
    magnitude = np.abs(envelope)
    ratio = np.divide(transfer(magnitude), magnitude, out=np.zeros(samples), where=magnitude > 0)
    spectrum = np.fft.fft(envelope * ratio) / samples

    fundamental = min(abs(spectrum[1]), abs(spectrum[-1]))
    product = max(abs(spectrum[3]), abs(spectrum[-3]))
    if not (fundamental > 0 and product > 0):
        raise MeasureError(f"no tone or no third-order product to compare ({fundamental:.3g}, {product:.3g})")
    return 20.0 * math.log10(product / fundamental)


def imd3_dbc(curve, backoff=BACKOFF_DB):
    """IMD3 (dBc) of two equal tones whose average input power is backoff dB below the input 1 dB point."""
    # two tones of amplitude a carry 2 a**2 on average, which is set backoff dB below the 1 dB input power
    tone = curve.compression_input() * 10.0 ** (-backoff / 20.0) / math.sqrt(2.0)
    return intermodulation(curve.output, tone)


@dataclass(frozen=True)
class Point:
    mode: str
    pin_dbm: float
    pout_dbm: float
    current: float
    held_out: bool

    @property
    def gain_db(self):
        return self.pout_dbm - self.pin_dbm


def measure(record, start=START, cycles=CYCLES):
    """Output power (dBm) and mean supply current (A) over the settled window."""
    pout = sweep.output_dbm(record, start, cycles)
    supply = record[SUPPLY]
    try:
        current = window_mean(record.scale, supply, sweep.FREQUENCY, start, cycles)
    except MeasureError as error:
        raise type(error)(f"{record.path}: {error}") from None
    if not current > 0:
        raise DataError(f"{record.path}: mean supply current {current:.4g} A is not positive")
    return pout, current


def supply_voltage():
    text = os.environ.get("SIGNOFF_VDD")
    if not text:
        raise MeasureError("SIGNOFF_VDD is not set")
    try:
        vdd = float(text)
    except ValueError:
        raise DataError(f"SIGNOFF_VDD is not a number: {text!r}") from None
    if not (math.isfinite(vdd) and vdd > 0):
        raise DataError(f"SIGNOFF_VDD must be a positive voltage, got {text!r}")
    return vdd


@dataclass(frozen=True)
class Bench:
    template: str
    header: Path
    netlist: Path
    folder: Path
    jobs: int
    start: float
    cycles: int
    parameters: tuple = ()

    def run(self, levels, held_out=False):
        """One point for each (mode, available input dBm) in levels."""
        decks = []
        for mode, level in levels:
            text = sweep.deck_text(
                self.template, self.header, self.netlist, available_peak(level, sweep.SOURCE_OHMS),
                mode_level=MODE_LEVEL[mode], **dict(self.parameters),
            )
            name = f"{mode}_held_out" if held_out else f"{mode}_{sweep.tag(level)}"
            decks.append(sweep.prepare(self.folder, name, text, "model.sp", DATA))
        records = sweep.simulate_all(decks, self.jobs, DATA)
        return [
            Point(mode, level, *measure(record, self.start, self.cycles), held_out)
            for (mode, level), record in zip(levels, records)
        ]


def write_points(path, points):
    with open(path, "w") as table:
        table.write("mode,pin_dbm,pout_dbm,gain_db,idc_ma,held_out\n")
        for point in points:
            table.write(
                f"{point.mode},{point.pin_dbm:.6g},{point.pout_dbm:.6g},{point.gain_db:.6g},"
                f"{point.current * 1e3:.6g},{'yes' if point.held_out else 'no'}\n"
            )


def write_fits(path, modes, rms):
    with open(path, "w") as table:
        table.write("mode,g0_db,psat_dbm,p,rms_db,p1db_dbm,p1db_input_dbm\n")
        for name, mode in modes.items():
            curve = mode.curve
            a1 = curve.compression_input()
            table.write(
                f"{name},{20 * math.log10(curve.g0):.6g},{dbm(curve.a_sat):.6g},{curve.p:.6g},{rms[name]:.6g},"
                f"{dbm(curve.output(a1)):.6g},{dbm(a1):.6g}\n"
            )


def checked_levels(levels, mode):
    levels = [float(level) for level in levels]
    if len(levels) < POINTS:
        raise MeasureError(f"{mode} mode needs {POINTS} levels, got {len(levels)}")
    if not all(math.isfinite(level) for level in levels) or np.any(np.diff(levels) <= 0):
        raise MeasureError(f"{mode} mode levels must be finite and rising: {' '.join(f'{x:g}' for x in levels)}")
    return levels


def parse(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m shred.model",
        description="Rapp model of each mode fitted to ngspice runs, checked at a held-out level in each mode.",
    )
    for mode in MODES:
        parser.add_argument(f"--{mode}-levels", type=float, nargs="+", default=LEVELS[mode], metavar="DBM",
                            help=f"available input power in {mode} mode ({' '.join(f'{x:g}' for x in LEVELS[mode])})")
    parser.add_argument("--deck", type=Path, default=DECK, help="deck template (%(default)s)")
    parser.add_argument("--start", type=float, default=START, help="window start in s (%(default)g)")
    parser.add_argument("--cycles", type=int, default=CYCLES, help="carrier periods in the window (%(default)s)")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2), help="ngspice runs at once (%(default)s)")
    return parser.parse_args(argv)


def main(argv=None):
    args = parse(argv)
    levels = {mode: checked_levels(getattr(args, f"{mode}_levels"), mode) for mode in MODES}
    header, netlist, folder = sweep.environment()
    vdd = supply_voltage()
    bench = Bench(sweep.read_template(args.deck), header, netlist, folder, args.jobs, args.start, args.cycles)

    # sweep and fit
    points = bench.run([(mode, level) for mode in MODES for level in levels[mode]])
    write_points(folder / "model_points.csv", points)
    modes = {}
    rms = {}
    for mode in MODES:
        own = [point for point in points if point.mode == mode]
        pin = [point.pin_dbm for point in own]
        pout = [point.pout_dbm for point in own]
        try:
            curve = fit(pin, pout)
        except MeasureError as error:
            raise type(error)(f"{mode} mode: {error}") from None
        modes[mode] = Mode(curve, SupplyCurrent(pin, [point.current for point in own], mode))
        rms[mode] = float(np.sqrt(np.mean(residual_db(curve, pin, pout) ** 2)))
    write_fits(folder / "model_fit.csv", modes, rms)

    # held-out levels
    high, low = modes["high"], modes["low"]
    held_out = {
        "high": float(dbm(high.curve.compression_input())),
        "low": float(dbm(low.curve.input(amplitude(LOW_HELD_OUT_DBM)))),
    }
    checks = {point.mode: point for point in bench.run(list(held_out.items()), held_out=True)}
    write_points(folder / "model_points.csv", points + list(checks.values()))

    def gain_error(mode):
        point = checks[mode]
        model_gain = dbm(modes[mode].curve.output(amplitude(point.pin_dbm))) - point.pin_dbm
        return float(abs(model_gain - point.gain_db))

    def current_error(mode):
        point = checks[mode]
        return float(100.0 * (modes[mode].current(point.pin_dbm) / point.current - 1.0))

    def expansion(mode):
        gains = np.array([point.gain_db for point in points if point.mode == mode])
        return float(gains.max() - gains[0])

    switched, high_only = average_efficiency(modes, vdd)

    # auto mode, with the thresholds at the limits of their rows
    auto_least = min(THRESHOLD_UP_ROW_DBM[0], THRESHOLD_DOWN_ROW_DBM[0])
    auto_greatest = max(THRESHOLD_UP_ROW_DBM[1], THRESHOLD_DOWN_ROW_DBM[1])
    auto_low_switched, _ = average_efficiency(modes, vdd, boundary=auto_least)
    auto_high_switched, _ = average_efficiency(modes, vdd, boundary=auto_greatest)
    a1 = high.curve.compression_input()
    lowest = {mode: next(point for point in points if point.mode == mode) for mode in MODES}
    return {
        "p1db_dbm": float(dbm(high.curve.output(a1))),
        "p1db_input_dbm": float(dbm(a1)),
        "eff_ratio": switched / high_only,
        "eff_ratio_auto_early": auto_low_switched / high_only,
        "eff_ratio_auto_late": auto_high_switched / high_only,
        "compression_low_up_db": compression_db(low.curve, THRESHOLD_UP_DBM + 2.0),
        "compression_low_up_greatest_db": compression_db(low.curve, THRESHOLD_UP_ROW_DBM[1] + 2.0),
        "gain_error_high_db": gain_error("high"),
        "gain_error_low_db": gain_error("low"),
        "imd3_dbc": imd3_dbc(high.curve),
        "g0_high_db": 20.0 * math.log10(high.curve.g0),
        "g0_low_db": 20.0 * math.log10(low.curve.g0),
        "step_model_db": 20.0 * math.log10(high.curve.g0 / low.curve.g0),
        "psat_high_dbm": float(dbm(high.curve.a_sat)),
        "psat_low_dbm": float(dbm(low.curve.a_sat)),
        "p_high": high.curve.p,
        "p_low": low.curve.p,
        "fit_rms_high_db": rms["high"],
        "fit_rms_low_db": rms["low"],
        "expansion_high_db": expansion("high"),
        "expansion_low_db": expansion("low"),
        "held_out_low_dbm": held_out["low"],
        "idc_error_high_pct": current_error("high"),
        "idc_error_low_pct": current_error("low"),
        "idc_high_ma": lowest["high"].current * 1e3,
        "idc_low_ma": lowest["low"].current * 1e3,
        "eff_switched_pct": 100.0 * switched,
        "eff_high_only_pct": 100.0 * high_only,
    }


if __name__ == "__main__":
    sys.exit(cli.run(main, program="shred.model"))
