import argparse
import math
import os
import re
import shutil
import signal
import subprocess
import sys
from pathlib import Path

from shred import DataError, FlowError, cli

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "shred_ctrl.sdc"
DESIGN = "shred_ctrl"
PLATFORM = "sky130hd"
LIBRARY = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "lib"
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
DERATE = 0.05
TOOLS = ("make", "yosys", "openroad", "klayout")
FLOW_MINUTES = 30
STA_MINUTES = 5

STA_SCRIPT = """\
read_liberty {{{liberty}}}
set_cmd_units -time ns
set sta_recovery_removal_checks_enabled 1
read_db {{{odb}}}
read_spef {{{spef}}}

set ::clock_tree_built 1
source {{{sdc}}}
set_timing_derate -early {early}
set_timing_derate -late {late}

puts "corner {corner}"
puts "check_setup [expr {{[check_setup -verbose] ? "clean" : "failed"}}]"
report_checks -path_delay max -group_path_count 2 -digits 4
report_checks -path_delay min -group_path_count 2 -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""

CORNER_LINE = re.compile(r"^corner (.*)$", re.MULTILINE)
CHECK_LINE = re.compile(r"^check_setup (.*)$", re.MULTILINE)
SLACK_LINE = re.compile(r"^worst slack (.*)$", re.MULTILINE)
VIOLATIONS = re.compile(r"^\[INFO DRT-0199\] +Number of violations = (.*)$", re.MULTILINE)
ROUTED = "[INFO DRT-0198] Complete detail routing."
VIOLATION_ENTRY = re.compile(r"^violation type:", re.MULTILINE)
ERROR_LINE = re.compile(r"^.*(\[ERROR [A-Z]+-\d+\]|\b(Error|ERROR):|\*\*\*).*$", re.MULTILINE)


def parse_slacks(text, corner, source="timing report"):
    """Worst setup and hold slack (ns) from one corner's report, recovery and removal included."""
    named = [name.strip() for name in CORNER_LINE.findall(text)]
    if named != [corner]:
        raise DataError(f"{source}: names corner {', '.join(named) or 'none'}, expected {corner}")

    checks = [word.strip() for word in CHECK_LINE.findall(text)]
    if checks == ["failed"]:
        raise DataError(f"{source}: check_setup found unclocked or unconstrained paths")
    if checks != ["clean"]:
        raise DataError(f"{source}: no single 'check_setup clean' line")

    slacks = {}
    for line in SLACK_LINE.findall(text):
        fields = line.split()
        if len(fields) != 2 or fields[0] not in ("max", "min"):
            raise DataError(f"{source}: cannot read 'worst slack {line.strip()}'")
        side, value = fields
        if side in slacks:
            raise DataError(f"{source}: two 'worst slack {side}' lines")
        try:
            number = float(value)
        except ValueError:
            raise DataError(f"{source}: worst slack {side} is '{value}', not a number") from None

        # OpenSTA prints INF where no path is constrained
        if not math.isfinite(number):
            raise DataError(f"{source}: worst slack {side} is {value}, so no path is constrained")
        slacks[side] = number

    for side in ("max", "min"):
        if side not in slacks:
            raise DataError(f"{source}: no 'worst slack {side}' line")
    return {"setup": slacks["max"], "hold": slacks["min"]}


def worst(slacks):
    """Least setup and hold slack over corners, from {corner: {"setup": ns, "hold": ns}}."""
    if not slacks:
        raise DataError("no corner was timed")
    return {kind: min(figures[kind] for figures in slacks.values()) for kind in ("setup", "hold")}


def route_violations(log, report, source="detailed route"):
    """Violations after the router's last iteration, which its DRC report must list one by one."""
    counts = list(VIOLATIONS.finditer(log))
    if not counts:
        raise DataError(f"{source}: the log gives no violation count")
    last = counts[-1]
    if ROUTED not in log[last.end():]:
        raise DataError(f"{source}: the log ends before detailed routing completed")
    try:
        count = int(last.group(1).strip().rstrip("."))
    except ValueError:
        raise DataError(f"{source}: cannot read 'Number of violations = {last.group(1).strip()}'") from None

    listed = len(VIOLATION_ENTRY.findall(report))
    if listed != count:
        raise DataError(f"{source}: the log ends with {count} violations, but the report lists {listed}")
    return count


