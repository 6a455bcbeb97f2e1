import numpy as np
import pytest

from shred import DataError, package, sparam

SWEEP = np.linspace(0.1e9, 10e9, 199)


def write_case(folder, wrdata, s21_db, mu_dip=None):
    """Four package records: for each bond and mode a matched two-port with |S21| from s21_db[(bond, mode)].

    mu_dip, (bond, mode, frequency), gives that record an output reflection of 0.9 and a reverse
    transmission of 0.2 at one sweep point, which puts mu below 1 there.
    """
    for bond in package.BONDS:
        for mode, level in package.LEVELS.items():
            gain = 10 ** (s21_db[(bond, mode)] / 20)
            s11 = np.full(len(SWEEP), 0.1 + 0j)
            s21 = np.full(len(SWEEP), gain + 0j)
            s12 = np.full(len(SWEEP), 0.001 + 0j)
            s22 = np.full(len(SWEEP), 0.2 + 0j)
            if mu_dip and mu_dip[:2] == (bond, mode):
                index = int(np.argmin(np.abs(SWEEP - mu_dip[2])))
                s22[index] = 0.9
                s12[index] = 0.2
            vectors = {
                "v(rfin)": (1 + s11) / 2,
                "v(rfout)": s21 / 2,
                "rfin_reverse": s12 / 2,
                "rfout_reverse": (1 + s22) / 2,
            }
            wrdata(folder / f"package_{bond}_{level}.dat", "frequency", SWEEP, vectors)


GAINS = {("0.5n", "high"): 12.0, ("0.5n", "low"): -1.5, ("1.5n", "high"): 11.0, ("1.5n", "low"): -1.0}


def test_steps_and_the_one_further_from_14_db(tmp_path, wrdata, monkeypatch):
    write_case(tmp_path, wrdata, GAINS)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    figures = package.main([])
    assert figures["step_05_db"] == pytest.approx(13.5, abs=1e-6)
    assert figures["step_15_db"] == pytest.approx(12.0, abs=1e-6)
    assert figures["step_db"] == pytest.approx(12.0, abs=1e-6)
    assert figures["s21_high_05_db"] == pytest.approx(12.0, abs=1e-6)


def test_least_mu_is_found_in_any_bond_and_mode(tmp_path, wrdata, monkeypatch):
    write_case(tmp_path, wrdata, GAINS, mu_dip=("1.5n", "low", 1.6e9))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    figures = package.main([])
    s = np.array([[0.1, 0.2], [10 ** (-1.0 / 20), 0.9]], dtype=complex)
    assert figures["stability_mu"] == pytest.approx(float(sparam.mu(s)), rel=1e-6)
    assert figures["stability_mu"] < 1
    assert figures["stability_mu_ghz"] == pytest.approx(SWEEP[np.argmin(np.abs(SWEEP - 1.6e9))] / 1e9)
    assert figures["mu_high_05"] > 1


def test_a_missing_bond_fails(tmp_path, wrdata, monkeypatch):
    write_case(tmp_path, wrdata, GAINS)
    (tmp_path / "package_1.5n_0.dat").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(DataError, match="no such file"):
        package.main([])
