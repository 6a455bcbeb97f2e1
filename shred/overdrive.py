import argparse
import csv
import itertools
import sys
from dataclasses import dataclass

import numpy as np

from shred import DataError, WindowError, cli, waveform

FREQUENCY = 2.45e9
LOADS = ("matched", "vswr0", "vswr90", "vswr180", "vswr270")
TERMINALS = ("gate", "drain", "source", "body")

# the kit's limits in V, each over a set of terminal pairs
THIN_OXIDE = ((1.98, tuple(itertools.combinations(TERMINALS, 2))),)
THICK_OXIDE = (
    (5.5, (("gate", "source"), ("gate", "drain"), ("gate", "body"))),
    (10.5, (("drain", "source"), ("drain", "body"))),
)
LIMITS = {
    "nfet_01v8": THIN_OXIDE,
    "nfet_01v8_lvt": THIN_OXIDE,
    "pfet_01v8": THIN_OXIDE,
    "pfet_01v8_lvt": THIN_OXIDE,
    "nfet_g5v0d10v5": THICK_OXIDE,
    "pfet_g5v0d10v5": THICK_OXIDE,
}

VSS = "vss"
VDD = "vdd"


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    gate: str
    drain: str
    source: str
    body: str

    def net(self, terminal):
        return getattr(self, terminal)


@dataclass(frozen=True)
class Margin:
    device: str
    pair: tuple
    limit: float
    peak: float
    load: str = ""

    @property
    def value(self):
        return self.limit - self.peak

    def describe(self):
        first, second = self.pair
        return f"{self.device} {first} to {second} at load {self.load}: {self.peak:.4g} V of {self.limit:.4g} V"


def segment(number):
    gate = f"xdut.xcore.g{number}"
    drain = f"xdut.xcore.xarray.d{number}"
    source = f"xdut.xcore.s{number}"
    bias = f"xdut.xcore.b{number}"

    # segment 1's switch is a dummy with its gate on VSS
    switch_gate = VSS if number == 1 else "xdut.xcore.sw"
    return [
        Device(f"m1_{number}", "nfet_01v8", gate=gate, drain=drain, source=source, body=VSS),
        Device(f"m2_{number}", "nfet_g5v0d10v5", gate="xdut.xcore.casc", drain="xdut.xcore.out", source=drain, body=VSS),
        Device(f"m3_{number}", "nfet_01v8", gate=switch_gate, drain=bias, source=VSS, body=VSS),
    ]


# every net named here must also be saved by benches/overdrive.sp
DETECTOR = [
    Device("detector_sense", "nfet_g5v0d10v5", gate="xdut.xcore.xdetect.sg", drain="xdut.xcore.xdetect.sd",
           source=VSS, body=VSS),
]
DEVICES = [device for number in range(1, 6) for device in segment(number)] + DETECTOR


def window(time, start, cycles, frequency=FREQUENCY):
    """Mask of the record's points over cycles carrier periods from start.

    Fewer than 16 points a period would miss the peaks, so such a record is refused.
    """
    stop = start + cycles / frequency
    if time[0] > start:
        raise WindowError(f"window starts at {start:.6g} s, before the record starts at {time[0]:.6g} s")
    if time[-1] < stop * (1 - 1e-9):
        raise WindowError(f"window ends at {stop:.6g} s, after the record ends at {time[-1]:.6g} s")
    inside = (time >= start) & (time <= stop * (1 + 1e-9))
    if np.count_nonzero(inside) < 16 * cycles:
        raise WindowError(f"only {np.count_nonzero(inside)} points from {start:.6g} s to {stop:.6g} s")
    return inside


def device_margins(voltage, device, load=""):
    """Margin of each terminal pair of a device, from voltage(net), an array over the window."""
    try:
        rules = LIMITS[device.model]
    except KeyError:
        raise DataError(f"{device.name}: no voltage limits for model {device.model}") from None
    margins = []
    for limit, pairs in rules:
        for pair in pairs:
            first, second = (voltage(device.net(terminal)) for terminal in pair)
            margins.append(Margin(device.name, pair, limit, float(np.max(np.abs(first - second))), load))
    return margins


def load_margins(record, start, cycles, devices=DEVICES, load=""):
    """Every device's margins over the window of one record, and the record's VDD peak."""
    record.expect_scale("time")
    inside = window(record.scale, start, cycles)

    def voltage(net):
        return record[net][inside]

    margins = [margin for device in devices for margin in device_margins(voltage, device, load)]
    return margins, float(np.max(voltage(VDD)))


def measure(records, start, cycles, devices=DEVICES):
    figures = {}
    every = []
    vdd_peaks = []
    for load, record in records.items():
        margins, vdd_peak = load_margins(record, start, cycles, devices, load)
        least = min(margins, key=lambda margin: margin.value)
        figures[f"overdrive_margin_{load}_v"] = least.value
        every += margins
        vdd_peaks.append(vdd_peak)
    least = min(every, key=lambda margin: margin.value)
    figures = {"overdrive_margin_v": least.value, **figures, "vdd_peak_v": max(vdd_peaks)}
    return figures, least, every


def write_table(path, margins):
    try:
        with open(path, "w", newline="") as handle:
            table = csv.writer(handle)
            table.writerow(["load", "device", "pair", "limit_v", "peak_v", "margin_v"])
            for margin in sorted(margins, key=lambda margin: margin.value):
                pair = "-".join(margin.pair)
                table.writerow([margin.load, margin.device, pair, margin.limit, f"{margin.peak:.5f}", f"{margin.value:.5f}"])
    except OSError as error:
        raise DataError(f"{path}: cannot write: {error}") from None


def parse(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m shred.overdrive",
        description="Least margin to the kit's voltage limits under overdrive, over every load.",
    )
    parser.add_argument("--start", type=float, default=30e-9, help="window start in s (30e-9)")
    parser.add_argument("--cycles", type=int, default=4, help="carrier cycles in the window (4)")
    parser.add_argument("--prefix", default="overdrive", help="data files are PREFIX_LOAD.dat (overdrive)")
    args = parser.parse_args(argv)
    if args.cycles < 1:
        parser.error("--cycles must be at least 1")
    return args


def main(argv=None):
    args = parse(argv)
    records = {load: waveform.read(cli.data_path(f"{args.prefix}_{load}.dat")) for load in LOADS}
    figures, least, every = measure(records, args.start, args.cycles)
    write_table(cli.data_path(f"{args.prefix}_margins.csv"), every)
    print(f"least margin: {least.describe()}")
    return figures


if __name__ == "__main__":
    sys.exit(cli.run(main, program="shred.overdrive"))
