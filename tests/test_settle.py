import numpy as np
import pytest

from shred import DataError, SettleError, cli, settle
from shred.waveform import read


def startup(time, final, tau, begin=1e-6):
    return np.where(time < begin, 0.0, final * (1 - np.exp(-(time - begin) / tau)))


def expected_us(final, tau, stop, tolerance=0.01, begin=1e-6):
    # band around the last sample, which is itself a little short of final
    last = final * (1 - np.exp(-(stop - begin) / tau))
    deviation = tolerance * last
    return (begin - tau * np.log((final - last + deviation) / final)) * 1e6


@pytest.fixture
def record(tmp_path, wrdata):
    time = np.linspace(0, 5e-6, 5001)
    vectors = {"v(vbias)": startup(time, 0.9, 100e-9), "v(xcore.casc)": startup(time, 1.2, 250e-9)}
    return wrdata(tmp_path / "startup.dat", "time", time, vectors)


def test_exponential_settling(record):
    figures = settle.main(["--data", str(record), "--t0", "1e-6"])
    bias = expected_us(0.9, 100e-9, 5e-6) - 1
    cascode = expected_us(1.2, 250e-9, 5e-6) - 1
    assert cascode == pytest.approx(4.605 * 0.25, rel=1e-3)
    assert figures["settle_vbias_us"] == pytest.approx(bias, abs=1e-4)
    assert figures["settle_xcore_casc_us"] == pytest.approx(cascode, abs=1e-4)
    assert figures["settle_us"] == figures["settle_xcore_casc_us"]


def test_tighter_tolerance_without_origin(record):
    figures = settle.main(["--data", str(record), "--tolerance", "0.001"])
    assert figures["settle_vbias_us"] == pytest.approx(expected_us(0.9, 100e-9, 5e-6, 0.001), abs=1e-4)


def test_slow_node_fails(tmp_path, wrdata, capsys):
    time = np.linspace(0, 5e-6, 2001)
    path = wrdata(tmp_path / "startup.dat", "time", time, {"v(vbias)": startup(time, 0.9, 100e-9),
                                                          "v(vref)": startup(time, 1.0, 1.2e-6)})
    assert cli.run(settle.main, ["--data", str(path)], program="shred.settle") == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "v(vref) has not settled" in captured.err


def test_late_glitch_fails(tmp_path, wrdata):
    time = np.linspace(0, 5e-6, 2001)
    value = startup(time, 0.9, 100e-9)
    value[1900] += 0.05
    path = wrdata(tmp_path / "startup.dat", "time", time, {"v(vbias)": value})
    with pytest.raises(SettleError, match="last 20%"):
        settle.measure(read(path), 0.01, 0.0)


def test_node_at_zero_fails(tmp_path, wrdata):
    time = np.linspace(0, 5e-6, 101)
    path = wrdata(tmp_path / "startup.dat", "time", time, {"v(off)": np.zeros_like(time)})
    with pytest.raises(SettleError, match="0 V"):
        settle.measure(read(path), 0.01, 0.0)


def test_clashing_names_fail(tmp_path, wrdata):
    time = np.linspace(0, 1e-6, 11)
    path = wrdata(tmp_path / "startup.dat", "time", time, {"v(a.b)": time + 1, "v(a_b)": time + 1})
    with pytest.raises(DataError, match="clean name"):
        settle.measure(read(path), 0.01, 0.0)


def test_clean_names():
    assert settle.clean_name("v(vbias)") == "vbias"
    assert settle.clean_name("V(xcore.xbias.casc)") == "xcore_xbias_casc"
    assert settle.clean_name("i(vdd)") == "i_vdd"
