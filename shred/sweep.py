import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from shred import CompressionError, DataError, MeasureError, SimulationError, WindowError, cli, waveform
from shred.spectrum import available_peak, dbm_from_peak, tone_peak

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "sweep.sp"
LEVELS = (-25.0, 3.0, 2.0)
FREQUENCY = 2.45e9
START = 9.5e-9
CYCLES = 49
LOAD_OHMS = 50.0
SOURCE_OHMS = 50.0
OUTPUT = "v(rfout)"
SEGMENTS = (1, 2, 3, 4, 5)
DEVICES = ("m1", "m2")

ERROR_LINE = re.compile(r"^\s*error\b.*$", re.IGNORECASE | re.MULTILINE)


def levels(start, stop, step):
    if step <= 0 or stop < start:
        raise MeasureError(f"bad levels {start:g} {stop:g} {step:g}: need start <= stop and step > 0")
    count = int(np.floor((stop - start) / step + 1e-9)) + 1
    if count < 2:
        raise MeasureError("a compression sweep needs at least two levels")
    return [round(start + index * step, 9) for index in range(count)]


def compression_interval(pin, pout, drop=1.0):
    """Index of the last level above the drop-dB point, and the fraction of the way to the next level."""
    pin = np.asarray(pin, dtype=float)
    pout = np.asarray(pout, dtype=float)
    if pin.shape != pout.shape or len(pin) < 2 or np.any(np.diff(pin) <= 0):
        raise MeasureError("a compression curve needs at least two levels in rising order")
    gain = pout - pin
    target = gain[0] - drop

    below = np.flatnonzero(gain <= target)
    if len(below) == 0:
        raise CompressionError(
            f"gain falls by only {gain[0] - gain.min():.3g} dB up to {pin[-1]:g} dBm input, "
            f"short of {drop:g} dB compression"
        )
    upper = below[0]
    lower = upper - 1
    fraction = (gain[lower] - target) / (gain[lower] - gain[upper])
    return int(lower), float(fraction)


def between(values, lower, fraction):
    """Values at the given fraction of the way from level lower to the next, along the first axis."""
    values = np.asarray(values, dtype=float)
    if not 0 <= lower < len(values) - 1:
        raise MeasureError(f"no level after index {lower} among {len(values)}")
    return values[lower] + fraction * (values[lower + 1] - values[lower])


def compression_point(pin, pout, drop=1.0):
    """Output and input power (dBm) where gain has fallen by drop dB from the lowest level."""
    lower, fraction = compression_interval(pin, pout, drop)
    return float(between(pout, lower, fraction)), float(between(pin, lower, fraction))


def least_margin(margins, lower, fraction):
    """Least over segments of Vds - Vdsat at the compression point.

    margins holds one row per level and one column per segment. Each segment is
    interpolated between the two levels that bracket the point, linearly in input
    dBm like the power, before the least is taken.
    """
    margins = np.asarray(margins, dtype=float)
    if margins.ndim != 2 or margins.shape[1] == 0:
        raise MeasureError(f"margins need one row per level and one column per segment, got shape {margins.shape}")
    if not np.all(np.isfinite(margins)):
        raise MeasureError("a margin is not a finite number")
    return float(between(margins, lower, fraction).min())


