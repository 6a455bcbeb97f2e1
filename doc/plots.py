"""Generator of the datasheet plots in doc/, run by `make plots` after `make signoff`.

Every plot reads the run folders of the last `signoff run signoff/shred.toml`
(build/signoff/shred/spec), where every drawn block is extracted.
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

from shred import auto, envelope, model, sparam, waveform  # noqa: E402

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
    axis.set_title("Gain step, extracted blocks, limits 12.5 to 15.5 dB", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, loc="lower left")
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
    figure, (magnitude, stability) = plt.subplots(1, 2, figsize=(8, 3.4), dpi=100)
    for mode, colour in (("high", "C0"), ("low", "C1")):
        net = sparam.load(runs / "sparam" / "tt" / f"sparam_{mode}.dat", 1.0, mode)
        frequency = net.frequency.f / 1e9
        for (row, column), name, style in (((1, 0), "S21", "-"), ((0, 0), "S11", "--"), ((1, 1), "S22", ":")):
            magnitude.semilogx(frequency, 20 * np.log10(abs(net.s[:, row, column])), color=colour, linestyle=style,
                               label=f"{name} {mode}")
        stability.semilogx(frequency, sparam.mu(net.s), color=colour, label=f"{mode} mode")
    magnitude.axvline(2.45, color="0.5", linewidth=0.8)
    magnitude.set_xlabel("frequency (GHz)")
    magnitude.set_ylabel("dB")
    magnitude.set_ylim(-40, 20)
    magnitude.set_title("S-parameters at tt", fontsize=9)
    magnitude.legend(fontsize=6, ncol=2)
    stability.axhline(1, color="0.3", linewidth=0.8)
    stability.set_xlabel("frequency (GHz)")
    stability.set_ylabel("Edwards-Sinsky mu")
    stability.set_title("Stability at tt, limit mu >= 1", fontsize=9)
    stability.legend(fontsize=7)
    for axis in (magnitude, stability):
        axis.grid(True, alpha=0.3)
    figure.suptitle("Drawn blocks extracted, output match schematic, sparam bench", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "sparam.png")


def auto_run(runs):
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4), dpi=100, sharey=True)
    for axis, run in zip(axes, (auto.UP, auto.DOWN)):
        record = waveform.read(runs / "auto" / "tt" / run.name / "auto.dat")
        time = record.scale
        keep = time >= run.burst_start - 0.1e-6
        time, output = time[keep], record["v(rfout)"][keep]
        # the carrier's envelope, one point a carrier period
        starts, peaks = envelope.envelope(time, output, auto.FREQUENCY, run.burst_start, run.stop_time)
        axis.plot(starts * 1e6, 10 * np.log10(peaks**2 / 100 / 1e-3), color="C0", linewidth=0.8,
                  label="RFOUT, each carrier period")
        axis.axhline(auto.THRESHOLD_UP_DBM, color="C3", linestyle="--", linewidth=0.8, label="P_up")
        axis.axhline(auto.THRESHOLD_DOWN_DBM, color="C2", linestyle="--", linewidth=0.8, label="P_dn")
        axis.set_ylim(-35, 10)
        axis.set_xlabel("time (us)")
        axis.grid(True, alpha=0.3)
        logic = axis.twinx()
        logic.plot(time * 1e6, record["v(mode_logic)"][keep], color="C1", linewidth=1, label="MODE")
        logic.plot(time * 1e6, record["v(tx_on)"][keep], color="0.5", linewidth=1, linestyle=":", label="tx_on")
        logic.set_ylim(-0.2, 6)
        title = "up run: low mode, burst over P_up" if run.sense > 0 else "down run: high mode in auto, burst under P_dn"
        axis.set_title(title, fontsize=8)
    axes[0].set_ylabel("output power (dBm)")
    logic.set_ylabel("logic level (V)")
    handles = axes[1].get_legend_handles_labels()[0] + logic.get_legend_handles_labels()[0]
    labels = axes[1].get_legend_handles_labels()[1] + logic.get_legend_handles_labels()[1]
    axes[1].legend(handles, labels, fontsize=7, loc="upper right")
    figure.suptitle("Auto mode at tt, whole circuit with shred_ctrl, extracted blocks, auto bench", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "auto.png")


if __name__ == "__main__":
    runs = Path(sys.argv[1]) if len(sys.argv) > 1 else RUNS
    transfer(runs)
    step(runs)
    bias(runs)
    sparameters(runs)
    auto_run(runs)
