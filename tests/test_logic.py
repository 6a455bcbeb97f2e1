import os
import sys

import pytest

from shred import DataError, SimulationError, cli, logic

LOG = """mismatch at 218750 ps: mode 1 ready 0 det_en 0, model mode 0 ready 0 det_en 0
40004 cycles: 62 changes in start-up, 161 in settle, 640 while ready, 692 ready rises, 84 resets
auto: 418 changes, 171 short det pulses, 444 det changes in settle, 33 gaps in high mode, 25 tx_on rises in a debounce, 46 resets, auto_en rises 114 low 52 high, falls 71 low 52 high
errors = 3
tests/logic/shred_ctrl_tb.sv:387: $finish called at 1250125000 (1ps)
"""


def install(folder, name, text):
    script = folder / name
    script.write_text(f"#!{sys.executable}\n{text}")
    script.chmod(0o755)


def test_good_log():
    assert logic.figure(LOG, "errors") == 3
    assert logic.figure("reset_unknowns = 0\n", "reset_unknowns") == 0


def test_missing_line_fails():
    with pytest.raises(DataError, match="no 'reset_unknowns = N' line"):
        logic.figure(LOG, "reset_unknowns")


@pytest.mark.parametrize("line", ["errors = x", "errors = -1", "errors = 3 of 4", "errors=3", "errors = "])
def test_garbled_value_fails(line):
    with pytest.raises(DataError, match="garbled"):
        logic.figure(f"{line}\n", "errors")


def test_duplicated_line_fails():
    with pytest.raises(DataError, match="2 'errors' lines"):
        logic.figure(LOG + "errors = 0\n", "errors")


def test_missing_tool_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cli.run(logic.main, [], program="shred.logic") == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.count("\n") == 1
    assert "iverilog is not on PATH" in captured.err


def test_unfinished_bench_fails(tmp_path, monkeypatch):
    install(tmp_path, "iverilog", "")
    install(tmp_path, "vvp", 'print("errors = 1")\nprint("FATAL: the stimulus did not end")\nraise SystemExit(1)\n')
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SimulationError, match="vvp exit 1: FATAL: the stimulus did not end"):
        logic.main([])


def test_benches_pass(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main([]) == {"errors": 0, "reset_unknowns": 0}
    assert (tmp_path / "shred_ctrl_tb.log").is_file()
