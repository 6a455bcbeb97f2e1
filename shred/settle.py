import argparse
import re
import sys

import numpy as np

from shred import DataError, SettleError, cli, waveform

TAIL = 0.2


def clean_name(vector):
    name = vector.lower()
    match = re.fullmatch(r"v\((.+)\)", name)
    if match:
        name = match.group(1)
    return re.sub(r"[^a-z0-9]+", "_", name).strip("_")


def settle_time(time, value, tolerance, name="node"):
    """Time at which value enters the band of tolerance (relative) around its last sample for good."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value)
    if np.iscomplexobj(value):
        raise DataError(f"{name}: settling needs a real transient vector")
    if len(time) < 2 or time[-1] <= time[0]:
        raise DataError(f"{name}: record too short to judge settling")
    final = value[-1]
    band = tolerance * abs(final)
    if band == 0:
        raise SettleError(f"{name} ends at 0 V, where a relative band is empty")

    deviation = value - final
    outside = np.flatnonzero(np.abs(deviation) > band)
    if len(outside) == 0:
        return float(time[0])

    # interpolate the last exit from the band between the two samples around it
    last = outside[-1]
    target = np.copysign(band, deviation[last])
    fraction = (deviation[last] - target) / (deviation[last] - deviation[last + 1])
    settled = time[last] + fraction * (time[last + 1] - time[last])

    tail_start = time[-1] - TAIL * (time[-1] - time[0])
    if time[last] >= tail_start:
        raise SettleError(
            f"{name} has not settled: {value[last]:.6g} V at {time[last]:.6g} s is outside "
            f"{tolerance:g} of its final {final:.6g} V within the last {TAIL:.0%} of the record"
        )
    return float(settled)


def measure(record, tolerance, t0):
    record.expect_scale("time")
    if not record.vectors:
        raise DataError(f"{record.path}: no node voltages")
    figures = {}
    for vector, value in record.vectors.items():
        name = clean_name(vector)
        key = f"settle_{name}_us"
        if not name or key in figures:
            raise DataError(f"{record.path}: vector {vector} has no clean name of its own")
        figures[key] = (settle_time(record.scale, value, tolerance, vector) - t0) * 1e6
    return {"settle_us": max(figures.values()), **figures}


def parse(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m shred.settle",
        description="Settling time of every node in a startup transient.",
    )
    parser.add_argument("--data", default="startup.dat", help="wrdata file (startup.dat)")
    parser.add_argument("--tolerance", type=float, default=0.01, help="band around the final value, relative (0.01)")
    parser.add_argument("--t0", type=float, default=0.0, help="time in s that settling is counted from (0)")
    args = parser.parse_args(argv)
    if args.tolerance <= 0:
        parser.error("--tolerance must be positive")
    return args


def main(argv=None):
    args = parse(argv)
    return measure(waveform.read(cli.data_path(args.data)), args.tolerance, args.t0)


if __name__ == "__main__":
    sys.exit(cli.run(main, program="shred.settle"))
