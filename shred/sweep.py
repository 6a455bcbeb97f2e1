import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from shred import CompressionError, DataError, MeasureError, SimulationError, cli, waveform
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

PARAMETER = re.compile(r"^[ \t]*\.param[ \t]+source_peak[ \t]*=.*$", re.IGNORECASE | re.MULTILINE)
ERROR_LINE = re.compile(r"^\s*error\b.*$", re.IGNORECASE | re.MULTILINE)


def levels(start, stop, step):
    if step <= 0 or stop < start:
        raise MeasureError(f"bad levels {start:g} {stop:g} {step:g}: need start <= stop and step > 0")
    count = int(np.floor((stop - start) / step + 1e-9)) + 1
    if count < 2:
        raise MeasureError("a compression sweep needs at least two levels")
    return [round(start + index * step, 9) for index in range(count)]


def compression_point(pin, pout, drop=1.0):
    """Output and input power (dBm) where gain has fallen by drop dB from the lowest level."""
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
    p_in = pin[lower] + fraction * (pin[upper] - pin[lower])
    p_out = pout[lower] + fraction * (pout[upper] - pout[lower])
    return float(p_out), float(p_in)


def deck_text(template, header, netlist, source_peak, root=ROOT):
    lines = template.replace("$ROOT", str(root)).splitlines()
    if not lines:
        raise DataError("sweep deck is empty")
    body = "\n".join(lines[1:])
    body, count = PARAMETER.subn(f".param source_peak = {source_peak:.9g}", body)
    if count != 1:
        raise DataError(f"sweep deck must hold one '.param source_peak' line, found {count}")
    return f'{lines[0]}\n.include "{header}"\n.include "{netlist}"\n{body}\n'


def tag(level):
    text = f"{level:+g}".replace("+", "p").replace("-", "m").replace(".", "_")
    return f"pin_{text}"


def simulate(deck):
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
    return waveform.read(folder / "sweep.dat")


def output_dbm(record, start=START, cycles=CYCLES, frequency=FREQUENCY):
    record.expect_scale("time")
    try:
        peak = tone_peak(record.scale, record[OUTPUT], frequency, start, cycles)
    except MeasureError as error:
        raise type(error)(f"{record.path}: {error}") from None
    return dbm_from_peak(peak, LOAD_OHMS)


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
    try:
        template = args.deck.read_text()
    except OSError as error:
        raise DataError(f"{args.deck}: cannot read: {error.strerror}") from None

    decks = []
    for level in levels(*args.levels):
        run_folder = folder / tag(level)
        run_folder.mkdir(exist_ok=True)
        (run_folder / "sweep.dat").unlink(missing_ok=True)
        # ngspice looks for .spiceinit in its working folder, which is one level down here
        if (folder / ".spiceinit").is_file():
            shutil.copy(folder / ".spiceinit", run_folder / ".spiceinit")
        deck = run_folder / "sweep.sp"
        deck.write_text(deck_text(template, header, netlist, available_peak(level, SOURCE_OHMS)))
        decks.append((level, deck))

    # stop queued runs after the first failure
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(simulate, deck) for _, deck in decks]
        try:
            records = [future.result() for future in futures]
        except MeasureError:
            pool.shutdown(cancel_futures=True)
            raise

    pin = np.array([level for level, _ in decks])
    pout = np.array([output_dbm(record, args.start, args.cycles) for record in records])
    with open(folder / "sweep.csv", "w") as table:
        table.write("pin_dbm,pout_dbm,gain_db\n")
        for p_in, p_out in zip(pin, pout):
            table.write(f"{p_in:.6g},{p_out:.6g},{p_out - p_in:.6g}\n")

    p1db, p1db_input = compression_point(pin, pout)
    return {"p1db_dbm": p1db, "p1db_input_dbm": p1db_input, "gain_small_db": float(pout[0] - pin[0])}


if __name__ == "__main__":
    sys.exit(cli.run(main, program="shred.sweep"))