def error_line(text):
    """The first error line of a tool's log, or its last line."""
    found = ERROR_LINE.search(text)
    if found:
        return found.group(0).strip()
    lines = text.strip().splitlines()
    return lines[-1].strip() if lines else "no output"


def execute(command, folder, log, minutes, env=None):
    """Run command in folder, its output to log; its exit code, or FlowError on a time-out."""
    with open(log, "w") as output:
        try:
            process = subprocess.Popen(
                command, cwd=folder, env=env, stdout=output, stderr=subprocess.STDOUT,
                stdin=subprocess.DEVNULL, start_new_session=True,
            )
        except FileNotFoundError:
            raise FlowError(f"{command[0]} is not on PATH") from None
        try:
            return process.wait(timeout=60 * minutes)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGTERM)
            process.wait()
            raise FlowError(f"{command[0]} ran past {minutes} minutes; log {log}") from None


def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise DataError(f"{path}: cannot read: {error.strerror}") from None


def environment():
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    folders = {}
    for name in ("FLOW_HOME", "PDK_ROOT"):
        value = os.environ.get(name)
        if not value:
            raise FlowError(f"{name} is not set")
        folders[name] = Path(value)
    makefile = folders["FLOW_HOME"] / "Makefile"
    if not makefile.is_file():
        raise FlowError(f"no flow Makefile at {makefile}")
    libraries = {corner: folders["PDK_ROOT"] / LIBRARY / name for corner, name in CORNERS.items()}
    for path in libraries.values():
        if not path.is_file():
            raise FlowError(f"no Liberty file {path}")
    return makefile, libraries


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    return (Path(folder) if folder else ROOT / "build") / "flow"


def run_flow(makefile, work, jobs):
    command = [
        "make", "-f", str(makefile), f"DESIGN_CONFIG={CONFIG}", f"SHRED_ROOT={ROOT}",
        f"WORK_HOME={work}", f"NUM_CORES={jobs}", "finish",
    ]
    env = dict(os.environ, TMPDIR="/tmp", NUM_CORES=str(jobs))
    log = work / "flow.log"
    status = execute(command, work, log, FLOW_MINUTES, env)
    if status != 0:
        raise FlowError(f"flow failed (make exit {status}): {error_line(read(log))}; log {log}")


def run_sta(corner, liberty, results, work, jobs):
    folder = work / "sta"
    folder.mkdir(exist_ok=True)
    script = folder / f"{corner}.tcl"
    script.write_text(STA_SCRIPT.format(
        liberty=liberty, odb=results / "6_final.odb", spef=results / "6_final.spef", sdc=SDC,
        early=f"{1 - DERATE:g}", late=f"{1 + DERATE:g}", corner=corner,
    ))
    report = folder / f"{corner}.rpt"
    status = execute(
        ["openroad", "-exit", "-no_init", "-no_splash", "-threads", str(jobs), script.name],
        folder, report, STA_MINUTES,
    )
    text = read(report)
    if status != 0:
        raise FlowError(
            f"timing at the {corner} corner failed (openroad exit {status}): {error_line(text)}; report {report}"
        )
    return parse_slacks(text, corner, str(report))


def parse(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m shred.flow",
        description="Place and route the mode controller, then time it at the slow and fast library corners.",
    )
    parser.add_argument("--jobs", type=int, default=3, choices=(1, 2, 3), help="cores for the flow (%(default)s)")
    return parser.parse_args(argv)


def main(argv=None):
    args = parse(argv)
    makefile, libraries = environment()

    # ORFS remakes only what is older than its inputs, and a change to config.mk is not among them
    work = run_folder().resolve()
    try:
        if work.exists():
            shutil.rmtree(work)
        work.mkdir(parents=True)
    except OSError as error:
        raise FlowError(f"{work}: cannot start a fresh run folder: {error.strerror}") from None
    run_flow(makefile, work, args.jobs)

    results = work / "results" / PLATFORM / DESIGN / "base"
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        path = results / name
        if not path.is_file() or path.stat().st_size == 0:
            raise DataError(f"the flow left no {name} in {results}")
    slacks = {
        corner: run_sta(corner, liberty, results, work, args.jobs) for corner, liberty in libraries.items()
    }
    least = worst(slacks)

    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    violations = route_violations(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"))

    return {
        "setup_slack_ns": least["setup"],
        "hold_slack_ns": least["hold"],
        "route_violations": violations,
    }


if __name__ == "__main__":
    sys.exit(cli.run(main, program="shred.flow"))
