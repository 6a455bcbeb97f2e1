import math
import sys

import numpy as np
import pytest
from conftest import install_ngspice as fake_ngspice

from shred import CompressionError, DataError, MeasureError, SimulationError, WindowError, model, sweep, waveform

HIGH = model.Rapp(g0=10 ** (12.5 / 20), a_sat=float(model.amplitude(13.0)), p=1.5)
LOW = model.Rapp(g0=10 ** (-1.5 / 20), a_sat=float(model.amplitude(0.0)), p=0.9)

# supply current of the stand-in: quiescent plus a share of the output power
QUIESCENT = {"high": 17.7e-3, "low": 4.3e-3}
SLOPE = 0.4

# stands in for ngspice: reads source_peak and mode_level from the deck and
# writes the tone and supply current of the Rapp curve of that mode
FAKE_NGSPICE = """#!{python}
import math, re, sys
text = open(sys.argv[2]).read()
kind = {kind!r}
if kind == "exit":
    sys.exit(1)
peak = float(re.search(r"^\\.param source_peak = (\\S+)$", text, re.M).group(1))
mode = "high" if re.search(r"^\\.param mode_level = \\{{vdd\\}}$", text, re.M) else "low"
g0, a_sat, p = {curves}[mode]
if kind == "linear":
    a_sat = 1e3
a = math.sqrt(peak ** 2 / 8 / 50)
out = g0 * a / (1 + (g0 * a / a_sat) ** (2 * p)) ** (1 / (2 * p))
current = {quiescent}[mode] + {slope} * out ** 2
period = 1 / 2.45e9
rows = 32 * (50 if kind == "short" else 74)
names = "time v(rfout)" if kind == "nosupply" else "time v(rfout) supply"
with open("model.dat", "w") as record:
    record.write(" " + names + "\\n")
    for index in range(rows):
        time = index * period / 32
        phase = 2 * math.pi * time / period
        row = [time, math.sqrt(100) * out * math.sin(phase), current + 0.002 * math.cos(phase)]
        record.write(" " + " ".join(f"{{value: .9e}}" for value in row[:len(names.split())]) + "\\n")
"""


def install_ngspice(folder, monkeypatch, kind="rapp"):
    curves = {mode: (curve.g0, curve.a_sat, curve.p) for mode, curve in (("high", HIGH), ("low", LOW))}
    fake_ngspice(folder, monkeypatch, FAKE_NGSPICE.format(
        python=sys.executable, kind=kind, curves=curves, quiescent=QUIESCENT, slope=SLOPE,
    ))


def curve_points(curve, levels):
    pin = np.array(levels, dtype=float)
    return pin, model.dbm(curve.output(model.amplitude(pin)))


@pytest.mark.parametrize(("curve", "mode"), [(HIGH, "high"), (LOW, "low")])
def test_fit_recovers_a_rapp_curve(curve, mode):
    fitted = model.fit(*curve_points(curve, model.LEVELS[mode]))
    assert fitted.g0 == pytest.approx(curve.g0, rel=1e-5)
    assert fitted.a_sat == pytest.approx(curve.a_sat, rel=1e-5)
    assert fitted.p == pytest.approx(curve.p, rel=1e-5)


def test_inverse_returns_the_input():
    a = model.amplitude(np.linspace(-30, 5, 8))
    assert HIGH.input(HIGH.output(a)) == pytest.approx(a, rel=1e-9)
    with pytest.raises(MeasureError, match="saturates"):
        HIGH.input(HIGH.a_sat)


def test_compression_point_against_a_search():
    pin = np.linspace(-20.0, 10.0, 300001)
    gain = model.dbm(HIGH.output(model.amplitude(pin))) - pin
    small = 20 * math.log10(HIGH.g0)
    searched = pin[np.argmin(np.abs(gain - (small - 1.0)))]
    assert model.dbm(HIGH.compression_input()) == pytest.approx(searched, abs=1e-3)


def ideal_class_a(current=20e-3):
    """Both modes at constant current with a 5 : 1 step."""
    level = np.array([-60.0, 20.0])
    modes = {
        "high": model.Mode(HIGH, model.SupplyCurrent(level, [current, current])),
        "low": model.Mode(LOW, model.SupplyCurrent(level, [current / 5, current / 5])),
    }
    return modes, current


