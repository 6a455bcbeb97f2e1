import pytest

from shred import DataError, FlowError, cli, flow


@pytest.fixture
def slow(cases):
    return (cases / "flow_slow.rpt").read_text()


@pytest.fixture
def fast(cases):
    return (cases / "flow_fast.rpt").read_text()


def test_known_report_gives_its_slacks(slow, fast):
    assert flow.parse_slacks(slow, "slow") == {"setup": 3.8428, "hold": 0.6342}
    assert flow.parse_slacks(fast, "fast") == {"setup": 4.5964, "hold": 0.1594}


def test_negative_slack_stays_negative(slow, fast):
    slow = slow.replace("worst slack max 3.8428", "worst slack max -0.4210")
    fast = fast.replace("worst slack min 0.1594", "worst slack min -0.0030")
    least = flow.worst({"slow": flow.parse_slacks(slow, "slow"), "fast": flow.parse_slacks(fast, "fast")})
    assert least == {"setup": -0.421, "hold": -0.003}


def test_corner_order_gives_the_same_worst(slow, fast):
    slow = flow.parse_slacks(slow, "slow")
    fast = flow.parse_slacks(fast, "fast")
    forward = flow.worst({"slow": slow, "fast": fast})
    backward = flow.worst({"fast": fast, "slow": slow})
    assert forward == backward == {"setup": 3.8428, "hold": 0.1594}


@pytest.mark.parametrize("old, new", [
    ("worst slack min 0.6342\n", ""),
    ("worst slack max 3.8428", "worst slack max"),
    ("worst slack max 3.8428", "worst slack max 3.84.28"),
    ("worst slack max 3.8428", "worst slack max INF"),
    ("worst slack min 0.6342", "worst slack min -INF"),
    ("worst slack min 0.6342", "worst slack min 0.6342\nworst slack min 0.5000"),
    ("worst slack min 0.6342", "worst slack hold 0.6342"),
    ("check_setup clean", "check_setup failed"),
    ("check_setup clean\n", ""),
    ("corner slow", "corner fast"),
])
def test_garbled_report_fails(slow, old, new):
    assert old in slow
    with pytest.raises(DataError):
        flow.parse_slacks(slow.replace(old, new), "slow")


def test_empty_report_fails():
    with pytest.raises(DataError):
        flow.parse_slacks("", "slow")


def test_no_corner_fails():
    with pytest.raises(DataError):
        flow.worst({})


def test_missing_report_fails(tmp_path):
    with pytest.raises(DataError):
        flow.read(tmp_path / "slow.rpt")


def test_clean_route_counts_none(cases):
    assert flow.route_violations((cases / "route_clean.log").read_text(), "") == 0


def test_route_counts_the_last_iteration(cases):
    log = (cases / "route_short.log").read_text()
    assert flow.route_violations(log, (cases / "route_short.rpt").read_text()) == 1


@pytest.mark.parametrize("old, new", [
    ("[INFO DRT-0198] Complete detail routing.", ""),
    ("Number of violations = 1.", "Number of violations = one."),
    ("[INFO DRT-0199]", "[INFO DRT-0000]"),
])
def test_garbled_route_log_fails(cases, old, new):
    log = (cases / "route_short.log").read_text()
    assert old in log
    with pytest.raises(DataError):
        flow.route_violations(log.replace(old, new), (cases / "route_short.rpt").read_text())


def test_route_report_that_disagrees_fails(cases):
    with pytest.raises(DataError):
        flow.route_violations((cases / "route_short.log").read_text(), "")


def test_error_line_names_the_tool_before_make():
    log = (
        "Using ABC speed script.\n"
        "ERROR: TCL interpreter returned an error: Unrecognized HDL frontend: bogus\n"
        "make[1]: *** [Makefile:273: do-yosys-canonicalize] Error 1\n"
    )
    assert flow.error_line(log) == "ERROR: TCL interpreter returned an error: Unrecognized HDL frontend: bogus"
    assert flow.error_line("placement done\n") == "placement done"
    assert flow.error_line("") == "no output"


def test_missing_tool_fails_with_one_line(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(FlowError):
        flow.environment()
    assert cli.run(flow.main, [], program="shred.flow") == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "is not on PATH" in error
