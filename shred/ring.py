"""RF amplitude at RFOUT 500 ns after each mode edge with no drive, from benches/ring.sp.

A stage that is stable between 50 ohm ports rings down after each edge; one with a pole in the
right half-plane grows from the edge's kick into an oscillation. The amplitude in each window is
half the peak-to-peak of RFOUT after a straight line fitted over the window is taken off, so the
slow settling of the bias does not count, and it is printed as the power of a tone of that peak
amplitude into 50 ohm.
"""

import argparse
import sys

import numpy as np

from shred import DataError, MeasureError, WindowError, cli, waveform
from shred.worst import worst

OUTPUT = "v(rfout)"
LOAD_OHM = 50.0
BONDS = {"0.5n": "05", "1.5n": "15"}
# edges end at 10.2 ns (MODE falls) and 520.2 ns (MODE rises)
EDGES = {"fall": 10.2e-9, "rise": 520.2e-9}
DELAY = 500e-9
WINDOW = 5e-9
# at the deck's 50 ps steps a 5 ns window holds about 100 points
LEAST_POINTS = 50


def window_amplitude(time, value, start, length=WINDOW):
    """Half the peak-to-peak of value from start to start + length, a fitted line taken off."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if len(time) == 0 or time[0] > start or time[-1] < start + length:
        raise WindowError(f"the window {start:.6g} s to {start + length:.6g} s lies outside the record")
    inside = (time >= start) & (time <= start + length)
    if np.count_nonzero(inside) < LEAST_POINTS:
        raise WindowError(
            f"{np.count_nonzero(inside)} points from {start:.6g} s to {start + length:.6g} s, fewer than {LEAST_POINTS}"
        )
    t = time[inside] - start
    v = value[inside]
    residual = v - np.polyval(np.polyfit(t, v, 1), t)
    return 0.5 * (residual.max() - residual.min())


def dbm(amplitude, load=LOAD_OHM):
    """Power of a tone of peak amplitude (V) into load, in dBm."""
    if not amplitude > 0:
        raise MeasureError(f"an amplitude of {amplitude:.6g} V has no power in dBm (record without any signal?)")
    return 10.0 * np.log10(amplitude**2 / (2.0 * load) / 1e-3)


def measure(records):
    """records maps each bond to (time, RFOUT)."""
    figures = {}
    for bond, tag in BONDS.items():
        time, value = records[bond]
        for edge, at in EDGES.items():
            figures[f"ring_{edge}_{tag}_dbm"] = dbm(window_amplitude(time, value, at + DELAY))
    return {"ring_dbm": worst(list(figures.values()), higher_is_worse=True), **figures}


def parse(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m shred.ring",
        description="RF amplitude at RFOUT 500 ns after each mode edge, both supply bonds, no drive.",
    )
    parser.add_argument("--prefix", default="ring", help="wrdata files PREFIX_BOND.dat (%(default)s)")
    return parser.parse_args(argv)


def main(argv=None):
    args = parse(argv)
    records = {}
    for bond in BONDS:
        record = waveform.read(cli.data_path(f"{args.prefix}_{bond}.dat"))
        record.expect_scale("time")
        records[bond] = (record.scale, record[OUTPUT])
    try:
        return measure(records)
    except WindowError as error:
        raise WindowError(f"{args.prefix}: {error}") from None


if __name__ == "__main__":
    sys.exit(cli.run(main, program="shred.ring"))