def window_least(time, value, start, stop):
    """Least of value from start to stop (s)."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise MeasureError("a margin needs matching time and value vectors of at least 2 samples")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards in the record (more than one run in one file?)")
    if not stop > start:
        raise WindowError(f"window from {start:.6g} s to {stop:.6g} s is empty")

    # allow for the 9 digits that wrdata prints
    slack = 1e-6 * (stop - start)
    if start < time[0] - slack or stop > time[-1] + slack:
        raise WindowError(
            f"window {start:.6g} s to {stop:.6g} s is not inside the record, {time[0]:.6g} s to {time[-1]:.6g} s"
        )
    inside = (time >= start - slack) & (time <= stop + slack)
    if np.count_nonzero(inside) < 2:
        raise WindowError(f"fewer than 2 samples from {start:.6g} s to {stop:.6g} s")
    return float(value[inside].min())


def deck_text(template, header, netlist, source_peak, root=ROOT, **parameters):
    """The deck from template, with the header and netlist included and each .param line given its value."""
    lines = template.replace("$ROOT", str(root)).splitlines()
    if not lines:
        raise DataError("deck template is empty")
    body = "\n".join(lines[1:])
    values = {"source_peak": f"{source_peak:.9g}", **parameters}
    for name, value in values.items():
        line = re.compile(rf"^[ \t]*\.param[ \t]+{name}[ \t]*=.*$", re.IGNORECASE | re.MULTILINE)
        body, count = line.subn(f".param {name} = {value}", body)
        if count != 1:
            raise DataError(f"deck must hold one '.param {name}' line, found {count}")
    return f'{lines[0]}\n.include "{header}"\n.include "{netlist}"\n{body}\n'


def tag(level):
    text = f"{level:+g}".replace("+", "p").replace("-", "m").replace(".", "_")
    return f"pin_{text}"


def read_template(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise DataError(f"{path}: cannot read: {error.strerror}") from None


def prepare(folder, name, text, deck_name="sweep.sp", data="sweep.dat"):
    """Write text as a deck in its own run folder under folder, with no record left from an earlier run."""
    run_folder = folder / name
    run_folder.mkdir(exist_ok=True)
    (run_folder / data).unlink(missing_ok=True)
    # ngspice looks for .spiceinit in its working folder, which is one level down here
    if (folder / ".spiceinit").is_file():
        shutil.copy(folder / ".spiceinit", run_folder / ".spiceinit")
    deck = run_folder / deck_name
    deck.write_text(text)
    return deck


def simulate(deck, data="sweep.dat"):
    """Run ngspice on deck in its folder and return the record it wrote."""
    folder = deck.parent
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck.name],
            cwd=folder,
            capture_output=True,
            text=True,
            stdin=subprocess.DEVNULL,
        )
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None

    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    error = ERROR_LINE.search(log)
    if result.returncode != 0 or error:
        detail = error.group(0).strip() if error else "no error line"
        raise SimulationError(f"{deck}: ngspice exit {result.returncode}: {detail}")
    return waveform.read(folder / data)


def simulate_all(decks, jobs, data="sweep.dat"):
    """Records of decks in order, with at most jobs ngspice runs at once."""
    # stop queued runs after the first failure
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(simulate, deck, data) for deck in decks]
        try:
            return [future.result() for future in futures]
        except MeasureError:
            pool.shutdown(cancel_futures=True)
            raise


def output_dbm(record, start=START, cycles=CYCLES, frequency=FREQUENCY):
    record.expect_scale("time")
    try:
        peak = tone_peak(record.scale, record[OUTPUT], frequency, start, cycles)
    except MeasureError as error:
        raise type(error)(f"{record.path}: {error}") from None
    return dbm_from_peak(peak, LOAD_OHMS)


def device_margins(record, start=START, cycles=CYCLES, frequency=FREQUENCY):
    """Least Vds - Vdsat of each device over the window, one value a segment."""
    record.expect_scale("time")
    stop = start + cycles / frequency
    margins = {}
    for device in DEVICES:
        try:
            margins[device] = [
                window_least(record.scale, record[f"{device}_margin_{segment}"], start, stop) for segment in SEGMENTS
            ]
        except MeasureError as error:
            raise type(error)(f"{record.path}: {error}") from None
    return margins


def environment():
    values = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        value = os.environ.get(name)
        if not value:
            raise MeasureError(f"{name} is not set")
        values[name] = Path(value).resolve()
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not values[name].is_file():
            raise DataError(f"{name}: no such file {values[name]}")
    if not values["SIGNOFF_DIR"].is_dir():
        raise DataError(f"SIGNOFF_DIR: no such folder {values['SIGNOFF_DIR']}")
    return values["SIGNOFF_HEADER"], values["SIGNOFF_NETLIST"], values["SIGNOFF_DIR"]


def parse(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m shred.sweep",
        description="Output 1 dB compression in high mode from a sweep of ngspice runs.",
    )
    parser.add_argument("--levels", type=float, nargs=3, default=LEVELS, metavar=("START", "STOP", "STEP"),
                        help=f"available input power sweep in dBm ({' '.join(f'{level:g}' for level in LEVELS)})")
    parser.add_argument("--deck", type=Path, default=DECK, help="deck template (%(default)s)")
    parser.add_argument("--start", type=float, default=START, help="window start in s (%(default)g)")
    parser.add_argument("--cycles", type=int, default=CYCLES, help="carrier periods in the window (%(default)s)")
    parser.add_argument("--jobs", type=int, default=1, choices=(1, 2), help="ngspice runs at once (%(default)s)")
    return parser.parse_args(argv)


def main(argv=None):
    args = parse(argv)
    header, netlist, folder = environment()
    template = read_template(args.deck)

    decks = []
    for level in levels(*args.levels):
        text = deck_text(template, header, netlist, available_peak(level, SOURCE_OHMS))
        decks.append((level, prepare(folder, tag(level), text)))
    records = simulate_all([deck for _, deck in decks], args.jobs)

    pin = np.array([level for level, _ in decks])
    pout = np.array([output_dbm(record, args.start, args.cycles) for record in records])
    margins = [device_margins(record, args.start, args.cycles) for record in records]
    with open(folder / "sweep.csv", "w") as table:
        table.write("pin_dbm,pout_dbm,gain_db,m1_margin_v,m2_margin_v\n")
        for p_in, p_out, level in zip(pin, pout, margins):
            table.write(f"{p_in:.6g},{p_out:.6g},{p_out - p_in:.6g},{min(level['m1']):.6g},{min(level['m2']):.6g}\n")

    lower, fraction = compression_interval(pin, pout)
    figures = {
        "p1db_dbm": float(between(pout, lower, fraction)),
        "p1db_input_dbm": float(between(pin, lower, fraction)),
        "gain_small_db": float(pout[0] - pin[0]),
    }
    for device in DEVICES:
        figures[f"{device}_margin_p1db_v"] = least_margin([level[device] for level in margins], lower, fraction)
    return figures


if __name__ == "__main__":
    sys.exit(cli.run(main, program="shred.sweep"))
