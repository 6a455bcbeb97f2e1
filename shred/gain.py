import argparse
import sys
from dataclasses import dataclass

from shred import WindowError, cli, waveform
from shred.spectrum import dbm_from_peak, tone_peak

FREQUENCY = 2.45e9
LOAD_OHMS = 50.0
OUTPUT = "v(rfout)"


@dataclass(frozen=True)
class Bench:
    data: str
    source_dbm: float
    high: float
    low: float
    cycles: int = 49


# window starts in seconds, source power as available power in dBm
BENCHES = {
    "gain": Bench(data="gain.dat", source_dbm=-25.0, high=10e-9, low=100e-9),
    "system": Bench(data="system.dat", source_dbm=-10.0, high=1.50e-6, low=1.62e-6),
}


def measure(time, output, source_dbm, high, low, cycles, frequency=FREQUENCY):
    figures = {}
    for mode, start in (("high", high), ("low", low)):
        try:
            peak = tone_peak(time, output, frequency, start, cycles)
        except WindowError as error:
            raise WindowError(f"{mode} mode: {error}") from None
        figures[f"pout_{mode}_dbm"] = dbm_from_peak(peak, LOAD_OHMS)
    gain_high = figures["pout_high_dbm"] - source_dbm
    gain_low = figures["pout_low_dbm"] - source_dbm
    return {
        "gain_high_db": gain_high,
        "gain_low_db": gain_low,
        "step_db": gain_high - gain_low,
        **figures,
    }


def parse(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m shred.gain",
        description="Power gain in high and low mode from a transient of v(rfout).",
    )
    gain, system = BENCHES["gain"], BENCHES["system"]

    def both(name):
        return f"({getattr(gain, name):g}, {getattr(system, name):g} with --system)"

    parser.add_argument("--system", action="store_true", help="use the system bench defaults")
    parser.add_argument("--data", help=f"wrdata file ({gain.data}, {system.data} with --system)")
    parser.add_argument("--source-dbm", type=float, help=f"available source power in dBm {both('source_dbm')}")
    parser.add_argument("--high", type=float, help=f"high-mode window start in s {both('high')}")
    parser.add_argument("--low", type=float, help=f"low-mode window start in s {both('low')}")
    parser.add_argument("--cycles", type=int, help=f"carrier periods in each window {both('cycles')}")
    parser.add_argument("--frequency", type=float, default=FREQUENCY, help="carrier in Hz (%(default)g)")
    args = parser.parse_args(argv)

    bench = BENCHES["system" if args.system else "gain"]
    for name in ("data", "source_dbm", "high", "low", "cycles"):
        if getattr(args, name) is None:
            setattr(args, name, getattr(bench, name))
    return args


def main(argv=None):
    args = parse(argv)
    record = waveform.read(cli.data_path(args.data))
    record.expect_scale("time")
    try:
        return measure(record.scale, record[OUTPUT], args.source_dbm, args.high, args.low, args.cycles, args.frequency)
    except WindowError as error:
        raise WindowError(f"{record.path}: {error}") from None


if __name__ == "__main__":
    sys.exit(cli.run(main, program="shred.gain"))
