"""Generator of the datasheet plots in doc/, run by `make plots` after `make signoff`.

Every plot reads the run folders of the last `signoff run signoff/shred.toml`
(build/signoff/shred/spec), where the array is extracted.
"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from shred import model, waveform  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
RUNS = ROOT / "build" / "signoff" / "shred" / "spec"


def rows(path):
    with open(path) as handle:
        return list(csv.DictReader(handle))


def fitted(run):
    curves = {}
    for row in rows(run / "model_fit.csv"):
        curves[row["mode"]] = model.Rapp(
            10 ** (float(row["g0_db"]) / 20), float(model.amplitude(float(row["psat_dbm"]))), float(row["p"])
        )
    return curves


def transfer(runs):
    figure, (power, gain) = plt.subplots(1, 2, figsize=(8, 3.4), dpi=100)
    pin = np.linspace(-26, 4, 121)

    run = runs / "model" / "tt"
    curves = fitted(run)
    points = rows(run / "model_points.csv")
    for mode, colour in (("high", "C0"), ("low", "C1")):
        own = [row for row in points if row["mode"] == mode]
        for held_out, marker in (("no", "o"), ("yes", "s")):
            chosen = [row for row in own if row["held_out"] == held_out]
            power.plot([float(row["pin_dbm"]) for row in chosen], [float(row["pout_dbm"]) for row in chosen],
                       marker, color=colour, markersize=4, fillstyle="none" if held_out == "yes" else "full",
                       label=f"{mode}, transistors" + (", held out" if held_out == "yes" else ""))
        power.plot(pin, model.dbm(curves[mode].output(model.amplitude(pin))), color=colour, label=f"{mode}, model")
    power.set_xlabel("available input power (dBm)")
    power.set_ylabel("output power (dBm)")
    power.set_title("Both modes at tt", fontsize=9)
    power.legend(fontsize=6)

    for index, corner in enumerate(CORNERS):
        run = runs / "model" / corner
        curve = fitted(run)["high"]
        own = [row for row in rows(run / "model_points.csv") if row["mode"] == "high"]
        gain.plot([float(row["pin_dbm"]) for row in own], [float(row["gain_db"]) for row in own], "o",
                  color=f"C{index}", markersize=4)
        gain.plot(pin, model.dbm(curve.output(model.amplitude(pin))) - pin, color=f"C{index}", label=corner)
    gain.set_xlabel("available input power (dBm)")
    gain.set_ylabel("power gain, high mode (dB)")
    gain.set_title("High mode at every corner", fontsize=9)
    gain.legend(fontsize=7)

    for axis in (power, gain):
        axis.grid(True, alpha=0.3)
    figure.suptitle("Model (lines) over the extracted transistor points, model bench", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "model.png")


def step(runs):
    values = {}
    for row in rows(runs / "values.csv"):
        values.setdefault(row["row"], {}).setdefault(row["where"].split(" sample")[0], []).append(float(row["value"]))

    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=100)
    place = np.arange(len(CORNERS))
    spread = values["step_mismatch"]
    low = [min(spread[corner]) for corner in CORNERS]
    high = [max(spread[corner]) for corner in CORNERS]
    axis.vlines(place, low, high, color="0.6", linewidth=6, label="12 mismatch samples")
    axis.plot(place - 0.15, [values["step"][corner][0] for corner in CORNERS], "o", label="gain bench")
    axis.plot(place, [values["function"][corner][0] for corner in CORNERS], "s", label="system bench")
    model_step = []
    for corner in CORNERS:
        gains = {row["mode"]: float(row["g0_db"]) for row in rows(runs / "model" / corner / "model_fit.csv")}
        model_step.append(gains["high"] - gains["low"])
    axis.plot(place + 0.15, model_step, "^", label="model")
    axis.axhline(20 * np.log10(5), color="0.3", linestyle=":", linewidth=1)
    axis.set_xticks(place, CORNERS)
    axis.set_ylabel("gain step (dB)")
    axis.set_ylim(13.3, 14.1)
    axis.set_title("Gain step, extracted array, limits 12.5 to 15.5 dB", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "step.png")


def bias(runs):
    run = runs / "bias" / "tt"
    figure, (impedance, loop) = plt.subplots(1, 2, figsize=(8, 3.4), dpi=100)
    phase = loop.twinx()
    for mode, name, colour in (("1", "high", "C0"), ("0", "low", "C1")):
        record = waveform.read(run / f"zout_{mode}.dat")
        impedance.semilogx(record.scale, abs(record["v(xdut.bias)"]), color=colour, label=f"{name} mode")
        record = waveform.read(run / f"loop_{mode}.dat")
        gain = record["t"]
        loop.semilogx(record.scale, 20 * np.log10(abs(gain)), color=colour, label=f"{name} mode")
        phase.semilogx(record.scale, np.degrees(np.unwrap(np.angle(gain))), color=colour, linestyle="--")
    impedance.set_xlabel("frequency (Hz)")
    impedance.set_ylabel("output impedance (ohm)")
    impedance.set_title("Bias line, loop closed, tt", fontsize=9)
    impedance.legend(fontsize=7)
    loop.axhline(0, color="0.3", linewidth=0.8)
    loop.set_xlabel("frequency (Hz)")
    loop.set_ylabel("loop gain (dB), solid")
    phase.set_ylabel("loop phase (deg), dashed")
    loop.set_title("Buffer loop gain, Tian probe, tt", fontsize=9)
    loop.legend(fontsize=7)
    for axis in (impedance, loop):
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "bias.png")


def sparameters(runs):
    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=100)
    for mode in ("high", "low"):
        record = waveform.read(runs / "sparam" / "tt" / f"sparam_{mode}.dat")
        frequency = record.scale / 1e9
        s21 = 2 * record["v(rfout)"]
        s11 = 2 * record["v(rfin)"] - 1
        axis.plot(frequency, 20 * np.log10(abs(s21)), label=f"S21 {mode}")
        axis.plot(frequency, 20 * np.log10(abs(s11)), linestyle="--", label=f"S11 {mode}")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dB")
    axis.set_title("S-parameters at tt, extracted array, sparam bench", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "sparam.png")


if __name__ == "__main__":
    runs = Path(sys.argv[1]) if len(sys.argv) > 1 else RUNS
    transfer(runs)
    step(runs)
    bias(runs)
    sparameters(runs)
