import math
import sys
from pathlib import Path

import numpy as np
import pytest
from conftest import install_ngspice as fake_ngspice
from scipy.optimize import brentq

from shred import CompressionError, DataError, MeasureError, SimulationError, WindowError, cli, sweep
from shred.spectrum import available_peak, dbm_from_peak

SATURATION = 0.8
VOLTAGE_GAIN = 4.0

# margins of the stand-in: each segment's offset, less 0.01 V for every dBm of
# input and a ripple of RIPPLE volts, with a deep dip before the settled window
M1_OFFSETS = (0.30, 0.22, 0.26, 0.35, 0.31)
M2_OFFSETS = (0.52, 0.47, 0.50, 0.49, 0.41)
MARGIN_SLOPE = 0.01
RIPPLE = 0.1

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
level = 10 * math.log10(peak ** 2 / 8 / 50 / 1e-3)
amplitude = {saturation} * math.tanh({gain} * peak / 2 / {saturation})
period = 1 / 2.45e9
names = [f"m1_margin_{{k}}" for k in range(1, 6)] + [f"m2_margin_{{k}}" for k in range(1, 6)]
offsets = {m1_offsets} + {m2_offsets}
if mode == "nomargin":
    names, offsets = names[1:], offsets[1:]
with open("sweep.dat", "w") as out:
    out.write(" time            v(rfout) " + " ".join(names) + "\\n")
    for index in range(32 * 74):
        time = index * period / 32
        phase = 2 * math.pi * time / period
        dip = 1.0 if time < 5e-9 else 0.0
        margins = [offset - {slope} * level + {ripple} * math.sin(phase) - dip for offset in offsets]
        row = [time, amplitude * math.sin(phase)] + margins
        out.write(" " + " ".join(f"{{value: .8e}}" for value in row) + "\\n")
"""


def install_ngspice(folder, monkeypatch, mode="tanh"):
    fake_ngspice(folder, monkeypatch, FAKE_NGSPICE.format(
        python=sys.executable, mode=mode, saturation=SATURATION, gain=VOLTAGE_GAIN,
        m1_offsets=list(M1_OFFSETS), m2_offsets=list(M2_OFFSETS), slope=MARGIN_SLOPE, ripple=RIPPLE,
    ))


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


def test_margin_follows_the_power_interpolation():
    # same piecewise curve, with a margin that falls 0.02 V for every dBm of input
    pin = np.arange(-25.0, 4.0, 2.0)
    gain = np.where(pin <= -6, 15.0, 15.0 - 0.25 * (pin + 6))
    lower, fraction = sweep.compression_interval(pin, pin + gain)
    assert pin[lower] == -3.0
    assert fraction == pytest.approx(0.5)
    margins = np.column_stack([0.4 - 0.02 * pin, 0.5 - 0.02 * pin])
    assert sweep.least_margin(margins, lower, fraction) == pytest.approx(0.44)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_margin_picks_the_least_segment(order):
    # interpolating each level's least instead would give 0.15
    margins = np.array([[0.30, 0.20], [0.10, 0.25]])[:, order]
    assert sweep.least_margin(margins, 0, 0.5) == pytest.approx(0.20)
    assert sweep.least_margin(margins, 0, 0.0) == pytest.approx(0.20)
    assert sweep.least_margin(margins, 0, 1.0) == pytest.approx(0.10)


@pytest.mark.parametrize(("margins", "lower"), [
    ([[0.3, float("nan")], [0.2, 0.1]], 0),
    ([0.3, 0.2], 0),
    ([[0.3], [0.2]], 1),
])
def test_garbled_margins_fail(margins, lower):
    with pytest.raises(MeasureError):
        sweep.least_margin(margins, lower, 0.5)


def test_window_least_of_a_settled_sine():
    period = 1 / 2.45e9
    time = np.arange(0, 40 * period, period / 32)
    value = 0.25 - 0.1 * np.sin(2 * np.pi * time / period)
    value[time < 5 * period] -= 1.0
    assert sweep.window_least(time, value, 10 * period, 30 * period) == pytest.approx(0.15, abs=1e-9)
    assert sweep.window_least(time, value, 0, 30 * period) == pytest.approx(-0.85, abs=1e-9)
    assert sweep.window_least(time, -value, 10 * period, 30 * period) == pytest.approx(-0.35, abs=1e-9)


@pytest.mark.parametrize(("start", "stop"), [(-1e-9, 5e-9), (5e-9, 20e-9), (6e-9, 5e-9)])
def test_window_outside_the_record_fails(start, stop):
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(WindowError):
        sweep.window_least(time, np.zeros_like(time), start, stop)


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

    # the margins fall linearly with input dBm, so the interpolation is exact
    expected_m1 = min(M1_OFFSETS) - MARGIN_SLOPE * figures["p1db_input_dbm"] - RIPPLE
    expected_m2 = min(M2_OFFSETS) - MARGIN_SLOPE * figures["p1db_input_dbm"] - RIPPLE
    assert figures["m1_margin_p1db_v"] == pytest.approx(expected_m1, abs=1e-6)
    assert figures["m2_margin_p1db_v"] == pytest.approx(expected_m2, abs=1e-6)

    rows = (run_folder / "sweep.csv").read_text().splitlines()
    assert rows[0] == "pin_dbm,pout_dbm,gain_db,m1_margin_v,m2_margin_v"
    first = [float(value) for value in rows[1].split(",")]
    assert first[3] == pytest.approx(min(M1_OFFSETS) + 25 * MARGIN_SLOPE - RIPPLE, abs=1e-6)
    assert first[4] == pytest.approx(min(M2_OFFSETS) + 25 * MARGIN_SLOPE - RIPPLE, abs=1e-6)
    assert len(rows) == 16
    assert (run_folder / "pin_m25" / "sweep.sp").is_file()


@pytest.mark.parametrize(("mode", "error", "message"), [
    ("error", SimulationError, "Error: no such vector"),
    ("exit", SimulationError, "exit 1"),
    ("nodata", DataError, "sweep.dat: no such file"),
    ("nomargin", DataError, "no vector m1_margin_1"),
])
def test_failed_run_fails(run_folder, tmp_path, monkeypatch, mode, error, message):
    install_ngspice(tmp_path, monkeypatch, mode)
    with pytest.raises(error, match=message):
        sweep.main(["--levels", "-25", "-23", "2"])


def test_missing_environment_fails(run_folder, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER")
    assert cli.run(sweep.main, [], program="shred.sweep") == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err
