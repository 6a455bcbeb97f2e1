"""Stability and gain step in a package: VSS through 0.25 nH, VDD through 0.5 nH or 1.5 nH.

Reads the four wrdata files of benches/package.sp, package_BOND_LEVEL.dat with BOND 0.5n or 1.5n
and LEVEL 1 for high mode or 0 for low, and prints for each bond the least mu from 0.1 to 10 GHz
in each mode and the S21 step at 2.45 GHz, then the least mu of all four and the step further from
the nominal 14 dB.
"""

import argparse
import sys

from shred import cli, sparam
from shred.worst import worst

BONDS = {"0.5n": "05", "1.5n": "15"}
LEVELS = {"high": "1", "low": "0"}
NOMINAL_STEP_DB = 14.0


def measure(networks, frequency=sparam.FREQUENCY):
    """networks maps (bond, mode) to a skrf.Network; every bond needs both modes."""
    figures = {}
    least = []
    steps = []
    for bond, tag in BONDS.items():
        gains = {}
        for mode in LEVELS:
            net = networks[(bond, mode)]
            value, at_frequency = sparam.least_mu(net)
            figures[f"mu_{mode}_{tag}"] = value
            figures[f"mu_{mode}_{tag}_ghz"] = at_frequency / 1e9
            least.append((value, at_frequency))
            gains[mode] = sparam.db(sparam.at(net, frequency)[1, 0])
            figures[f"s21_{mode}_{tag}_db"] = gains[mode]
        step = gains["high"] - gains["low"]
        figures[f"step_{tag}_db"] = step
        steps.append(step)

    value, at_frequency = min(least)
    summary = {
        "stability_mu": worst([value for value, _ in least], higher_is_worse=False),
        "stability_mu_ghz": at_frequency / 1e9,
        "step_db": max(steps, key=lambda step: abs(step - NOMINAL_STEP_DB)),
    }
    return {**summary, **figures}


def parse(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m shred.package",
        description="Least mu and S21 step in the package, both modes and both VDD bonds.",
    )
    parser.add_argument("--source-ac", type=float, default=1.0, help="ac magnitude of each port's source in V (1)")
    parser.add_argument("--prefix", default="package", help="wrdata files PREFIX_BOND_LEVEL.dat (%(default)s)")
    args = parser.parse_args(argv)
    if args.source_ac == 0:
        parser.error("--source-ac must not be zero")
    return args


def main(argv=None):
    args = parse(argv)
    networks = {}
    for bond in BONDS:
        for mode, level in LEVELS.items():
            path = cli.data_path(f"{args.prefix}_{bond}_{level}.dat")
            networks[(bond, mode)] = sparam.load(path, args.source_ac, f"shred_{mode}_{bond}")
    return measure(networks)


if __name__ == "__main__":
    sys.exit(cli.run(main, program="shred.package"))
