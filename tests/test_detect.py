import math
import random
import shutil

import numpy as np
import pytest
from conftest import install_ngspice

from shred import DataError, MeasureError, SimulationError, detect
from shred.spectrum import available_peak

HALF = 0.9
VDD = 1.8
UP_DBM = -10.02
DOWN_DBM = -11.97
TAP_FARADS = 300e-15
PERIOD = 1.0 / detect.FREQUENCY

# edges of the synthetic DET records, in s after each event
RISE = 25e-9
FALL = 30e-9
BURST = 40e-9
ENABLE = 300e-9


def peak(dbm):
    # a 50 ohm source's open-circuit peak is twice the peak it gives into 50 ohm
    return available_peak(dbm, detect.LOAD_OHMS) / 2.0


def write_probe(wrdata, path, dbm, high):
    time = np.arange(60 * 32) * PERIOD / 32
    phase = 2.0 * math.pi * detect.FREQUENCY * time
    voltage = peak(dbm) * np.sin(phase)
    current = TAP_FARADS * peak(dbm) * 2.0 * math.pi * detect.FREQUENCY * np.cos(phase)
    det = np.full_like(time, VDD if high else 0.0)
    wrdata(path, "time", time, {"v(rfout)": voltage, "v(det)": det, "i(vtap)": current})


def write_search(wrdata, folder, name, threshold_dbm, low, high, steps=detect.STEPS):
    # the deck's bisection, in dB about -10 dBm
    for index in range(steps):
        middle = 0.5 * (low + high)
        level = -10.0 + middle
        above = level > threshold_dbm
        write_probe(wrdata, folder / f"{name}_{index}.dat", level, above)
        if above:
            high = middle
        else:
            low = middle


def write_guided_search(wrdata, folder, name, threshold_dbm, points):
    # probes in the order a guided search might take them, on the deck's grid of 8 dB in 256 cells
    for index, point in enumerate(points):
        level = -10.0 - 4.0 + point * 8.0 / 256
        write_probe(wrdata, folder / f"{name}_{index}.dat", level, level > threshold_dbm)


def write_edge(wrdata, path, start, stop, edge, rising=True):
    time = np.linspace(0.0, stop, int(round(stop / 0.1e-9)) + 1)
    det = np.where(time >= start + edge, VDD, 0.0)
    if not rising:
        det = VDD - det
    wrdata(path, "time", time, {"v(det)": det})


def write_idle(wrdata, path, high, supply, idet):
    time = np.linspace(0.0, 200e-9, 401)
    det = np.full_like(time, VDD if high else 0.0)
    wrdata(path, "time", time, {"v(det)": det, "i(vsupply)": np.full_like(time, supply),
                                "i(videt)": np.full_like(time, idet)})


def write_run(wrdata, folder, idle=(False, False)):
    write_search(wrdata, folder, "up", UP_DBM, -3.0, 3.0)
    write_search(wrdata, folder, "down", DOWN_DBM, -5.0, 1.0)
    write_idle(wrdata, folder / "idle_low.dat", idle[0], 30e-6, 12.5e-6)
    write_idle(wrdata, folder / "idle_high.dat", idle[1], 31e-6, 12.5e-6)
    write_idle(wrdata, folder / "off.dat", False, 1e-9, 1e-9)
    write_edge(wrdata, folder / "rise.dat", detect.STEP_TIME, 280e-9, RISE)
    write_edge(wrdata, folder / "fall.dat", detect.STEP_TIME, 280e-9, FALL, rising=False)
    write_edge(wrdata, folder / "burst.dat", detect.EDGE_TIME, 120e-9, BURST)
    write_edge(wrdata, folder / "enable.dat", detect.EDGE_TIME, 500e-9, ENABLE)
    write_edge(wrdata, folder / "enable_idle.dat", detect.EDGE_TIME, 500e-9, 1.0)
    return folder


def test_tone_of_100_mv_is_minus_10_dbm(wrdata, tmp_path):
    write_probe(wrdata, tmp_path / "probe.dat", -10.0, False)
    record = detect.waveform.read(tmp_path / "probe.dat")
    assert peak(-10.0) == pytest.approx(0.1, rel=1e-9)
    assert detect.tone_dbm(record) == pytest.approx(-10.0, abs=0.01)


