import numpy as np
import pytest

from shred import DataError
from shred.waveform import read


def test_transient_case(cases):
    record = read(cases / "tone.dat")
    assert record.scale_name == "time"
    assert record.scale[0] == 0.0 and record.scale[-1] == pytest.approx(5e-9)
    assert record["v(rfout)"].dtype == float
    assert record["rfout"] is record["v(rfout)"]
    assert len(record.scale) == 400


def test_ac_case_is_complex(cases):
    record = read(cases / "sparam_high.dat")
    assert record.scale_name == "frequency"
    assert len(record.scale) == 21
    v_in = record["v(rfin)"]
    assert np.iscomplexobj(v_in)
    assert v_in[0] == pytest.approx(5.79413118e-01 - 1.09216800e-01j)
    assert record["v(rfout)"][0] == pytest.approx(3.86275412e-01 - 7.28111998e-02j)


def test_unknown_vector_names_the_file(cases):
    with pytest.raises(DataError, match=r"tone\.dat: no vector v\(rfin\)"):
        read(cases / "tone.dat")["v(rfin)"]


def test_missing_file(tmp_path):
    with pytest.raises(DataError, match=r"gain\.dat: no such file"):
        read(tmp_path / "gain.dat")


@pytest.mark.parametrize(
    ("text", "message"),
    [
        ("", "empty file"),
        ("\n\n", "empty file"),
        (" 0.0 1.0\n 1.0 2.0\n", ":1: no header"),
        (" time v(a)\n", "header but no data"),
        (" time v(a)\n 0.0 1.0\n 1.0 x2.0\n", r":3: not a number: 'x2\.0'"),
        (" time v(a)\n 0.0 1.0\n 1.0\n", ":3: 1 values where the header names 2"),
        (" time v(a)\n 0.0 1.0\n 1.0 2.0 3.0\n", ":3: 3 values"),
        (" time v(a)\n 0.0 1.0\n\n 1.0 2.0\n", ":3: 0 values"),
        (" time v(a)\n 0.0 nan\n", ":2: non-finite"),
        (" time v(a)\n 0.0 1.0\n 1.0 2.0e-0", ":3: last line has no newline"),
        (" frequency v(a) v(a) frequency v(b) v(b)\n 1 2 3 1 4 5\n", "wr_singlescale"),
        (" time v(a) v(b) v(a)\n 0 1 2 3\n", "v\\(a\\) repeats"),
    ],
)
def test_garbled_file(tmp_path, text, message):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(DataError, match=message):
        read(path)