def test_ideal_class_a_eff_ratio():
    # constant current with a 5 : 1 step, so the ratio is 1 / (0.7 / 5 + 0.3)
    modes, current = ideal_class_a()
    switched, high_only = model.average_efficiency(modes, 1.8)
    assert switched / high_only == pytest.approx(1 / (0.7 * 0.2 + 0.3), abs=0.01)

    # mean of 10**(x / 10) mW for x uniform from a to b dBm
    def mean_mw(a, b):
        return (10 ** (b / 10) - 10 ** (a / 10)) / ((b - a) * math.log(10) / 10)

    output = 1e-3 * (0.7 * mean_mw(-25, -10) + 0.3 * mean_mw(-10, 5))
    assert high_only == pytest.approx(output / (1.8 * current), rel=1e-4)


def test_supply_current_is_held_below_and_refused_above():
    current = model.SupplyCurrent([-20.0, -10.0, 0.0], [1.0, 2.0, 4.0])
    assert current(-40.0) == pytest.approx(1.0)
    assert current(-10.0) == pytest.approx(2.0)
    with pytest.raises(MeasureError, match="known up to 0 dBm"):
        current(1.0)


def test_imd3_of_near_linear_and_hard_clipping_curves():
    # peak envelope of 2 against a clip at 1
    linear = model.intermodulation(model.Rapp(1.0, 1e3, 2.0).output, 1.0)
    clipping = model.intermodulation(model.Rapp(1.0, 1.0, 50.0).output, 1.0)
    assert linear < -100
    assert clipping > -20
    assert clipping > linear + 80


@pytest.mark.parametrize("tone", [0.01, 0.3, 0.6])
def test_imd3_of_a_cubic(tone):
    # y = a1 x + a3 x**3 gives each tone a1 A + 9/4 a3 A**3 and each
    # third-order product 3/4 a3 A**3, and has AM-AM a1 r + 3/4 a3 r**3
    a1, a3 = 2.0, -0.5
    exact = 20 * math.log10(abs(0.75 * a3 * tone**3) / abs(a1 * tone + 2.25 * a3 * tone**3))
    assert model.intermodulation(lambda r: a1 * r + 0.75 * a3 * r**3, tone) == pytest.approx(exact, abs=1e-9)


def test_imd3_of_a_small_cubic_follows_the_textbook_ratio():
    a1, a3, tone = 2.0, -0.5, 0.01
    textbook = 20 * math.log10(0.75 * abs(a3) * tone**2 / a1)
    assert model.intermodulation(lambda r: a1 * r + 0.75 * a3 * r**3, tone) == pytest.approx(textbook, abs=0.01)


def test_imd3_level_is_six_db_below_the_input_compression_point():
    tone = HIGH.compression_input() * 10 ** (-6 / 20) / math.sqrt(2)
    assert 10 * math.log10(2 * tone**2) == pytest.approx(10 * math.log10(HIGH.compression_input() ** 2) - 6)
    assert model.imd3_dbc(HIGH) == pytest.approx(model.intermodulation(HIGH.output, tone), abs=1e-12)


def test_fewer_than_six_points_fail():
    pin, pout = curve_points(HIGH, model.LEVELS["high"])
    with pytest.raises(MeasureError, match="6 points"):
        model.fit(pin[:5], pout[:5])


def test_fit_without_compression_fails():
    pin, pout = curve_points(HIGH, [-40, -38, -36, -34, -32, -30])
    with pytest.raises(CompressionError):
        model.fit(pin, pout)


@pytest.mark.parametrize(("name", "error", "message"), [
    ("model_garbled.dat", DataError, "not a number"),
    ("model_cut.dat", DataError, "no newline"),
    ("model_short.dat", WindowError, "after the record ends"),
])
def test_bad_record_fails(cases, name, error, message):
    with pytest.raises(error, match=message):
        model.measure(waveform.read(cases / name))


def test_bench_deck_takes_a_level_and_a_mode():
    text = model.sweep.deck_text(
        model.DECK.read_text(), "/h.sp", "/n.sp", 0.123, mode_level=model.MODE_LEVEL["low"]
    )
    assert ".param source_peak = 0.123\n" in text
    assert ".param mode_level = 0\n" in text
    assert "vmode mode_source 0 {mode_level}" in text
    assert "set num_threads=1" in text


