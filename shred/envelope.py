import argparse
import sys

import numpy as np

from shred import DataError, SettleError, WindowError, cli, waveform
from shred.spectrum import tone_peak

FREQUENCY = 2.45e9
OUTPUT = "v(rfout)"
FALL = 10.2e-9
RISE = 210.2e-9
STOP = 410e-9
FINAL = 20e-9
TOLERANCE_DB = 0.05


def envelope(time, value, frequency, start, stop):
    """Peak amplitude of the tone in each whole carrier period from start to stop, with the period starts."""
    period = 1.0 / frequency
    count = int(np.floor((stop - start) / period + 1e-6))
    if count < 1:
        raise WindowError(f"no whole carrier period from {start:.6g} s to {stop:.6g} s")
    starts = start + period * np.arange(count)
    time = np.asarray(time, dtype=float)
    value = np.asarray(value)

    # one period at a time, from a slice around it, to keep each spline short
    peaks = []
    for begin in starts:
        first = max(np.searchsorted(time, begin - period) - 1, 0)
        last = np.searchsorted(time, begin + 2 * period) + 1
        peaks.append(tone_peak(time[first:last], value[first:last], frequency, begin, 1))
    return starts, np.array(peaks)


def settle_after(time, value, edge, stop, frequency=FREQUENCY, final=FINAL, tolerance_db=TOLERANCE_DB):
    """Time from edge until the tone amplitude stays within tolerance_db of its mean over the last final seconds before stop."""
    if not stop - final > edge:
        raise WindowError(f"no settling time between the edge at {edge:.6g} s and the final window")
    period = 1.0 / frequency
    starts, peaks = envelope(time, value, frequency, edge, stop)
    settled = np.mean(peaks[starts >= stop - final - 1e-6 * period])
    deviation = 20.0 * np.log10(peaks / settled)
    outside = np.flatnonzero(np.abs(deviation) > tolerance_db)
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if starts[last] + period > stop - final:
        raise SettleError(
            f"tone still {deviation[last]:+.3g} dB from its final amplitude at {starts[last]:.6g} s, "
            f"inside the final window"
        )
    return float(starts[last] + period - edge)


def parse(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m shred.envelope",
        description="Settling of the output tone after each mode edge.",
    )
    parser.add_argument("--data", default="mode.dat", help="wrdata file (%(default)s)")
    parser.add_argument("--tolerance-db", type=float, default=TOLERANCE_DB, help="band around the final amplitude (%(default)g dB)")
    args = parser.parse_args(argv)
    if args.tolerance_db <= 0:
        parser.error("--tolerance-db must be positive")
    return args


def main(argv=None):
    args = parse(argv)
    record = waveform.read(cli.data_path(args.data))
    record.expect_scale("time")
    time, output = record.scale, record[OUTPUT]
    try:
        fall = settle_after(time, output, FALL, RISE, tolerance_db=args.tolerance_db)
        rise = settle_after(time, output, RISE, STOP, tolerance_db=args.tolerance_db)
    except (WindowError, SettleError) as error:
        raise type(error)(f"{record.path}: {error}") from None
    return {"settle_ns": max(fall, rise) * 1e9, "settle_fall_ns": fall * 1e9, "settle_rise_ns": rise * 1e9}


if __name__ == "__main__":
    sys.exit(cli.run(main, program="shred.envelope"))
