import os

import pytest

from shred import DataError, runtime


def run_folder(path, start, end, names=("run",)):
    path.mkdir(parents=True)
    for name in names:
        command = path / f"{name}.log.cmd"
        log = path / f"{name}.log"
        command.write_text("ngspice -b run.sp\n")
        log.write_text("done\n")
        os.utime(command, (start, start))
        os.utime(log, (end, end))
    return path


def test_rows_and_faults_are_summed_apart(tmp_path):
    top = tmp_path / "shred"
    run_folder(top / "spec" / "gain" / "tt", 1000, 1100, names=("run", "post"))
    run_folder(top / "spec" / "gain" / "ss_hot", 1000, 1130)
    run_folder(top / "spec" / "auto" / "tt", 2000, 2600, names=("command",))
    run_folder(top / "faults" / "casc" / "spec" / "model" / "tt", 3000, 3050, names=("command",))
    sums = runtime.sums([top])
    assert sums[("shred", "gain")]["rows"] == [2, pytest.approx(230)]
    assert sums[("shred", "auto")]["rows"] == [1, pytest.approx(600)]
    assert sums[("shred", "model")]["faults"] == [1, pytest.approx(50)]
    assert sums[("shred", "model")]["rows"] == [0, 0.0]


def test_extraction_logs_are_not_runs(tmp_path):
    top = tmp_path / "shred"
    run_folder(top / "spec" / "gain" / "tt", 0, 10)
    run_folder(top / "cells" / "shred_array", 0, 500, names=("extract",))
    assert list(runtime.sums([top])) == [("shred", "gain")]


def test_a_command_without_its_log_fails(tmp_path):
    top = tmp_path / "shred"
    folder = run_folder(top / "spec" / "gain" / "tt", 0, 10)
    (folder / "run.log").unlink()
    with pytest.raises(DataError, match="has no log run.log"):
        runtime.sums([top])


def test_a_folder_without_runs_fails(tmp_path):
    (tmp_path / "shred" / "spec").mkdir(parents=True)
    with pytest.raises(DataError, match="no bench run folder"):
        runtime.sums([tmp_path / "shred"])


def test_a_missing_folder_fails(tmp_path):
    with pytest.raises(DataError, match="no such run folder"):
        runtime.sums([tmp_path / "absent"])


def test_the_table_gives_hours_in_all():
    sums = {("shred", "gain"): {"rows": [2, 5400.0], "faults": [1, 1800.0]}}
    lines = runtime.table(sums)
    assert lines[-1] == "sum of run times: rows 1.50 h, faults 0.50 h, in all 2.00 h"


def test_main_reports_a_failure(tmp_path, capsys):
    assert runtime.main([str(tmp_path / "absent")]) == 1
    assert "no such run folder" in capsys.readouterr().err
