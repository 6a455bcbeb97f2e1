import argparse
import sys
from dataclasses import dataclass

import numpy as np

from shred import DataError, WindowError, cli, waveform
from shred.envelope import envelope
from shred.spectrum import available_peak, dbm_from_peak, tone_peak

FREQUENCY = 2.45e9
LOAD_OHMS = 50.0
OUTPUT = "v(rfout)"


READY = "v(ready)"
MODE = "v(mode_logic)"
REQUEST = "v(mode_req)"
SOURCE = "v(source)"
SEQUENCE = ("low", "high", "low")
SOURCE_OHMS = 50.0

# the system bench gates its tone on around each completion, so every window
# needs the tone on from TONE_SETTLE before it, each period within TONE_TOLERANCE
# of the source's peak, and the output's first and last DRIFT_CYCLES periods
# within DRIFT_DB of each other
TONE_SETTLE = 25e-9
TONE_TOLERANCE = 0.01
DRIFT_CYCLES = 12
DRIFT_DB = 0.01


@dataclass(frozen=True)
class Bench:
    data: tuple[str, ...]
    source_dbm: float
    high: float | None
    low: float | None
    cycles: int = 49


# window starts in seconds, each in its own mode's run, source power as
# available power in dBm; the system bench takes its windows from the controller
BENCHES = {
    "gain": Bench(data=("gain_high.dat", "gain_low.dat"), source_dbm=-25.0, high=5e-9, low=5e-9, cycles=12),
    "system": Bench(data=("system.dat",), source_dbm=-10.0, high=None, low=None),
}
MODES = ("high", "low")


def output_dbm(time, output, start, cycles, frequency=FREQUENCY):
    """Tone power into the load over cycles periods from start."""
    return dbm_from_peak(tone_peak(time, output, frequency, start, cycles), LOAD_OHMS)


def mode_figures(pout_high, pout_low, source_dbm):
    gain_high = pout_high - source_dbm
    gain_low = pout_low - source_dbm
    return {
        "gain_high_db": gain_high,
        "gain_low_db": gain_low,
        "step_db": gain_high - gain_low,
        "pout_high_dbm": pout_high,
        "pout_low_dbm": pout_low,
    }


def measure(records, source_dbm, starts, cycles, frequency=FREQUENCY, names=None):
    """Gain in each mode from its own record, a (time, output) pair keyed by mode; names label its errors."""
    power = {}
    for mode in MODES:
        time, output = records[mode]
        try:
            power[mode] = output_dbm(time, output, starts[mode], cycles, frequency)
        except WindowError as error:
            where = f"{names[mode]}: " if names else ""
            raise WindowError(f"{where}{mode} mode: {error}") from None
    return mode_figures(power["high"], power["low"], source_dbm)


def logic_level(name, value):
    """Half of a logic vector's high level, which must be well above 0 V."""
    value = np.asarray(value, dtype=float)
    high = value.max()
    if not high > 0.5:
        raise DataError(f"{name} never rises above 0.5 V (greatest {high:.3g} V)")
    return 0.5 * high


