import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from shred import DataError, MeasureError, SimulationError, cli

ROOT = Path(__file__).resolve().parents[1]
DESIGN = "rtl/shred_ctrl.sv"
BENCHES = {
    "errors": "tests/logic/shred_ctrl_tb.sv",
    "reset_unknowns": "tests/logic/shred_ctrl_reset.sv",
}

PROBLEM_LINE = re.compile(r"^.*\b(error|fatal|sorry)\b.*$", re.IGNORECASE | re.MULTILINE)


def figure(log, name):
    """The count printed as 'name = N', which must stand alone on exactly one line."""
    lines = re.findall(rf"^[ \t]*{re.escape(name)}\b.*$", log, re.MULTILINE)
    if not lines:
        raise DataError(f"no '{name} = N' line")
    if len(lines) > 1:
        raise DataError(f"{len(lines)} '{name}' lines where one belongs")
    match = re.fullmatch(rf"{re.escape(name)} = (\d+)", lines[0].strip())
    if not match:
        raise DataError(f"garbled line '{lines[0].strip()}'")
    return int(match.group(1))


def tool(command, cwd, log_path):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise SimulationError(f"{command[0]} is not on PATH") from None
    log = result.stdout + result.stderr
    log_path.write_text(log)
    if result.returncode != 0:
        found = PROBLEM_LINE.search(log)
        lines = log.strip().splitlines()
        detail = found.group(0).strip() if found else lines[-1] if lines else "no output"
        raise SimulationError(f"{command[0]} exit {result.returncode}: {detail}")
    return log


def simulate(bench, folder):
    """Compile bench with the design and return what vvp printed."""
    name = Path(bench).stem
    program = folder / f"{name}.vvp"
    program.unlink(missing_ok=True)
    tool(["iverilog", "-g2012", "-o", str(program), DESIGN, bench], ROOT, folder / f"{name}.compile.log")
    return tool(["vvp", "-n", str(program)], folder, folder / f"{name}.log")


def work_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    path = Path(folder).resolve() if folder else ROOT / "build" / "logic"
    path.mkdir(parents=True, exist_ok=True)
    return path


def parse(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m shred.logic",
        description="Mode controller bench and reset test in Icarus Verilog.",
    )
    return parser.parse_args(argv)


def main(argv=None):
    parse(argv)
    folder = work_folder()
    figures = {}
    for name, bench in BENCHES.items():
        try:
            figures[name] = figure(simulate(bench, folder), name)
        except MeasureError as error:
            raise type(error)(f"{bench}: {error}") from None
    return figures


if __name__ == "__main__":
    sys.exit(cli.run(main, program="shred.logic"))
