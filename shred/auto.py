import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from shred import DataError, MeasureError, WindowError, cli, model, sweep, waveform
from shred.gain import logic_level, rising_edges
from shred.spectrum import available_peak, dbm_from_peak, tone_peak

DECK = sweep.ROOT / "benches" / "auto.sp"
CALIBRATION_DECK = sweep.ROOT / "benches" / "model.sp"
DATA = "auto.dat"
OUTPUT = "v(rfout)"
MODE = "v(mode_logic)"
FREQUENCY = 2.45e9
CYCLES = 49

# the detector's thresholds at RFOUT, and how far each burst lies past them
THRESHOLD_UP_DBM = -10.0
THRESHOLD_DOWN_DBM = -12.0
MARGIN_DB = 2.0


@dataclass(frozen=True)
class Sequence:
    """Times (s) of the auto run: the first burst starts over P_up in low mode, the second under P_dn in high mode.

    Each burst lasts until ready has risen after its change and the debounce has taken
    more than 4 samples in the new mode, so that a second change would show.
    """

    first_start: float = 2.3e-6
    first_stop: float = 3.15e-6
    second_start: float = 3.35e-6
    stop_time: float = 4.2e-6

    def parameters(self):
        return {name: f"{getattr(self, name):.9g}" for name in self.__dataclass_fields__}


def edges(time, value, threshold):
    """Rising and falling crossings of threshold, as (time, +1 or -1) in order."""
    rises = [(float(t), 1) for t in rising_edges(time, value, threshold)]
    falls = [(float(t), -1) for t in rising_edges(time, -np.asarray(value, dtype=float), -threshold)]
    return sorted(rises + falls)


def mode_changes(time, mode, sequence):
    """Count of MODE changes after reset, and the delay of the rise after the first burst's start and of the fall
    after the second burst's start.

    A change that the crossings do not explain (a fall in the first burst, a rise
    in the second, or a change before the first burst) still counts, so the count
    alone shows a limit cycle or a false switch.
    """
    time = np.asarray(time, dtype=float)
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise DataError("MODE needs a rising time scale of at least 2 samples")
    level = logic_level("mode", mode)
    changes = edges(time, mode, level)

    rise = next((t for t, sense in changes if sense > 0 and sequence.first_start <= t < sequence.second_start), None)
    fall = next((t for t, sense in changes if sense < 0 and t >= sequence.second_start), None)
    if rise is None:
        raise WindowError(f"MODE never rises after the first burst starts over P_up at {sequence.first_start * 1e6:.4g} us")
    if fall is None:
        raise WindowError(f"MODE never falls after the second burst starts at {sequence.second_start * 1e6:.4g} us")
    return {
        "changes": len(changes),
        "delay_up_us": (rise - sequence.first_start) * 1e6,
        "delay_down_us": (fall - sequence.second_start) * 1e6,
        "delay_us": max(rise - sequence.first_start, fall - sequence.second_start) * 1e6,
        "mode_rise_us": rise * 1e6,
        "mode_fall_us": fall * 1e6,
    }


def burst_levels(time, output, mode, sequence, cycles=CYCLES, frequency=FREQUENCY):
    """RFOUT power (dBm) in the last cycles before each change, and before each burst ends."""
    span = cycles / frequency
    level = logic_level("mode", mode)
    changes = edges(time, mode, level)
    rise = next(t for t, sense in changes if sense > 0 and t >= sequence.first_start)
    fall = next(t for t, sense in changes if sense < 0 and t >= sequence.second_start)
    windows = {
        "above_dbm": rise - span,
        "first_high_dbm": sequence.first_stop - span,
        "second_dbm": fall - span,
        "second_low_dbm": sequence.stop_time - span,
    }
    figures = {}
    for name, start in windows.items():
        try:
            figures[name] = dbm_from_peak(tone_peak(time, output, frequency, start, cycles), 50.0)
        except WindowError as error:
            raise WindowError(f"{name[:-4]} window: {error}") from None
    return figures


def calibrate(bench):
    """Available input power for each burst level, from one tone run in each mode near its level."""
    guesses = [("low", THRESHOLD_UP_DBM + MARGIN_DB), ("high", THRESHOLD_DOWN_DBM - MARGIN_DB - 12.0)]
    points = bench.run(guesses)
    low, high = points
    targets = {
        "above": THRESHOLD_UP_DBM + MARGIN_DB - low.gain_db,
        "second": THRESHOLD_DOWN_DBM - MARGIN_DB - high.gain_db,
    }
    return targets, points


def parse(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m shred.auto",
        description="Auto mode through shred_ctrl: two bursts past the detector's thresholds, MODE changes counted.",
    )
    parser.add_argument("--deck", type=Path, default=DECK, help="deck template (%(default)s)")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2), help="ngspice runs at once (%(default)s)")
    return parser.parse_args(argv)


def main(argv=None):
    args = parse(argv)
    header, netlist, folder = sweep.environment()
    sequence = Sequence()

    # burst levels
    # with the detector on, because its biased sensing gate loads RFOUT more than an idle one
    calibration = model.Bench(sweep.read_template(CALIBRATION_DECK), header, netlist, folder, args.jobs,
                              sweep.START, sweep.CYCLES, (("detector_level", "{vdd}"),))
    targets, points = calibrate(calibration)

    # auto run
    text = sweep.deck_text(
        sweep.read_template(args.deck), header, netlist, available_peak(targets["second"], sweep.SOURCE_OHMS),
        above_peak=f"{available_peak(targets['above'], sweep.SOURCE_OHMS):.9g}",
        **sequence.parameters(),
    )
    deck = sweep.prepare(folder, "auto", text, "auto.sp", DATA)
    record = sweep.simulate(deck, DATA)
    record.expect_scale("time")
    try:
        figures = mode_changes(record.scale, record[MODE], sequence)
        figures.update(burst_levels(record.scale, record[OUTPUT], record[MODE], sequence))
    except MeasureError as error:
        raise type(error)(f"{record.path}: {error}") from None
    figures.update({f"input_{name}_dbm": value for name, value in targets.items()})
    figures["gain_low_calibration_db"] = points[0].gain_db
    figures["gain_high_calibration_db"] = points[1].gain_db
    return figures


if __name__ == "__main__":
    sys.exit(cli.run(main, program="shred.auto"))