def test_run_with_known_answers(wrdata, tmp_path):
    figures = detect.measure(write_run(wrdata, tmp_path), HALF)
    assert figures["up_dbm"] == pytest.approx(UP_DBM, abs=0.025)
    assert figures["down_dbm"] == pytest.approx(DOWN_DBM, abs=0.025)
    assert figures["hyst_db"] == pytest.approx(figures["up_dbm"] - figures["down_dbm"], abs=1e-12)
    assert figures["det_idle"] == 0
    assert figures["idd_on_ua"] == pytest.approx(43.5, abs=0.01)
    assert figures["idd_off_ua"] == pytest.approx(0.002, abs=1e-6)
    assert figures["rise_ns"] == pytest.approx(RISE * 1e9, abs=0.1)
    assert figures["fall_ns"] == pytest.approx(FALL * 1e9, abs=0.1)
    assert figures["burst_ns"] == pytest.approx(BURST * 1e9, abs=0.1)
    assert figures["enable_ns"] == pytest.approx(ENABLE * 1e9, abs=0.1)
    assert figures["enable_idle_ns"] == 0
    assert figures["tap_ff"] == pytest.approx(TAP_FARADS * 1e15, rel=1e-3)


@pytest.mark.parametrize("idle", [(True, False), (False, True)])
def test_det_idle_is_the_worse_mode(wrdata, tmp_path, idle):
    assert detect.measure(write_run(wrdata, tmp_path, idle), HALF)["det_idle"] == 1


def test_threshold_does_not_depend_on_probe_order():
    probes = [detect.Probe(-10.5, False), detect.Probe(-9.93, True), detect.Probe(-9.96, False),
              detect.Probe(-9.0, True), detect.Probe(-9.91, True)]
    shuffled = list(probes)
    random.Random(3).shuffle(shuffled)
    assert detect.threshold(probes) == pytest.approx(-9.945)
    assert detect.threshold(shuffled) == pytest.approx(-9.945)
    assert detect.threshold(list(reversed(probes))) == pytest.approx(-9.945)


@pytest.mark.parametrize(("probes", "message"), [
    ([detect.Probe(-11.0, False), detect.Probe(-10.0, False)], "outside the search"),
    ([detect.Probe(-11.0, True), detect.Probe(-10.0, True)], "outside the search"),
    ([detect.Probe(-10.0, True), detect.Probe(-9.98, False)], "not monotone"),
    ([detect.Probe(-10.1, False), detect.Probe(-10.0, True)], "resolution"),
])
def test_bad_search_fails(probes, message):
    with pytest.raises(MeasureError, match=message):
        detect.threshold(probes)


def test_missing_record_fails(wrdata, tmp_path):
    (write_run(wrdata, tmp_path) / "burst.dat").unlink()
    with pytest.raises(DataError, match="no such file"):
        detect.measure(tmp_path, HALF)


@pytest.mark.parametrize(("case", "message"), [
    ("detect_garbled.dat", "not a number"),
    ("detect_cut.dat", "no newline"),
])
def test_bad_record_fails(wrdata, tmp_path, cases, case, message):
    shutil.copy(cases / case, write_run(wrdata, tmp_path) / "rise.dat")
    with pytest.raises(DataError, match=message):
        detect.measure(tmp_path, HALF)


def test_step_that_never_crosses_fails(wrdata, tmp_path):
    write_edge(wrdata, write_run(wrdata, tmp_path) / "fall.dat", detect.STEP_TIME, 280e-9, 1.0, rising=False)
    with pytest.raises(MeasureError, match="does not fall"):
        detect.measure(tmp_path, HALF)


@pytest.mark.parametrize("script", [
    "#!/bin/sh\nexit 1\n",
    "#!/bin/sh\necho 'Error: measure det_end failed'\n",
])
def test_simulation_failure_fails(run_folder, tmp_path, monkeypatch, script):
    install_ngspice(tmp_path, monkeypatch, script)
    with pytest.raises(SimulationError):
        detect.main([])


def test_deck_takes_the_search_settings():
    text = detect.sweep.deck_text(detect.DECK.read_text(), "/h.sp", "/n.sp", detect.REFERENCE_PEAK,
                                  search_steps="7", probe_time="90n")
    assert ".param source_peak = 0.1\n" in text
    assert ".param search_steps = 7\n" in text
    assert ".param probe_time = 90n\n" in text
    assert "set num_threads=1" in text
    assert text.index('.include "/h.sp"') < text.index("xdut ")


def test_command_line_refuses_an_empty_search(run_folder):
    with pytest.raises(MeasureError, match="at least one step"):
        detect.main(["--steps", "0"])



