"""Joins the transistor fingers that Magic extracts one by one into the schematic's multi-finger devices.

Magic lists every gate finger as its own device, which makes a transient of the whole circuit about
three times slower once the bias blocks and the detector are drawn. The joined netlist keeps every
extracted capacitor and every net, and each device takes the fingers, total width and junctions that
were drawn for it. Fingers that no schematic device claims (dummies) are joined by their terminals.
"""

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

from shred import DataError, cli

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
JUNCTIONS = ("ad", "as", "pd", "ps")


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise DataError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def transistor(line):
    """Name, drain, gate, source, body, model and parameters of an x line with a transistor model, else None."""
    code = line.split("$")[0].split()
    if not code or code[0][0] not in "xX":
        return None
    positional = [token for token in code if "=" not in token]
    if len(positional) != 6 or "fet" not in positional[5]:
        return None
    parameters = dict(token.lower().split("=", 1) for token in code if "=" in token)
    return positional[0], *[net.lower() for net in positional[1:5]], positional[5], parameters


def schematic_devices(text):
    """Each transistor of the schematic as (key, finger width, drain, nf), in netlist order."""
    devices = []
    for line in text.splitlines():
        found = transistor(line)
        if not found:
            continue
        name, drain, gate, source, body, model, parameters = found
        try:
            fingers = int(number(parameters.get("nf", "1")))
            width = number(parameters["w"]) / fingers
            length = number(parameters["l"])
        except KeyError as missing:
            raise DataError(f"schematic device {name} has no {missing}") from None
        devices.append(((model, gate, body, round(length, 6), frozenset((drain, source))), width, drain, fingers))
    return devices


def join(extracted, schematic):
    """The extracted netlist with each device's fingers joined as the schematic lists them."""
    groups = OrderedDict()
    kept = []
    spelling = {}
    for line in extracted.splitlines():
        found = transistor(line)
        if not found:
            kept.append(line)
            continue
        spelling.update((net.lower(), net) for net in line.split()[1:5])
        name, drain, gate, source, body, model, parameters = found
        try:
            key = (model, gate, body, round(number(parameters["l"]), 6), frozenset((drain, source)))
            width = number(parameters["w"])
            junctions = {field: number(parameters[field]) for field in JUNCTIONS}
        except KeyError as missing:
            raise DataError(f"extracted device {name} has no {missing}") from None
        groups.setdefault(key, []).append((name, drain, source, width, junctions))
    ends = [index for index, line in enumerate(kept) if line.lower().startswith(".ends")]
    if not groups or len(ends) != 1:
        raise DataError("the extracted netlist needs one subcircuit with transistors in it")

    # a drawn finger may differ from the schematic's by the layout grid, as LVS allows 1 %
    joined = []
    for key, width, drain, fingers in schematic_devices(schematic):
        pool = groups.get(key, [])
        taken = [finger for finger in pool if abs(finger[3] - width) <= 0.01 * width][:fingers]
        if len(taken) < fingers:
            raise DataError(f"{fingers} fingers of {key[0]} with gate {key[1]} in the schematic, {len(taken)} drawn")
        for finger in taken:
            pool.remove(finger)
        joined.append((key, drain, taken))
    for key, pool in groups.items():
        if pool and any(device[0] == key for device in joined):
            raise DataError(f"{len(pool)} drawn fingers of {key[0]} with gate {key[1]} that no schematic device takes")
        if pool:
            joined.append((key, pool[0][1], pool))

    lines = []
    for index, ((model, gate, body, length, _), drain, fingers) in enumerate(joined):
        total = dict.fromkeys(JUNCTIONS, 0.0)
        source = next(iter(set(fingers[0][1:3]) - {drain}), drain)
        width = sum(finger[3] for finger in fingers)
        for _, finger_drain, _, _, junctions in fingers:
            swap = finger_drain != drain
            for field in JUNCTIONS:
                total[{"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[field] if swap else field] += junctions[field]
        drain, gate, source, body = (spelling[net] for net in (drain, gate, source, body))
        lines.append(f"XJ{index} {drain} {gate} {source} {body} {model} ad={total['ad']:.6g} pd={total['pd']:.6g} "
                     f"as={total['as']:.6g} ps={total['ps']:.6g} w={width:.6g} l={length:.6g} "
                     f"nf={len(fingers)}")
    return "\n".join(kept[:ends[0]] + lines + kept[ends[0]:]) + "\n"


def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m shred.fingers", description=__doc__.splitlines()[0])
    parser.add_argument("extracted", type=Path, help="netlist written by signoff extract")
    parser.add_argument("schematic", type=Path, help="the block's schematic")
    parser.add_argument("-o", "--output", type=Path, required=True, help="joined netlist")
    return parser.parse_args(argv)


def main(argv=None):
    args = parse(argv)
    for path in (args.extracted, args.schematic):
        if not path.is_file():
            raise DataError(f"no such file {path}")
    text = join(args.extracted.read_text(), args.schematic.read_text())
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(f"* written by python3 -m shred.fingers from {args.extracted.name}\n" + text)
    return {"devices": sum(1 for line in text.splitlines() if line.startswith("XJ"))}


if __name__ == "__main__":
    sys.exit(cli.run(main, program="shred.fingers"))
