import numpy as np
import pytest
import skrf

from shred import DataError, MeasureError, cli, sparam

F0 = 2.45e9
SWEEP = np.linspace(0.1e9, 10e9, 199)


def twoport_files(folder, wrdata, s, source_ac, frequency=SWEEP):
    """Node voltages of a bench whose two-port has the S-parameters s[mode][(i, j)](f), each port driven in turn."""
    for mode in ("high", "low"):
        parameter = {key: np.broadcast_to(value(frequency), frequency.shape) for key, value in s[mode].items()}
        vectors = {
            "v(rfin)": source_ac * (1 + parameter[1, 1]) / 2 + 0j,
            "v(rfout)": source_ac * parameter[2, 1] / 2 + 0j,
            "rfin_reverse": source_ac * parameter[1, 2] / 2 + 0j,
            "rfout_reverse": source_ac * (1 + parameter[2, 2]) / 2 + 0j,
        }
        wrdata(folder / f"sparam_{mode}.dat", "frequency", frequency, vectors)


def straight(at_f0, slope):
    return lambda frequency: at_f0 + slope * (frequency - F0) / 1e9


def constant(value):
    return lambda frequency: np.full(np.shape(frequency), value, dtype=complex)


def node_network(frequency, s11, s21, s12, s22, name="dut"):
    """A network built through sparam.network from the node voltages that a 1 V drive gives."""
    forward = (np.full(len(frequency), (1 + s11) / 2, dtype=complex), np.asarray(s21, dtype=complex) / 2)
    reverse = (np.full(len(frequency), s12 / 2, dtype=complex), np.full(len(frequency), (1 + s22) / 2, dtype=complex))
    return sparam.network(np.asarray(frequency, dtype=float), forward, reverse, 1.0, name)


@pytest.fixture
def run_folder(tmp_path, wrdata, monkeypatch):
    s = {
        "high": {
            (1, 1): straight(0.2 * np.exp(0.5j), 0.05),
            (2, 1): straight(4.0, 0.3j),
            (1, 2): constant(0.01j),
            (2, 2): constant(0.3),
        },
        "low": {
            (1, 1): straight(0.5j, -0.1),
            (2, 1): straight(-0.8, 0.1),
            (1, 2): constant(0.02),
            (2, 2): constant(-0.6j),
        },
    }
    twoport_files(tmp_path, wrdata, s, source_ac=0.5)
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


def test_output_and_reverse(run_folder):
    figures = sparam.main(["--source-ac", "0.5"])
    assert figures["s22_high_db"] == pytest.approx(20 * np.log10(0.3), abs=1e-4)
    assert figures["s22_low_db"] == pytest.approx(20 * np.log10(0.6), abs=1e-4)
    assert figures["s22_db"] == figures["s22_low_db"]
    assert figures["s12_high_db"] == pytest.approx(-40, abs=1e-4)
    assert figures["s12_low_db"] == pytest.approx(20 * np.log10(0.02), abs=1e-4)
    assert figures["s12_db"] == figures["s12_low_db"]


def test_band_edges(run_folder):
    figures = sparam.main(["--source-ac", "0.5"])

    # both edges lie between sweep points, where s21 is linear in frequency
    for edge, frequency in (("2400", 2.400e9), ("2483", 2.4835e9)):
        high = abs(4.0 + 0.3j * (frequency - F0) / 1e9)
        low = abs(-0.8 + 0.1 * (frequency - F0) / 1e9)
        assert figures[f"s21_high_{edge}_db"] == pytest.approx(20 * np.log10(high), abs=1e-6)
        assert figures[f"s21_low_{edge}_db"] == pytest.approx(20 * np.log10(low), abs=1e-6)
        assert figures[f"s21_step_{edge}_db"] == pytest.approx(20 * np.log10(high / low), abs=1e-6)


def test_wrong_source_level_shows(run_folder):
    figures = sparam.main([])
    assert figures["s21_high_db"] == pytest.approx(20 * np.log10(2.0), abs=1e-4)


def test_touchstone_written(run_folder):
    sparam.main(["--source-ac", "0.5"])
    net = skrf.Network(str(run_folder / "sparam_high.s2p"))
    assert net.z0[0, 0] == 50
    s = sparam.at(net, F0)
    assert s[0, 0] == pytest.approx(0.2 * np.exp(0.5j), abs=1e-6)
    assert s[0, 1] == pytest.approx(0.01j, abs=1e-6)
    assert s[1, 1] == pytest.approx(0.3, abs=1e-6)


def test_twoport_from_ngspice(cases):
    networks = {
        mode: sparam.load(cases / f"sparam_twoport_{arm}.dat", 1.0, mode) for mode, arm in (("high", 25), ("low", 100))
    }
    figures = sparam.measure(networks)

    # 50 ohm source into 0.5 pF shunt, then a series arm into 50 ohm
    shunt = 1 / (2j * np.pi * F0 * 0.5e-12)
    for mode, series in (("high", 25.0), ("low", 100.0)):
        arm = series + 50.0
        z_in = shunt * arm / (shunt + arm)
        s11 = (z_in - 50) / (z_in + 50)
        s21 = 2 * z_in / (z_in + 50) * 50 / arm
        z_out = series + shunt * 50 / (shunt + 50)
        s22 = (z_out - 50) / (z_out + 50)
        assert figures[f"s11_{mode}_db"] == pytest.approx(20 * np.log10(abs(s11)), abs=1e-4)
        assert figures[f"s21_{mode}_db"] == pytest.approx(20 * np.log10(abs(s21)), abs=1e-4)
        assert figures[f"s22_{mode}_db"] == pytest.approx(20 * np.log10(abs(s22)), abs=1e-4)
        assert figures[f"s12_{mode}_db"] == pytest.approx(figures[f"s21_{mode}_db"], abs=1e-4)
        s = np.array([[s11, s21], [s21, s22]])
        assert sparam.mu(sparam.at(networks[mode], F0)) == pytest.approx(sparam.mu(s), rel=1e-4)

    # passive, and exactly 1 in the limit of an open port 2, which leaves only the capacitor at port 1
    assert figures["stability_mu"] == pytest.approx(1.0, abs=1e-6)
    assert figures["s11_db"] == figures["s11_low_db"]


