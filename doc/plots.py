"""Generator of doc/compression.png and doc/sparam.png, run by `make plots`."""

import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

import numpy as np

from shred import waveform

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "plots"


def compression():
    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=100)
    for corner in ("tt", "ss_hot", "ss_cold", "ff_cold"):
        with open(RUNS / f"sweep_extracted_{corner}.csv") as handle:
            rows = list(csv.DictReader(handle))
        pout = [float(row["pout_dbm"]) for row in rows]
        gain = [float(row["gain_db"]) for row in rows]
        axis.plot(pout, gain, marker="o", markersize=3, label=corner)
    axis.set_xlabel("output power (dBm)")
    axis.set_ylabel("power gain, high mode (dB)")
    axis.set_title("Compression, extracted array, make compress", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "compression.png")


def sparameters():
    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=100)
    for mode in ("high", "low"):
        record = waveform.read(RUNS / f"sparam_{mode}.dat")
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
    compression()
    sparameters()
