import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from shred import DataError, MeasureError, cli, sweep, waveform
from shred.gain import rising_edges
from shred.model import supply_voltage
from shred.spectrum import dbm_from_peak, tone_peak, window_mean
from shred.worst import worst

DECK = sweep.ROOT / "benches" / "detect.sp"
FREQUENCY = 2.45e9
LOAD_OHMS = 50.0
STEPS = 8
PROBE_NS = 90.0
RESOLUTION_DB = 0.05

# -10 dBm into 50 ohm; the bench's bisection ranges are in dB about this peak
REFERENCE_PEAK = math.sqrt(2.0 * LOAD_OHMS * 1e-3 * 10.0 ** (-10.0 / 10.0))

# times from the deck, in seconds
DECIDE = 2e-9
STEP_TIME = 160e-9
EDGE_TIME = 20e-9
TONE_CYCLES = 40
CURRENT_WINDOW = 100e-9

DATA = "idle_low.dat"
RECORDS = ("idle_low", "idle_high", "off", "rise", "fall", "burst", "enable", "enable_idle")


@dataclass(frozen=True)
class Probe:
    power_dbm: float
    high: bool


def tone_dbm(record):
    """Power (dBm) into 50 ohm of the carrier at RFOUT over the last cycles of the record."""
    record.expect_scale("time")
    time = record.scale
    start = time[-1] - TONE_CYCLES / FREQUENCY
    try:
        peak = tone_peak(time, record["v(rfout)"], FREQUENCY, start, TONE_CYCLES)
    except MeasureError as error:
        raise type(error)(f"{record.path}: {error}") from None
    return dbm_from_peak(peak, LOAD_OHMS)


def final_level(record, half, window=DECIDE):
    """Whether DET is high, from its time average over the last window of the record.

    The deck decides each probe from the same average (meas avg), so the two must
    agree where DET is still moving at the end of a probe.
    """
    time = np.asarray(record.scale, dtype=float)
    det = np.asarray(record["v(det)"], dtype=float)
    start = time[-1] - window
    inside = time > start
    if np.count_nonzero(inside) < 2:
        raise DataError(f"{record.path}: fewer than 2 samples in the last {window * 1e9:g} ns")
    span = np.concatenate(([start], time[inside]))
    value = np.concatenate(([np.interp(start, time, det)], det[inside]))
    return bool(np.trapezoid(value, span) / window > half)


def threshold(probes, resolution=RESOLUTION_DB):
    """Power (dBm) halfway between the highest probe with DET low and the lowest with DET high."""
    low = [probe.power_dbm for probe in probes if not probe.high]
    high = [probe.power_dbm for probe in probes if probe.high]
    if not low or not high:
        levels = ", ".join(f"{probe.power_dbm:.3f}" for probe in sorted(probes, key=lambda probe: probe.power_dbm))
        state = "high" if high else "low"
        raise MeasureError(f"DET is {state} at every probe ({levels} dBm), so the threshold is outside the search")
    below, above = max(low), min(high)
    if below > above:
        raise MeasureError(f"DET is high at {above:.3f} dBm but low at {below:.3f} dBm, so it is not monotone in power")
    if above - below > resolution + 1e-9:
        raise MeasureError(f"search ended {above - below:.3f} dB wide, more than the {resolution:g} dB resolution")
    return 0.5 * (below + above)


def probe_paths(folder, name):
    """Records of a search in the order the deck ran them, which must be numbered from 0 without a gap."""
    pattern = re.compile(rf"{re.escape(name)}_(\d+)\.dat")
    indices = sorted(int(match.group(1)) for path in Path(folder).iterdir()
                     if (match := pattern.fullmatch(path.name)))
    if not indices:
        raise DataError(f"{folder}: no record of the {name} search (ngspice writes none if v(xdut.rd) or v(xdut.sd) is missing)")
    if indices != list(range(len(indices))):
        raise DataError(f"{folder}: the {name} search's records are not numbered 0 to {len(indices) - 1}")
    return [Path(folder) / f"{name}_{index}.dat" for index in indices]


def search(folder, name, half):
    probes = []
    for path in probe_paths(folder, name):
        record = waveform.read(path)
        probes.append(Probe(tone_dbm(record), final_level(record, half)))
    try:
        return threshold(probes)
    except MeasureError as error:
        raise type(error)(f"{name} search: {error}") from None


def edge_after(record, start, half, rising=True):
    """Time (s) from start to the first crossing of half by DET in the given direction."""
    record.expect_scale("time")
    time = record.scale
    det = np.asarray(record["v(det)"], dtype=float)
    before = time < start
    if np.any(before) and np.any(det[before] > half) == rising:
        state = "high" if rising else "low"
        raise MeasureError(f"{record.path}: DET is already {state} before {start * 1e9:g} ns")
    sign = 1.0 if rising else -1.0
    edges = [edge for edge in rising_edges(time, sign * det, sign * half) if edge >= start]
    if not edges:
        direction = "rise" if rising else "fall"
        raise MeasureError(f"{record.path}: DET does not {direction} within {(time[-1] - start) * 1e9:g} ns")
    return edges[0] - start