def test_matched_attenuator_mu():
    # 6 dB pad: mu = 1 / |S21|^2
    net = node_network([0.1e9, 10e9], 0, [0.5, 0.5], 0.5, 0)
    assert sparam.mu(net.s) == pytest.approx([4.0, 4.0])


def test_active_twoport_mu():
    # delta = 0.25 - 1 = -0.75, so mu = 0.75 / (0.5 + 0.375 + 1)
    net = node_network([0.1e9, 10e9], 0.5, [5.0, 5.0], 0.2, 0.5)
    assert sparam.mu(net.s) == pytest.approx([0.4, 0.4])


def test_unilateral_mu_takes_squared_magnitude():
    # unilateral: mu = 1 / |S22|, which neither |S11| in place of |S11|^2 nor a dB value gives
    s = np.array([[0.6, 0.0], [3.0, 0.5]])
    assert sparam.mu(s) == pytest.approx(2.0)


def test_db_is_twenty_log_of_magnitude():
    assert sparam.db(10.0) == pytest.approx(20.0)
    assert sparam.db(-0.1j) == pytest.approx(-20.0)


def test_perfect_unilateral_match_is_stable():
    s = np.array([[0.2, 0.0], [4.0, 0.0]])
    assert sparam.mu(s) == np.inf


@pytest.mark.parametrize(("high_s21", "low_s21"), [(0.5, 5.0), (5.0, 0.5)])
def test_least_mu_and_its_mode(high_s21, low_s21):
    frequency = np.linspace(0.1e9, 10e9, 100)
    dip = 37
    networks = {}
    for mode, s21 in (("high", high_s21), ("low", low_s21)):
        # an attenuator except at one point, where the active mode has mu = 0.4
        gain = np.full(len(frequency), 0.5, dtype=complex)
        gain[dip] = s21
        s12 = np.where(np.arange(len(frequency)) == dip, 0.2, 0.5)
        s = np.zeros((len(frequency), 2, 2), dtype=complex)
        s[:, 0, 0] = np.where(gain == 5.0, 0.5, 0.01)
        s[:, 1, 1] = s[:, 0, 0]
        s[:, 1, 0] = gain
        s[:, 0, 1] = s12
        networks[mode] = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=50, name=mode)
    figures = sparam.measure(networks)
    active = "high" if high_s21 == 5.0 else "low"
    other = "low" if active == "high" else "high"
    assert figures["stability_mu"] == pytest.approx(0.4)
    assert figures[f"stability_mu_{active}"] == pytest.approx(0.4)
    assert figures[f"stability_mu_{other}"] > 3
    assert figures["stability_mu_frequency_ghz"] == pytest.approx(frequency[dip] / 1e9)


@pytest.mark.parametrize("name", ["s11", "s22", "s12"])
@pytest.mark.parametrize(("high", "low"), [(0.5, 0.2), (0.2, 0.5)])
def test_worse_mode_is_reported(name, high, low):
    frequency = np.array([0.1e9, 10e9])
    networks = {}
    for mode, value in (("high", high), ("low", low)):
        s = {"s11": 0.1, "s22": 0.1, "s12": 0.01}
        s[name] = value
        networks[mode] = node_network(frequency, s["s11"], [1.0, 1.0], s["s12"], s["s22"], mode)
    assert sparam.measure(networks)[f"{name}_db"] == pytest.approx(20 * np.log10(0.5))


def test_sweep_short_of_the_stability_band_fails():
    net = node_network([2e9, 3e9], 0.1, [0.5, 0.5], 0.5, 0.1)
    with pytest.raises(MeasureError, match="does not cover the stability band"):
        sparam.measure({"high": net})


def test_frequency_outside_sweep_fails(run_folder):
    with pytest.raises(MeasureError, match="outside the sweep"):
        sparam.main(["--frequency", "12e9"])


def test_transient_file_is_refused(tmp_path, cases, capsys):
    assert cli.run(sparam.main, ["--high-data", str(cases / "tone.dat")], program="shred.sparam") == 1
    assert "scale is time, expected frequency" in capsys.readouterr().err


def test_missing_low_mode_fails(run_folder, capsys):
    (run_folder / "sparam_low.dat").unlink()
    assert cli.run(sparam.main, [], program="shred.sparam") == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "sparam_low.dat: no such file" in captured.err


def test_forward_drive_alone_fails(cases):
    with pytest.raises(DataError, match="no vector rfin_reverse"):
        sparam.load(cases / "sparam_high.dat", 1.0, "high")


def test_garbled_file_fails(run_folder, capsys):
    path = run_folder / "sparam_high.dat"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert cli.run(sparam.main, [], program="shred.sparam") == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "sparam_high.dat:41: not a number" in captured.err


def test_real_vectors_are_refused(tmp_path, wrdata):
    vectors = {"v(rfin)": [0.5, 0.5], "v(rfout)": [1, 1], "rfin_reverse": [0, 0], "rfout_reverse": [0.5, 0.5]}
    path = wrdata(tmp_path / "sparam_high.dat", "frequency", [0.1e9, 10e9], vectors)
    with pytest.raises(DataError, match="complex"):
        sparam.load(path, 1.0, "high")
