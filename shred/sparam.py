import argparse
import sys

import numpy as np
import skrf

from shred import DataError, MeasureError, cli, waveform
from shred.worst import worst

FREQUENCY = 2.45e9
BAND_EDGES = {"2400": 2.400e9, "2483": 2.4835e9}
STABILITY_BAND = (0.1e9, 10e9)
Z0 = 50.0
MODES = ("high", "low")


def network(frequency, forward, reverse, source_ac, name):
    """Two-port S-parameters from the node voltages of two drives, each from source_ac volts behind Z0.

    forward is (v_in, v_out) with port 1 driven and port 2 terminated in Z0, and reverse is the same
    pair with port 2 driven and port 1 terminated.
    """
    v_in, v_out = forward
    v_in_reverse, v_out_reverse = reverse
    s = np.empty((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0] = 2.0 * v_in / source_ac - 1.0
    s[:, 1, 0] = 2.0 * v_out / source_ac
    s[:, 0, 1] = 2.0 * v_in_reverse / source_ac
    s[:, 1, 1] = 2.0 * v_out_reverse / source_ac - 1.0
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


def mu(s):
    """Edwards-Sinsky stability factor of S-parameters shaped (..., 2, 2).

    mu > 1 is necessary and sufficient for unconditional stability. A unilateral network with
    a perfect output match has a zero denominator and gets infinity.
    """
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    delta = s11 * s22 - s12 * s21
    denominator = np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21)
    with np.errstate(divide="ignore"):
        return np.where(denominator > 0, (1.0 - np.abs(s11) ** 2) / denominator, np.inf)


def least_mu(net, band=STABILITY_BAND):
    """Least mu over band, at the sweep's own points, and the frequency where it occurs."""
    f = net.frequency.f
    low, high = band
    if f[0] > low * (1 + 1e-9) or f[-1] < high * (1 - 1e-9):
        raise MeasureError(
            f"{net.name}: the sweep {f[0]:.6g} to {f[-1]:.6g} Hz does not cover the stability band "
            f"{low:.6g} to {high:.6g} Hz"
        )
    inside = (f >= low * (1 - 1e-9)) & (f <= high * (1 + 1e-9))
    values = mu(net.s[inside])
    if np.any(np.isnan(values)):
        raise MeasureError(f"{net.name}: mu is NaN somewhere in the band")
    index = int(np.argmin(values))
    return float(values[index]), float(f[inside][index])


def measure(networks, frequency=FREQUENCY):
    figures = {}
    for mode, net in networks.items():
        s = at(net, frequency)
        figures[f"s11_{mode}_db"] = db(s[0, 0])
        figures[f"s21_{mode}_db"] = db(s[1, 0])
        figures[f"s22_{mode}_db"] = db(s[1, 1])
        figures[f"s12_{mode}_db"] = db(s[0, 1])
        for edge, edge_frequency in BAND_EDGES.items():
            figures[f"s21_{mode}_{edge}_db"] = db(at(net, edge_frequency)[1, 0])

    # worse mode of each
    summary = {}
    for name in ("s11", "s22", "s12"):
        summary[f"{name}_db"] = worst([figures[f"{name}_{mode}_db"] for mode in networks], higher_is_worse=True)

    if "high" in networks and "low" in networks:
        figures["s21_step_db"] = figures["s21_high_db"] - figures["s21_low_db"]
        for edge in BAND_EDGES:
            figures[f"s21_step_{edge}_db"] = figures[f"s21_high_{edge}_db"] - figures[f"s21_low_{edge}_db"]

    # stability
    least = {mode: least_mu(net) for mode, net in networks.items()}
    for mode, (value, _) in least.items():
        figures[f"stability_mu_{mode}"] = value
    worse = min(least, key=lambda mode: least[mode][0])
    summary["stability_mu"] = worst([value for value, _ in least.values()], higher_is_worse=False)
    summary["stability_mu_frequency_ghz"] = least[worse][1] / 1e9
    return {**summary, **figures}


def load(path, source_ac, name):
    record = waveform.read(path)
    record.expect_scale("frequency")
    forward = (record["v(rfin)"], record["v(rfout)"])
    reverse = (record["rfin_reverse"], record["rfout_reverse"])
    if not all(np.iscomplexobj(vector) for vector in forward + reverse):
        raise DataError(f"{path}: v(rfin), v(rfout), rfin_reverse and rfout_reverse must be complex .ac vectors")
    return network(record.scale, forward, reverse, source_ac, name)


def parse(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m shred.sparam",
        description="S-parameters, band edges and stability factor in high and low mode from .ac node voltages.",
    )
    parser.add_argument("--source-ac", type=float, default=1.0, help="ac magnitude of each port's source in V (1)")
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