@pytest.mark.parametrize("rising", [True, False])
def test_decision_is_the_time_average_of_det(rising):
    # DET switches 0.2 ns into the last 2 ns, sampled densely before it switches, so the plain mean of
    # the samples lies on the other side of half from the time average that the deck's meas avg takes
    end = 100e-9
    switch = end - 1.8e-9
    time = np.unique(np.concatenate((
        np.linspace(0.0, end - 2.1e-9, 50),
        np.linspace(end - 2e-9, switch - 1e-12, 200),
        np.linspace(switch, end, 5),
    )))
    before, after = (0.0, VDD) if rising else (VDD, 0.0)
    det = np.where(time < switch, before, after)
    record = detect.waveform.Record("probe.dat", "time", time, {"v(det)": det})
    inside = time >= end - 2e-9
    assert (det[inside].mean() > HALF) != rising
    assert detect.final_level(record, HALF) == rising


def test_circuit_files_follow_the_netlist():
    text = detect.sweep.deck_text(detect.DECK.read_text(), "/h.sp", "/n.sp", detect.REFERENCE_PEAK)
    text = detect.with_includes(text, ["circuits/shred_bias.sp"])
    line = f'.include "{detect.sweep.ROOT / "circuits" / "shred_bias.sp"}"'
    assert text.index('.include "/n.sp"') < text.index(line) < text.index("xbias ")
    assert text.startswith("shred detector bench")


def test_missing_circuit_file_fails():
    with pytest.raises(DataError, match="no such circuit file"):
        detect.with_includes("title\n.include a\n.include b\nbody\n", ["circuits/none.sp"])


def test_search_reads_every_probe_the_deck_ran(wrdata, tmp_path):
    write_guided_search(wrdata, tmp_path, "up", UP_DBM, [128, 192, 130, 127, 129])
    assert detect.search(tmp_path, "up", HALF) == pytest.approx(-14.0 + 127.5 * 8.0 / 256, abs=0.001)


def test_search_with_a_missing_probe_fails(wrdata, tmp_path):
    write_guided_search(wrdata, tmp_path, "up", UP_DBM, [128, 192, 130, 127, 129])
    (tmp_path / "up_2.dat").unlink()
    with pytest.raises(DataError, match="not numbered 0 to 3"):
        detect.search(tmp_path, "up", HALF)


def test_search_with_no_probe_fails(wrdata, tmp_path):
    write_guided_search(wrdata, tmp_path, "down", DOWN_DBM, [128, 64])
    with pytest.raises(DataError, match="no record of the up search"):
        detect.search(tmp_path, "up", HALF)


def test_guided_search_that_ends_wide_fails(wrdata, tmp_path):
    write_guided_search(wrdata, tmp_path, "up", UP_DBM, [128, 192, 126, 131])
    with pytest.raises(MeasureError, match="up search: .*resolution"):
        detect.search(tmp_path, "up", HALF)


@pytest.mark.parametrize("rising", [True, False])
def test_step_record_that_stops_at_its_crossing(wrdata, tmp_path, rising):
    # the deck stops a step run at the first sample past half after the step
    time = np.linspace(0.0, 280e-9, 2801)
    ramp = np.clip((time - detect.STEP_TIME - 29.97e-9) / 1e-9, 0.0, 1.0) * VDD
    det = ramp if rising else VDD - ramp
    past = (det > HALF) if rising else (time > detect.STEP_TIME) & (det < HALF)
    stop = int(np.flatnonzero(past)[0]) + 1
    wrdata(tmp_path / "full.dat", "time", time, {"v(det)": det})
    wrdata(tmp_path / "cut.dat", "time", time[:stop], {"v(det)": det[:stop]})
    whole = detect.edge_after(detect.waveform.read(tmp_path / "full.dat"), detect.STEP_TIME, HALF, rising)
    stopped = detect.edge_after(detect.waveform.read(tmp_path / "cut.dat"), detect.STEP_TIME, HALF, rising)
    assert stopped == pytest.approx(30.47e-9, abs=1e-12)
    assert stopped == whole


def test_breakpoints_follow_each_reset():
    # reset drops a breakpoint, so every stop must come between a reset and its tran
    lines = [line.strip() for line in detect.DECK.read_text().splitlines()]
    stops = [index for index, line in enumerate(lines) if line.startswith("stop when")]
    assert len(stops) == 4
    for index in stops:
        assert lines[index - 1] == "reset"
        assert lines[index + 1].startswith("tran ")


def test_probe_records_need_the_steering_nets():
    # ngspice writes no record when a vector is missing, so a probe record exists only if RD and SD do
    lines = [line.strip() for line in detect.DECK.read_text().splitlines()]
    measured = {line.split()[-3] for line in lines if line.startswith("meas tran") and "xdut." in line}
    (record,) = [line for line in lines if line.startswith("wrdata {$search}")]
    assert measured == {"v(xdut.rd)", "v(xdut.sd)"}
    assert measured <= set(record.split())
