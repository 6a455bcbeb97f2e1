import re

import numpy as np
import pytest

from conftest import ROOT
from shred import DataError, WindowError, cli, overdrive, waveform

F0 = overdrive.FREQUENCY
PERIOD = 1 / F0
POINTS = 64


def carrier(cycles=3):
    """Time and sin(wt) with a point on every quarter period."""
    time = np.arange(cycles * POINTS + 1) * PERIOD / POINTS
    return time, np.sin(2 * np.pi * F0 * time)


def nets_at_rest(time):
    """Every net of the segment devices, the detector's sensing device and the supply, quiet."""
    nets = {name: np.zeros_like(time) for name in ("vdd", "vss", "xdut.xcore.casc", "xdut.xcore.out", "xdut.xcore.sw")}
    nets["vdd"] += 1.8
    nets["xdut.xcore.casc"] += 1.8
    nets["xdut.xcore.out"] += 1.8
    for number in range(1, 6):
        nets[f"xdut.xcore.g{number}"] = np.full_like(time, 0.5)
        nets[f"xdut.xcore.xarray.d{number}"] = np.full_like(time, 0.7)
        nets[f"xdut.xcore.s{number}"] = np.full_like(time, 0.02)
        nets[f"xdut.xcore.b{number}"] = np.full_like(time, 0.5)
    nets["xdut.xcore.xdetect.sg"] = np.full_like(time, 1.0)
    nets["xdut.xcore.xdetect.sd"] = np.full_like(time, 1.1)
    return nets


def record(time, nets, path="test.dat"):
    return waveform.Record(path, "time", time, {f"v({name})": value for name, value in nets.items()})


THIN = overdrive.Device("m", "nfet_01v8", gate="g", drain="d", source="s", body="b")
THICK = overdrive.Device("m", "nfet_g5v0d10v5", gate="g", drain="d", source="s", body="b")


def margins_of(device, nets):
    time, _ = carrier()
    margins, _ = overdrive.load_margins(record(time, {**nets, "vdd": np.full_like(time, 1.8)}), 0, 3, [device])
    return {margin.pair: margin.value for margin in margins}


def test_thin_oxide_pairs():
    time, wave = carrier()
    nets = {"g": 0.5 + 0.8 * wave, "d": 0.7 - 0.6 * wave, "s": 0.02 * wave, "b": np.zeros_like(time)}
    margins = margins_of(THIN, nets)
    assert len(margins) == 6
    assert margins["gate", "drain"] == pytest.approx(1.98 - 1.6)
    assert margins["gate", "source"] == pytest.approx(1.98 - 1.28)
    assert margins["gate", "body"] == pytest.approx(1.98 - 1.3)
    assert margins["drain", "source"] == pytest.approx(1.98 - 1.32)
    assert margins["drain", "body"] == pytest.approx(1.98 - 1.3)
    assert margins["source", "body"] == pytest.approx(1.98 - 0.02)


def test_thick_oxide_limits_by_pair():
    time, wave = carrier()
    nets = {"g": np.full_like(time, 1.8), "d": 1.8 + 8.1 * wave, "s": np.full_like(time, 0.7), "b": np.zeros_like(time)}
    margins = margins_of(THICK, nets)

    # gate pairs to 5.5 V, drain pairs to 10.5 V, and source to body is not limited
    assert set(margins) == {("gate", "source"), ("gate", "drain"), ("gate", "body"), ("drain", "source"), ("drain", "body")}
    assert margins["gate", "drain"] == pytest.approx(5.5 - 8.1)
    assert margins["gate", "source"] == pytest.approx(5.5 - 1.1)
    assert margins["drain", "source"] == pytest.approx(10.5 - 8.1 - 1.1)
    assert margins["drain", "body"] == pytest.approx(10.5 - 9.9)


def test_negative_swing_counts():
    time, wave = carrier()
    nets = {"g": -1.5 * np.abs(wave), "d": np.zeros_like(time), "s": np.zeros_like(time), "b": np.zeros_like(time)}
    assert margins_of(THIN, nets)["gate", "source"] == pytest.approx(0.48)


def test_device_without_limits_fails():
    time, _ = carrier()
    device = overdrive.Device("q1", "npn_05v5", gate="g", drain="d", source="s", body="b")
    nets = {name: np.zeros_like(time) for name in ("g", "d", "s", "b", "vdd")}
    with pytest.raises(DataError, match="q1: no voltage limits for model npn_05v5"):
        overdrive.load_margins(record(time, nets), 0, 3, [device])


def segment_records(swings):
    """One record for each load, with M1's gate of segment 3 swinging by swings[load] about 0.5 V."""
    time, wave = carrier()
    records = {}
    for load, swing in swings.items():
        nets = nets_at_rest(time)
        nets["xdut.xcore.g3"] = 0.5 + swing * wave
        nets["vdd"] = 1.8 + 0.05 * swing * wave
        records[load] = record(time, nets, f"{load}.dat")
    return records


@pytest.mark.parametrize(("first", "second"), [(1.2, 0.9), (0.9, 1.2)])
def test_least_over_loads(first, second):
    records = segment_records({"matched": first, "vswr180": second})
    figures, least, every = overdrive.measure(records, 0, 3)
    worse = "matched" if first > second else "vswr180"
    assert figures["overdrive_margin_v"] == pytest.approx(1.98 - 1.7)
    assert figures["overdrive_margin_matched_v"] == pytest.approx(1.98 - 0.5 - first)
    assert figures["overdrive_margin_vswr180_v"] == pytest.approx(1.98 - 0.5 - second)
    assert (least.device, least.pair, least.load) == ("m1_3", ("gate", "body"), worse)
    assert figures["vdd_peak_v"] == pytest.approx(1.8 + 0.05 * 1.2)
    assert len(every) == 2 * (10 * 6 + 6 * 5)