def settled_low(record, start, half):
    """Time (s) from start after which DET stays low, 0 when it never rises."""
    record.expect_scale("time")
    time = record.scale
    det = np.asarray(record["v(det)"], dtype=float)
    if det[-1] > half:
        raise MeasureError(f"{record.path}: DET is high at the end of the record")
    falls = [edge for edge in rising_edges(time, -det, -half) if edge >= start]
    return max(falls[-1] - start, 0.0) if falls else 0.0


def supply_current(record):
    """Mean current (A) into the detector's VDD and IDET over the last window of the record."""
    record.expect_scale("time")
    time = record.scale
    total = np.asarray(record["i(vsupply)"], dtype=float) + np.asarray(record["i(videt)"], dtype=float)
    inside = time >= time[-1] - CURRENT_WINDOW
    if np.count_nonzero(inside) < 2:
        raise DataError(f"{record.path}: fewer than 2 samples in the last {CURRENT_WINDOW * 1e9:g} ns")
    return float(total[inside].mean())


def tap_capacitance(record):
    """Capacitance (F) that the tap shows at RFOUT, from the carrier's current and voltage."""
    record.expect_scale("time")
    time = record.scale
    start = time[-1] - TONE_CYCLES / FREQUENCY
    voltage = tone_peak(time, record["v(rfout)"], FREQUENCY, start, TONE_CYCLES)
    current = tone_peak(time, record["i(vtap)"], FREQUENCY, start, TONE_CYCLES)
    if not voltage > 0:
        raise MeasureError(f"{record.path}: no carrier at RFOUT")
    return current / (2.0 * math.pi * FREQUENCY * voltage)


def measure(folder, half):
    records = {name: waveform.read(folder / f"{name}.dat") for name in RECORDS}
    up = search(folder, "up", half)
    down = search(folder, "down", half)
    idle = [final_level(records[name], half) for name in ("idle_low", "idle_high")]
    return {
        "up_dbm": up,
        "down_dbm": down,
        "hyst_db": up - down,
        "det_idle": worst([float(level) for level in idle], higher_is_worse=True),
        "idd_on_ua": 1e6 * worst([supply_current(records[name]) for name in ("idle_low", "idle_high")],
                                 higher_is_worse=True),
        "idd_off_ua": 1e6 * supply_current(records["off"]),
        "rise_ns": 1e9 * edge_after(records["rise"], STEP_TIME, half),
        "fall_ns": 1e9 * edge_after(records["fall"], STEP_TIME, half, rising=False),
        "burst_ns": 1e9 * edge_after(records["burst"], EDGE_TIME, half),
        "enable_ns": 1e9 * edge_after(records["enable"], EDGE_TIME, half),
        "enable_idle_ns": 1e9 * settled_low(records["enable_idle"], EDGE_TIME, half),
        "tap_ff": 1e15 * tap_capacitance(waveform.read(folder / "up_0.dat")),
    }


def with_includes(text, files, root=sweep.ROOT):
    """The deck text with an .include of each circuit file after its netlist's."""
    if not files:
        return text
    title, header, netlist, body = text.split("\n", 3)
    lines = []
    for name in files:
        path = Path(name) if Path(name).is_absolute() else Path(root) / name
        if not path.is_file():
            raise DataError(f"{name}: no such circuit file")
        lines.append(f'.include "{path}"')
    return "\n".join([title, header, netlist, *lines, body])


def parse(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m shred.detect",
        description="Detector thresholds by bisection in one ngspice run, with its step response, enable and current.",
    )
    parser.add_argument("--steps", type=int, default=STEPS, help="a search grid of 2^STEPS cells (%(default)s)")
    parser.add_argument("--probe-ns", type=float, default=PROBE_NS, help="length of a probe in ns (%(default)g)")
    parser.add_argument("--deck", type=Path, default=DECK, help="deck template (%(default)s)")
    parser.add_argument("--include", action="append", default=[], metavar="FILE",
                        help="circuit file that the netlist lacks, from the project's root (repeatable)")
    return parser.parse_args(argv)


def main(argv=None):
    args = parse(argv)
    if args.steps < 1 or not args.probe_ns > 0:
        raise MeasureError("a search needs at least one step and a probe longer than 0 ns")
    header, netlist, folder = sweep.environment()
    half = 0.5 * supply_voltage()

    # a reference current set with signoff's --at reaches a command bench only through its environment
    current = {}
    if os.environ.get("SIGNOFF_IREF_CURRENT"):
        current["iref_current"] = os.environ["SIGNOFF_IREF_CURRENT"]
    text = sweep.deck_text(
        sweep.read_template(args.deck), header, netlist, REFERENCE_PEAK,
        search_steps=str(args.steps), probe_time=f"{args.probe_ns:g}n", **current,
    )
    text = with_includes(text, args.include)
    run_folder = folder / "detect"
    if run_folder.is_dir():
        for stale in run_folder.glob("*.dat"):
            stale.unlink()
    deck = sweep.prepare(folder, "detect", text, "detect.sp", DATA)
    sweep.simulate(deck, DATA)
    return measure(run_folder, half)


if __name__ == "__main__":
    sys.exit(cli.run(main, program="shred.detect"))
