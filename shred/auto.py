import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from shred import DataError, MeasureError, WindowError, cli, model, sweep
from shred.gain import logic_level, rising_edges
from shred.spectrum import available_peak, dbm_from_peak, tone_peak

DECK = sweep.ROOT / "benches" / "auto.sp"
CALIBRATION_DECK = sweep.ROOT / "benches" / "model.sp"
DATA = "auto.dat"
CONTROLLER = Path("build/ctrl/shred_ctrl")
OUTPUT = "v(rfout)"
MODE = "v(mode_logic)"
FREQUENCY = 2.45e9
CYCLES = 49

# the detector's thresholds at RFOUT, and how far each burst lies past them
THRESHOLD_UP_DBM = -10.0
THRESHOLD_DOWN_DBM = -12.0
MARGIN_DB = 2.0


@dataclass(frozen=True)
class Run:
    """One auto run through one threshold crossing, times in s.

    The up run is in auto from the start, in low mode, and its burst lies over P_up;
    the down run starts in manual with mode_req high, enters auto at auto_start and
    its burst lies under P_dn. Each burst starts after ready and the auto hold and
    lasts until ready has risen after the change and the debounce has taken more
    than 4 samples in the new mode, so that a second change would show.
    """

    name: str
    sense: int
    mode: str
    margin_db: float
    request_level: float
    auto_initial: float
    auto_start: float = 1.5e-6
    burst_start: float = 2.3e-6
    stop_time: float = 3.15e-6

    def parameters(self):
        names = ("request_level", "auto_initial", "auto_start", "burst_start", "stop_time")
        return {name: f"{getattr(self, name):.9g}" for name in names}

    @property
    def counted_from(self):
        """MODE changes from here on are the controller's in auto."""
        return 0.0 if self.auto_initial > 0 else self.auto_start


UP = Run("up", +1, "low", THRESHOLD_UP_DBM + MARGIN_DB, request_level=0.0, auto_initial=1.8)
DOWN = Run("down", -1, "high", THRESHOLD_DOWN_DBM - MARGIN_DB, request_level=1.8, auto_initial=0.0)


def edges(time, value, threshold):
    """Rising and falling crossings of threshold, as (time, +1 or -1) in order."""
    rises = [(float(t), 1) for t in rising_edges(time, value, threshold)]
    falls = [(float(t), -1) for t in rising_edges(time, -np.asarray(value, dtype=float), -threshold)]
    return sorted(rises + falls)


def mode_changes(time, mode, run):
    """Count of MODE changes in auto, and the delay of the expected change after the burst's start.

    A change that the crossing does not explain (one before the burst, or one
    against the run's sense) still counts, so the count alone shows a limit
    cycle or a false switch.
    """
    time = np.asarray(time, dtype=float)
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise DataError("MODE needs a rising time scale of at least 2 samples")
    level = logic_level("mode", mode)
    changes = [(t, sense) for t, sense in edges(time, mode, level) if t >= run.counted_from]
    change = next((t for t, sense in changes if sense == run.sense and t >= run.burst_start), None)
    if change is None:
        word = "rises" if run.sense > 0 else "falls"
        raise WindowError(f"MODE never {word} after the {run.name} burst starts at {run.burst_start * 1e6:.4g} us")
    return {"changes": len(changes), "change_us": change * 1e6, "delay_us": (change - run.burst_start) * 1e6}


def burst_levels(time, output, change_us, run, cycles=CYCLES, frequency=FREQUENCY):
    """RFOUT power (dBm) in the last cycles before the change, and before the burst ends."""
    span = cycles / frequency
    windows = {"before": change_us * 1e-6 - span, "after": run.stop_time - span}
    figures = {}
    for name, start in windows.items():
        try:
            figures[name] = dbm_from_peak(tone_peak(time, output, frequency, start, cycles), 50.0)
        except WindowError as error:
            raise WindowError(f"{run.name} run, window {name} the change: {error}") from None
    return figures


def judge(record, run):
    """Figures of one run's record."""
    record.expect_scale("time")
    try:
        figures = mode_changes(record.scale, record[MODE], run)
        figures.update(burst_levels(record.scale, record[OUTPUT], figures["change_us"], run))
    except MeasureError as error:
        raise type(error)(f"{record.path}: {error}") from None
    return figures


def local_controller(text, root=sweep.ROOT):
    """The deck with d_cosim pointed at a link to the compiled controller in the run folder.

    ngspice lower-cases the path that sim_args gives, so an absolute path with capitals
    would name a file that is not there.
    """
    path = f'sim_args=["{root / CONTROLLER}"]'
    if text.count(path) != 1:
        raise DataError(f"deck must give the controller once as {path}")
    return text.replace(path, f'sim_args=["./{CONTROLLER.name}"]')


def link_controller(run_folder, root=sweep.ROOT):
    """A link to the compiled controller (make ctrl) in run_folder."""
    target = root / CONTROLLER
    if not target.is_file():
        raise DataError(f"{target}: no compiled controller (make ctrl)")
    link = run_folder / CONTROLLER.name
    link.unlink(missing_ok=True)
    link.symlink_to(target)


def crossing(run, calibration, template, header, netlist, folder):
    """Calibrate the burst level in the run's starting mode, then run it; its figures."""
    # the available input that puts RFOUT margin_db past the threshold, from one tone run in that mode
    guess = run.margin_db - (12.0 if run.mode == "high" else 0.0)
    (point,) = calibration.run([(run.mode, guess)])
    target = run.margin_db - point.gain_db
    text = local_controller(sweep.deck_text(template, header, netlist, available_peak(target, sweep.SOURCE_OHMS), **run.parameters()))
    deck = sweep.prepare(folder, run.name, text, "auto.sp", DATA)
    link_controller(deck.parent)
    figures = judge(sweep.simulate(deck, DATA), run)
    figures["input_dbm"] = target
    figures["gain_calibration_db"] = point.gain_db
    return figures


def parse(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m shred.auto",
        description="Auto mode through shred_ctrl: a burst past each of the detector's thresholds, "
        "one run each, MODE changes counted.",
    )
    parser.add_argument("--deck", type=Path, default=DECK, help="deck template (%(default)s)")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2), help="ngspice runs at once (%(default)s)")
    return parser.parse_args(argv)


def main(argv=None):
    args = parse(argv)
    header, netlist, folder = sweep.environment()
    template = sweep.read_template(args.deck)

    # with the detector on, because its biased sensing gate loads RFOUT more than an idle one
    calibration = model.Bench(sweep.read_template(CALIBRATION_DECK), header, netlist, folder, 1,
                              model.START, model.CYCLES, (("detector_level", "{vdd}"),))
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(crossing, run, calibration, template, header, netlist, folder) for run in (UP, DOWN)]
        up, down = [future.result() for future in futures]

    return {
        "changes": up["changes"] + down["changes"],
        "delay_up_us": up["delay_us"],
        "delay_down_us": down["delay_us"],
        "delay_us": max(up["delay_us"], down["delay_us"]),
        "mode_rise_us": up["change_us"],
        "mode_fall_us": down["change_us"],
        "above_dbm": up["before"],
        "first_high_dbm": up["after"],
        "second_dbm": down["before"],
        "second_low_dbm": down["after"],
        "input_above_dbm": up["input_dbm"],
        "input_second_dbm": down["input_dbm"],
        "gain_low_calibration_db": up["gain_calibration_db"],
        "gain_high_calibration_db": down["gain_calibration_db"],
    }


if __name__ == "__main__":
    sys.exit(cli.run(main, program="shred.auto"))