def test_window_is_only_the_cycles_asked_for():
    time, wave = carrier()
    nets = nets_at_rest(time)

    # a spike in the first cycle lies outside a window from the second
    nets["xdut.xcore.xarray.d2"] = np.where(time < PERIOD, 0.7 + 2.0 * np.abs(wave), 0.7)
    margins, _ = overdrive.load_margins(record(time, nets), PERIOD, 2)
    assert min(margin.value for margin in margins) == pytest.approx(1.98 - 0.7)
    margins, _ = overdrive.load_margins(record(time, nets), 0, 2)
    assert min(margin.value for margin in margins) == pytest.approx(1.98 - 2.7)


def test_short_record_fails():
    time, _ = carrier(cycles=3)
    with pytest.raises(WindowError, match="after the record ends"):
        overdrive.load_margins(record(time, nets_at_rest(time)), PERIOD, 3)


def test_window_before_record_fails():
    time, _ = carrier()
    with pytest.raises(WindowError, match="before the record starts"):
        overdrive.load_margins(record(time + 1e-9, nets_at_rest(time)), 0, 1)


def test_missing_net_fails():
    time, _ = carrier()
    nets = nets_at_rest(time)
    del nets["xdut.xcore.xarray.d4"]
    with pytest.raises(DataError, match=r"no vector xdut\.xcore\.xarray\.d4"):
        overdrive.load_margins(record(time, nets), 0, 3)


def write_record(path, time, nets):
    """Write nets the way the bench's wrdata does, names in full and space-separated."""
    lines = [" " + " ".join(f"{name:<17}" for name in ["time", *nets])]
    for row in zip(time, *nets.values()):
        lines.append(" " + " ".join(f"{value: .10e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    time = np.arange(30 * POINTS + 1) * PERIOD / POINTS
    wave = np.sin(2 * np.pi * F0 * time)
    for number, load in enumerate(overdrive.LOADS):
        nets = nets_at_rest(time)
        nets["xdut.xcore.out"] = 1.8 + (3.0 + 0.5 * number) * wave
        nets["vdd"] = 1.8 + 0.01 * number * wave
        write_record(tmp_path / f"overdrive_{load}.dat", time, nets)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def test_bench_files(run_folder, capsys):
    start = f"{20 * PERIOD:.12g}"
    assert cli.run(overdrive.main, ["--start", start], program="shred.overdrive") == 0
    output = capsys.readouterr().out

    # M2's drain peaks at 1.8 + 5.0 V on the last load, 5.0 V above its gate
    assert "least margin: m2_1 gate to drain at load vswr270" in output
    assert "overdrive_margin_v = 0.5\n" in output
    assert "overdrive_margin_vswr180_v = 1\n" in output
    assert "overdrive_margin_matched_v = 1.28\n" in output
    assert "vdd_peak_v = 1.84\n" in output
    table = (run_folder / "overdrive_margins.csv").read_text().splitlines()
    assert table[0] == "load,device,pair,limit_v,peak_v,margin_v"
    assert table[1].startswith("vswr270,m2_")
    assert len(table) == 1 + 5 * (10 * 6 + 6 * 5)


def test_garbled_record_fails(run_folder, capsys):
    path = run_folder / "overdrive_vswr90.dat"
    lines = path.read_text().splitlines()
    lines[7] = lines[7].replace("e", "#", 1)
    path.write_text("\n".join(lines) + "\n")
    assert cli.run(overdrive.main, [], program="shred.overdrive") == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "overdrive_vswr90.dat:8: not a number" in captured.err


def test_bench_record_too_short(run_folder, capsys):
    assert cli.run(overdrive.main, ["--start", f"{28 * PERIOD:.12g}", "--cycles", "4"], program="shred.overdrive") == 1
    assert "after the record ends" in capsys.readouterr().err


def test_missing_load_fails(run_folder, capsys):
    (run_folder / "overdrive_vswr0.dat").unlink()
    assert cli.run(overdrive.main, [], program="shred.overdrive") == 1
    assert "overdrive_vswr0.dat: no such file" in capsys.readouterr().err


def test_segment_devices():
    devices = {device.name: device for device in overdrive.DEVICES}
    assert len(devices) == 16
    assert devices["detector_sense"].gate == "xdut.xcore.xdetect.sg" and devices["detector_sense"].model == "nfet_g5v0d10v5"
    assert devices["m1_4"].source == "xdut.xcore.s4" and devices["m1_4"].body == "vss"
    assert devices["m2_4"].source == devices["m1_4"].drain == "xdut.xcore.xarray.d4"
    assert devices["m2_4"].drain == "xdut.xcore.out" and devices["m2_4"].model == "nfet_g5v0d10v5"
    assert devices["m3_1"].gate == "vss" and devices["m3_2"].gate == "xdut.xcore.sw"
    assert devices["m3_5"].drain == "xdut.xcore.b5"


def test_deck_saves_every_device_net():
    text = (ROOT / "benches" / "overdrive.sp").read_text()
    saved = set()
    for line in re.findall(r"^\s*set nets = \((.*)\)", text, flags=re.MULTILINE):
        for name in line.split():
            if name == "$nets":
                continue
            if "{$segment}" in name:
                saved.update(name.replace("{$segment}", str(number)) for number in range(1, 6))
            else:
                saved.add(name)
    needed = {overdrive.VDD} | {device.net(terminal) for device in overdrive.DEVICES for terminal in overdrive.TERMINALS}
    assert needed <= saved
