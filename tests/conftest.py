import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


def write_wrdata(path, scale_name, scale, vectors):
    """Write vectors the way ngspice wrdata does, complex ones as real and imaginary columns."""
    names = [scale_name]
    columns = [np.asarray(scale, dtype=float)]
    for name, value in vectors.items():
        value = np.asarray(value)
        if np.iscomplexobj(value):
            names += [name, name]
            columns += [value.real, value.imag]
        else:
            names.append(name)
            columns.append(value.astype(float))
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    for row in zip(*columns):
        lines.append(" " + "".join(f"{value: .8e} " for value in row))
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


@pytest.fixture
def wrdata():
    return write_wrdata


@pytest.fixture
def cases():
    return CASES
