import argparse
import sys

import numpy as np
import skrf

from shred import DataError, MeasureError, cli, waveform
from shred.worst import worst

FREQUENCY = 2.45e9
Z0 = 50.0
MODES = ("high", "low")


def network(frequency, v_in, v_out, source_ac, name):
    """Two-port S-parameters of a bench that drives port 1 from source_ac volts behind Z0.

    Only port 1 is driven, so S12 and S22 are not measured and are left at zero.
    """
    s = np.zeros((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0] = 2.0 * v_in / source_ac - 1.0
    s[:, 1, 0] = 2.0 * v_out / source_ac
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=Z0, name=name)


def at(net, frequency):
    """S-parameters (2 x 2, complex) of net at one frequency, interpolated."""
    f = net.frequency.f
    if len(f) < 2 or np.any(np.diff(f) <= 0):
        raise MeasureError(f"{net.name}: needs at least two rising frequency points")
    if not f[0] <= frequency <= f[-1]:
        raise MeasureError(f"{net.name}: {frequency:.6g} Hz lies outside the sweep {f[0]:.6g} to {f[-1]:.6g} Hz")
    point = net.interpolate(skrf.Frequency.from_f([frequency], unit="hz"))
    return point.s[0]


def db(value):
    magnitude = abs(value)
    if magnitude == 0:
        raise MeasureError("zero S-parameter has no value in dB")
    return 20.0 * np.log10(magnitude)


def measure(networks, frequency=FREQUENCY):
    figures = {}
    for mode, net in networks.items():
        s = at(net, frequency)
        figures[f"s11_{mode}_db"] = db(s[0, 0])
        figures[f"s21_{mode}_db"] = db(s[1, 0])
    s11 = worst([figures[f"s11_{mode}_db"] for mode in networks], higher_is_worse=True)
    if "high" in networks and "low" in networks:
        figures["s21_step_db"] = figures["s21_high_db"] - figures["s21_low_db"]
    return {"s11_db": s11, **figures}


def load(path, source_ac, name):
    record = waveform.read(path)
    record.expect_scale("frequency")
    v_in, v_out = record["v(rfin)"], record["v(rfout)"]
    if not (np.iscomplexobj(v_in) and np.iscomplexobj(v_out)):
        raise DataError(f"{path}: v(rfin) and v(rfout) must be complex .ac vectors")
    return network(record.scale, v_in, v_out, source_ac, name)


def parse(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m shred.sparam",
        description="S11 and S21 in high and low mode from .ac node voltages.",
    )
    parser.add_argument("--source-ac", type=float, default=1.0, help="ac magnitude of the source in V (1)")
    parser.add_argument("--high-data", default="sparam_high.dat", help="high-mode wrdata file (sparam_high.dat)")
    parser.add_argument("--low-data", default="sparam_low.dat", help="low-mode wrdata file (sparam_low.dat)")
    parser.add_argument("--frequency", type=float, default=FREQUENCY, help="frequency to report in Hz (2.45e9)")
    args = parser.parse_args(argv)
    if args.source_ac == 0:
        parser.error("--source-ac must not be zero")
    return args


def main(argv=None):
    args = parse(argv)
    networks = {}
    for mode in MODES:
        path = cli.data_path(getattr(args, f"{mode}_data"))
        networks[mode] = load(path, args.source_ac, f"shred_{mode}")
    figures = measure(networks, args.frequency)

    # touchstone files go beside the data, as sparam_high.s2p and sparam_low.s2p
    for mode, net in networks.items():
        stem = cli.data_path(getattr(args, f"{mode}_data")).with_suffix("")
        try:
            net.write_touchstone(str(stem))
        except OSError as error:
            raise DataError(f"{stem}.s2p: cannot write: {error}") from None
    return figures


if __name__ == "__main__":
    sys.exit(cli.run(main, program="shred.sparam"))