def test_model_with_stand_in(run_folder, tmp_path, monkeypatch):
    install_ngspice(tmp_path, monkeypatch)
    figures = model.main([])

    a1 = HIGH.compression_input()
    assert figures["p1db_dbm"] == pytest.approx(float(model.dbm(HIGH.output(a1))), abs=1e-3)
    assert figures["p1db_input_dbm"] == pytest.approx(float(model.dbm(a1)), abs=1e-3)
    assert figures["gain_error_high_db"] < 1e-3
    assert figures["gain_error_low_db"] < 1e-3
    assert figures["held_out_low_dbm"] == pytest.approx(float(model.dbm(LOW.input(model.amplitude(-10.0)))), abs=1e-3)
    assert figures["g0_high_db"] == pytest.approx(12.5, abs=1e-3)
    assert figures["g0_low_db"] == pytest.approx(-1.5, abs=1e-3)
    assert figures["p_low"] == pytest.approx(0.9, abs=1e-3)
    lowest = 1e3 * (QUIESCENT["high"] + SLOPE * HIGH.output(model.amplitude(-25.0)) ** 2)
    assert figures["idc_high_ma"] == pytest.approx(lowest, rel=1e-4)
    assert figures["imd3_dbc"] == pytest.approx(model.imd3_dbc(HIGH), abs=1e-3)

    # the same curves with the stand-in's own current, not its interpolation
    class Current:
        def __init__(self, mode, curve):
            self.mode, self.curve = mode, curve

        def __call__(self, pin_dbm):
            return QUIESCENT[self.mode] + SLOPE * self.curve.output(model.amplitude(pin_dbm)) ** 2

    exact = {mode: model.Mode(curve, Current(mode, curve)) for mode, curve in (("high", HIGH), ("low", LOW))}
    switched, high_only = model.average_efficiency(exact, 1.8)
    assert figures["eff_ratio"] == pytest.approx(switched / high_only, rel=2e-3)

    rows = (run_folder / "model_points.csv").read_text().splitlines()
    assert rows[0] == "mode,pin_dbm,pout_dbm,gain_db,idc_ma,held_out"
    assert len(rows) == 15
    assert [row.split(",")[-1] for row in rows[1:]].count("yes") == 2
    fits = (run_folder / "model_fit.csv").read_text().splitlines()
    assert [row.split(",")[0] for row in fits] == ["mode", "high", "low"]
    assert (run_folder / "low_held_out" / "model.sp").is_file()


@pytest.mark.parametrize(("kind", "error", "message"), [
    ("exit", SimulationError, "exit 1"),
    ("nosupply", DataError, "no vector supply"),
    ("short", WindowError, "after the record ends"),
    ("linear", CompressionError, "high mode: gain falls by only"),
])
def test_failed_run_fails(run_folder, tmp_path, monkeypatch, kind, error, message):
    install_ngspice(tmp_path, monkeypatch, kind)
    with pytest.raises(error, match=message):
        model.main([])


def test_fewer_than_six_levels_fail(run_folder):
    with pytest.raises(MeasureError, match="needs 6 levels"):
        model.main(["--high-levels", "-25", "-12", "-6", "-3", "0"])


def test_missing_supply_voltage_fails(run_folder, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(MeasureError, match="SIGNOFF_VDD is not set"):
        model.main([])


def test_ideal_class_a_eff_ratio_with_a_boundary():
    # high mode from -14 dBm serves 4 of the low range's 15 dB, and low mode to -8 dBm takes 2 of the high range's
    modes, _ = ideal_class_a()
    _, high_only = model.average_efficiency(modes, 1.8)
    early, _ = model.average_efficiency(modes, 1.8, boundary=-14.0)
    late, _ = model.average_efficiency(modes, 1.8, boundary=-8.0)
    same, _ = model.average_efficiency(modes, 1.8, boundary=-10.0)
    assert early / high_only == pytest.approx(1 / (0.7 * 11 / 15 * 0.2 + 0.7 * 4 / 15 + 0.3), abs=0.01)
    assert late / high_only == pytest.approx(1 / (0.7 * 0.2 + 0.3 * 2 / 15 * 0.2 + 0.3 * 13 / 15), abs=0.01)
    assert same == pytest.approx(model.average_efficiency(modes, 1.8)[0], rel=1e-6)


def test_compression_at_a_level():
    curve = model.Rapp(10.0, float(model.amplitude(0.0)), 2.0)
    assert model.compression_db(curve, -40.0) == pytest.approx(0.0, abs=1e-3)
    a1 = curve.compression_input()
    assert model.compression_db(curve, float(model.dbm(curve.output(a1)))) == pytest.approx(1.0, abs=1e-6)
    with pytest.raises(model.MeasureError):
        model.compression_db(curve, 1.0)


def test_model_deck_stops_at_the_end_of_its_window():
    tran = next(line.split() for line in model.DECK.read_text().splitlines() if line.startswith("tran "))
    step, stop = (float(text.rstrip("pn")) * (1e-12 if text.endswith("p") else 1e-9) for text in tran[1:3])
    window_end = model.START + model.CYCLES / sweep.FREQUENCY
    assert window_end <= stop < window_end + 0.5e-9
    assert step * sweep.FREQUENCY == pytest.approx(1 / 25, rel=1e-3)