def rising_edges(time, value, threshold):
    """Times at which value crosses threshold upwards, interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    above = value >= threshold
    index = np.flatnonzero(~above[:-1] & above[1:])
    fraction = (threshold - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def completions(time, ready, mode, request):
    """Start times of the windows in which the controller reports completion, with the mode of each.

    A completion starts where ready rises while mode equals the request, and
    lasts while ready stays high.
    """
    time = np.asarray(time, dtype=float)
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise DataError("a completion needs a rising time scale of at least 2 samples")
    ready_level = logic_level("ready", ready)
    mode_level = logic_level("mode", mode)
    request_level = logic_level("mode_req", request)

    found = []
    for edge in rising_edges(time, ready, ready_level):
        mode_high = np.interp(edge, time, mode) >= mode_level
        request_high = np.interp(edge, time, request) >= request_level
        if mode_high == request_high:
            found.append((float(edge), "high" if mode_high else "low"))
    return found


def held_until(time, ready, start, stop):
    """Whether ready stays high from start to stop."""
    time = np.asarray(time, dtype=float)
    ready = np.asarray(ready, dtype=float)
    level = logic_level("ready", ready)
    # strictly after start, where a breakpoint can repeat the edge's time
    inside = (time > start) & (time <= stop)
    return bool(np.all(ready[inside] >= level)) and np.interp(stop, time, ready) >= level


def check_tone(time, source, output, peak, start, cycles, frequency=FREQUENCY):
    """Fail unless the source tone is on from TONE_SETTLE before the window to its end, and the output is flat."""
    lead = int(np.ceil(TONE_SETTLE * frequency))
    first = start - lead / frequency
    _, peaks = envelope(time, source, frequency, first, start + cycles / frequency)
    off = np.flatnonzero(np.abs(peaks / peak - 1.0) > TONE_TOLERANCE)
    if len(off):
        at = first + off[0] / frequency
        raise WindowError(
            f"source tone is {peaks[off[0]]:.4g} V against {peak:.4g} V in the period from {at:.6g} s, "
            f"inside the {TONE_SETTLE * 1e9:g} ns before the window or the window"
        )

    early = tone_peak(time, output, frequency, start, DRIFT_CYCLES)
    late = tone_peak(time, output, frequency, start + (cycles - DRIFT_CYCLES) / frequency, DRIFT_CYCLES)
    drift = 20.0 * np.log10(late / early)
    if abs(drift) > DRIFT_DB:
        raise WindowError(f"output tone moves by {drift:.3g} dB through the window, more than {DRIFT_DB:g} dB")


def measure_system(time, output, source, ready, mode, request, source_dbm, cycles, frequency=FREQUENCY):
    """Gain in each window of completion for the requests low, high, low, and the step."""
    found = completions(time, ready, mode, request)
    if tuple(level for _, level in found) != SEQUENCE:
        seen = ", ".join(f"{level} at {start * 1e6:.4g} us" for start, level in found) or "none"
        raise WindowError(f"expected completions {', '.join(SEQUENCE)}, found {seen}")

    figures = {}
    names = ("low_first", "high", "low")
    for (start, _), name in zip(found, names):
        stop = start + cycles / frequency
        if not held_until(time, ready, start, stop):
            raise WindowError(f"ready falls inside the {name} window from {start:.6g} s")
        try:
            check_tone(time, source, output, available_peak(source_dbm, SOURCE_OHMS), start, cycles, frequency)
            peak = tone_peak(time, output, frequency, start, cycles)
        except WindowError as error:
            raise WindowError(f"{name} window: {error}") from None
        figures[f"gain_{name}_db"] = dbm_from_peak(peak, LOAD_OHMS) - source_dbm
        figures[f"ready_{name}_us"] = start * 1e6
    figures["step_db"] = figures["gain_high_db"] - figures["gain_low_db"]
    figures["step_rise_db"] = figures["gain_high_db"] - figures["gain_low_first_db"]
    return figures


def parse(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m shred.gain",
        description="Power gain in high and low mode from transients of v(rfout).",
    )
    gain, system = BENCHES["gain"], BENCHES["system"]

    def both(name):
        return f"({getattr(gain, name):g}, {getattr(system, name):g} with --system)"

    parser.add_argument("--system", action="store_true", help="use the system bench defaults")
    parser.add_argument("--data", help=f"wrdata file of the system bench ({system.data[0]})")
    parser.add_argument("--high-data", help=f"wrdata file of the high-mode run ({gain.data[0]})")
    parser.add_argument("--low-data", help=f"wrdata file of the low-mode run ({gain.data[1]})")
    parser.add_argument("--source-dbm", type=float, help=f"available source power in dBm {both('source_dbm')}")
    parser.add_argument("--high", type=float, help=f"high-mode window start in s ({gain.high:g})")
    parser.add_argument("--low", type=float, help=f"low-mode window start in s ({gain.low:g})")
    parser.add_argument("--cycles", type=int, help=f"carrier periods in each window {both('cycles')}")
    parser.add_argument("--frequency", type=float, default=FREQUENCY, help="carrier in Hz (%(default)g)")
    args = parser.parse_args(argv)

    if args.system:
        if args.high is not None or args.low is not None:
            parser.error("the system bench takes its windows from the controller, not from --high and --low")
        if args.high_data is not None or args.low_data is not None:
            parser.error("the system bench reads one file, given by --data")
        bench = system
        args.data = args.data if args.data is not None else system.data[0]
    else:
        if args.data is not None:
            parser.error("the gain bench reads one file a mode, given by --high-data and --low-data")
        bench = gain
        args.high_data = args.high_data if args.high_data is not None else gain.data[0]
        args.low_data = args.low_data if args.low_data is not None else gain.data[1]
    for name in ("source_dbm", "high", "low", "cycles"):
        if getattr(args, name) is None:
            setattr(args, name, getattr(bench, name))
    return args


def main(argv=None):
    args = parse(argv)
    if args.system:
        record = waveform.read(cli.data_path(args.data))
        record.expect_scale("time")
        try:
            return measure_system(record.scale, record[OUTPUT], record[SOURCE], record[READY], record[MODE], record[REQUEST],
                                  args.source_dbm, args.cycles, args.frequency)
        except WindowError as error:
            raise WindowError(f"{record.path}: {error}") from None

    records, names = {}, {}
    for mode, name in zip(MODES, (args.high_data, args.low_data)):
        record = waveform.read(cli.data_path(name))
        record.expect_scale("time")
        records[mode] = (record.scale, record[OUTPUT])
        names[mode] = record.path
    return measure(records, args.source_dbm, {"high": args.high, "low": args.low}, args.cycles, args.frequency, names)


if __name__ == "__main__":
    sys.exit(cli.run(main, program="shred.gain"))
