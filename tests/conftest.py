import os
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


def install_ngspice(folder, monkeypatch, script_text):
    """Put an executable stand-in named ngspice first on PATH."""
    script = folder / "bin" / "ngspice"
    script.parent.mkdir()
    script.write_text(script_text)
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{script.parent}{os.pathsep}{os.environ['PATH']}")


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    """A run folder with the environment that signoff gives a command bench."""
    header = tmp_path / "header.sp"
    header.write_text(".param vdd=1.8\n")
    netlist = tmp_path / "netlist.sp"
    netlist.write_text("")
    folder = tmp_path / "run"
    folder.mkdir()
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    return folder
