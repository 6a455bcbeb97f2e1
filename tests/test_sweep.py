import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from shred import CompressionError, DataError, MeasureError, SimulationError, cli, sweep
from shred.spectrum import available_peak, dbm_from_peak

SATURATION = 0.8
VOLTAGE_GAIN = 4.0

# stands in for ngspice: reads source_peak from the deck and writes the
# tone of an amplifier that compresses as saturation * tanh(x / saturation)
FAKE_NGSPICE = """#!{python}
import math, re, sys
text = open(sys.argv[2]).read()
mode = {mode!r}
if mode == "error":
    print("Error: no such vector rfout")
    sys.exit(0)
if mode == "exit":
    sys.exit(1)
if mode == "nodata":
    sys.exit(0)
peak = float(re.search(r"^\\.param source_peak = (\\S+)$", text, re.M).group(1))
amplitude = {saturation} * math.tanh({gain} * peak / 2 / {saturation})
period = 1 / 2.45e9
with open("sweep.dat", "w") as out:
    out.write(" time            v(rfout)\\n")
    for index in range(32 * 74):
        time = index * period / 32
        out.write(f" {{time: .8e}}  {{amplitude * math.sin(2 * math.pi * time / period): .8e}}\\n")
"""


def install_ngspice(folder, monkeypatch, mode="tanh"):
    script = folder / "bin" / "ngspice"
    script.parent.mkdir()
    script.write_text(FAKE_NGSPICE.format(python=sys.executable, mode=mode, saturation=SATURATION, gain=VOLTAGE_GAIN))
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{script.parent}{os.pathsep}{os.environ['PATH']}")


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    header = tmp_path / "header.sp"
    header.write_text(".param vdd=1.8\n")
    netlist = tmp_path / "netlist.sp"
    netlist.write_text("")
    folder = tmp_path / "run"
    folder.mkdir()
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return folder


def test_piecewise_curve():
    # flat 15 dB gain up to -6 dBm, then 0.25 dB less for every dB more
    pin = np.arange(-25.0, 4.0, 2.0)
    gain = np.where(pin <= -6, 15.0, 15.0 - 0.25 * (pin + 6))
    p1db, p1db_input = sweep.compression_point(pin, pin + gain)
    assert p1db_input == pytest.approx(-2.0)
    assert p1db == pytest.approx(12.0)


def test_gain_expansion_before_compression():
    pin = np.array([-20.0, -15.0, -10.0, -5.0, 0.0])
    gain = np.array([10.0, 10.4, 10.2, 9.5, 8.0])
    p1db, p1db_input = sweep.compression_point(pin, pin + gain)
    assert p1db_input == pytest.approx(-5 + 5 * 0.5 / 1.5)
    assert p1db - p1db_input == pytest.approx(9.0)


def test_curve_without_compression_fails():
    pin = np.arange(-25.0, 4.0, 2.0)
    gain = 15.0 - 0.9 * (pin + 25) / 28
    with pytest.raises(CompressionError, match="short of 1 dB"):
        sweep.compression_point(pin, pin + gain)


def test_levels():
    assert sweep.levels(-25, 3, 2) == [float(level) for level in range(-25, 4, 2)]
    assert sweep.levels(-1, 0, 0.25) == [-1.0, -0.75, -0.5, -0.25, 0.0]
    with pytest.raises(MeasureError):
        sweep.levels(3, -25, 2)


def test_deck_text():
    template = "title\n.include $ROOT/circuits/top.sp\n.param source_peak = 0.0356\n.end\n"
    text = sweep.deck_text(template, Path("/h.sp"), Path("/n.sp"), 0.5, root=Path("/proj"))
    assert text.splitlines()[:4] == ["title", '.include "/h.sp"', '.include "/n.sp"', ".include /proj/circuits/top.sp"]
    assert ".param source_peak = 0.5\n" in text
    assert "0.0356" not in text


@pytest.mark.parametrize("template", ["title\n.end\n", "title\n.param source_peak = 1\n.param source_peak = 2\n"])
def test_deck_without_one_level_line_fails(template):
    with pytest.raises(DataError, match="source_peak"):
        sweep.deck_text(template, Path("/h.sp"), Path("/n.sp"), 0.5)


def test_bench_deck_takes_a_level():
    text = sweep.deck_text(sweep.DECK.read_text(), Path("/h.sp"), Path("/n.sp"), 0.123)
    assert f".include {sweep.ROOT}/circuits/shred_top.sp" in text
    assert "set num_threads=1" in text
    assert ".param source_peak = 0.123" in text


def test_bench_deck_has_no_dangling_node():
    counts = {}
    for line in sweep.DECK.read_text().lower().split(".control")[0].splitlines()[1:]:
        tokens = line.split()
        if not tokens or tokens[0][0] in ".*+":
            continue
        nodes = tokens[1:-1] if tokens[0][0] == "x" else tokens[1:3]
        for node in nodes:
            counts[node] = counts.get(node, 0) + 1
    assert [node for node, count in counts.items() if count < 2 and node != "0"] == []


def test_sweep_with_stand_in(run_folder, tmp_path, monkeypatch):
    install_ngspice(tmp_path, monkeypatch)
    figures = sweep.main([])

    # the lowest level is already slightly compressed, and P1dB is counted from it
    def ratio(x):
        return math.tanh(x) / x

    lowest = VOLTAGE_GAIN * available_peak(-25.0) / 2 / SATURATION
    small = 20 * math.log10(VOLTAGE_GAIN * ratio(lowest))
    x = brentq(lambda x: ratio(x) - 10 ** (-1 / 20) * ratio(lowest), 0.1, 3)
    exact = dbm_from_peak(SATURATION * math.tanh(x))
    assert figures["gain_small_db"] == pytest.approx(small, abs=0.001)
    assert figures["p1db_dbm"] == pytest.approx(exact, abs=0.1)
    assert figures["p1db_input_dbm"] == pytest.approx(exact - small + 1, abs=0.1)

    rows = (run_folder / "sweep.csv").read_text().splitlines()
    assert rows[0] == "pin_dbm,pout_dbm,gain_db"
    assert len(rows) == 16
    assert (run_folder / "pin_m25" / "sweep.sp").is_file()


@pytest.mark.parametrize(("mode", "error", "message"), [
    ("error", SimulationError, "Error: no such vector"),
    ("exit", SimulationError, "exit 1"),
    ("nodata", DataError, "sweep.dat: no such file"),
])
def test_failed_run_fails(run_folder, tmp_path, monkeypatch, mode, error, message):
    install_ngspice(tmp_path, monkeypatch, mode)
    with pytest.raises(error, match=message):
        sweep.main(["--levels", "-25", "-23", "2"])


def test_missing_environment_fails(run_folder, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER")
    assert cli.run(sweep.main, [], program="shred.sweep") == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err
