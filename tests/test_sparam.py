import numpy as np
import pytest
import skrf

from shred import DataError, MeasureError, cli, sparam

F0 = 2.45e9


def reflection_files(folder, wrdata, gamma, s21, source_ac):
    """Node voltages of a bench whose input reflects gamma(f) and passes s21(f)."""
    frequency = np.linspace(2e9, 3e9, 11)
    for mode in ("high", "low"):
        v_in = source_ac * (1 + gamma[mode](frequency)) / 2
        v_out = source_ac * s21[mode](frequency) / 2 + 0j
        wrdata(folder / f"sparam_{mode}.dat", "frequency", frequency, {"v(rfin)": v_in, "v(rfout)": v_out})


def straight(at_f0, slope):
    return lambda frequency: at_f0 + slope * (frequency - F0) / 1e9


@pytest.fixture
def run_folder(tmp_path, wrdata, monkeypatch):
    gamma = {"high": straight(0.2 * np.exp(0.5j), 0.05), "low": straight(0.5j, -0.1)}
    s21 = {"high": straight(4.0, 0.3j), "low": straight(-0.8, 0.1)}
    reflection_files(tmp_path, wrdata, gamma, s21, source_ac=0.5)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def test_known_reflection(run_folder):
    figures = sparam.main(["--source-ac", "0.5"])
    assert figures["s11_high_db"] == pytest.approx(20 * np.log10(0.2), abs=1e-4)
    assert figures["s11_low_db"] == pytest.approx(20 * np.log10(0.5), abs=1e-4)
    assert figures["s11_db"] == figures["s11_low_db"]
    assert figures["s21_high_db"] == pytest.approx(20 * np.log10(4.0), abs=1e-4)
    assert figures["s21_low_db"] == pytest.approx(20 * np.log10(0.8), abs=1e-4)
    assert figures["s21_step_db"] == pytest.approx(20 * np.log10(4.0 / 0.8), abs=1e-4)


def test_wrong_source_level_shows(run_folder):
    figures = sparam.main([])
    assert figures["s21_high_db"] == pytest.approx(20 * np.log10(2.0), abs=1e-4)


def test_touchstone_written(run_folder):
    sparam.main(["--source-ac", "0.5"])
    net = skrf.Network(str(run_folder / "sparam_high.s2p"))
    assert net.z0[0, 0] == 50
    s = sparam.at(net, F0)
    assert s[0, 0] == pytest.approx(0.2 * np.exp(0.5j), abs=1e-6)
    assert s[0, 1] == 0 and s[1, 1] == 0


def test_divider_from_ngspice(cases):
    networks = {mode: sparam.load(cases / f"sparam_{mode}.dat", 1.0, mode) for mode in ("high", "low")}
    figures = sparam.measure(networks)

    # 50 ohm source into 0.5 pF shunt, then a series arm into 50 ohm
    shunt = 1 / (2j * np.pi * F0 * 0.5e-12)
    for mode, series in (("high", 25.0), ("low", 100.0)):
        arm = series + 50.0
        z_in = shunt * arm / (shunt + arm)
        s11 = (z_in - 50) / (z_in + 50)
        s21 = 2 * z_in / (z_in + 50) * 50 / arm
        assert figures[f"s11_{mode}_db"] == pytest.approx(20 * np.log10(abs(s11)), abs=1e-4)
        assert figures[f"s21_{mode}_db"] == pytest.approx(20 * np.log10(abs(s21)), abs=1e-4)
    assert figures["s11_db"] == figures["s11_low_db"]


def test_frequency_outside_sweep_fails(run_folder):
    with pytest.raises(MeasureError, match="outside the sweep"):
        sparam.main(["--frequency", "3.5e9"])


def test_transient_file_is_refused(tmp_path, cases, capsys):
    assert cli.run(sparam.main, ["--high-data", str(cases / "tone.dat")], program="shred.sparam") == 1
    assert "scale is time, expected frequency" in capsys.readouterr().err


def test_missing_low_mode_fails(run_folder, capsys):
    (run_folder / "sparam_low.dat").unlink()
    assert cli.run(sparam.main, [], program="shred.sparam") == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "sparam_low.dat: no such file" in captured.err


def test_real_vectors_are_refused(tmp_path, wrdata):
    path = wrdata(tmp_path / "sparam_high.dat", "frequency", [2e9, 3e9], {"v(rfin)": [0.5, 0.5], "v(rfout)": [1, 1]})
    with pytest.raises(DataError, match="complex"):
        sparam.load(path, 1.0, "high")


@pytest.mark.parametrize(("high", "low"), [(0.5, 0.2), (0.2, 0.5)])
def test_worse_mode_is_reported(high, low):
    frequency = np.array([2e9, 3e9])
    networks = {
        mode: sparam.network(frequency, np.full(2, (1 + gamma) / 2 + 0j), np.full(2, 1 + 0j), 1.0, mode)
        for mode, gamma in (("high", high), ("low", low))
    }
    assert sparam.measure(networks)["s11_db"] == pytest.approx(20 * np.log10(0.5))
