import os
import sys
from pathlib import Path

from shred import MeasureError


def data_path(name):
    path = Path(name)
    folder = os.environ.get("SIGNOFF_DIR")
    if folder and not path.is_absolute():
        return Path(folder) / path
    return path


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run(measure, argv=None, program=None):
    """Print the figures from measure(argv), or one line on stderr and 1 on failure."""
    program = program or Path(sys.argv[0]).stem
    try:
        figures = measure(argv)
    except MeasureError as error:
        message = " ".join(str(error).split())
        print(f"{program}: error: {message}", file=sys.stderr)
        return 1
    report(figures)
    return 0
