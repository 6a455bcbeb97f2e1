import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
ARRAY = ROOT / "circuits" / "shred_array.sp"
SENSE = ROOT / "benches" / "sense.sp"


def devices(path):
    """Model and parameters of every x line of a netlist, keyed by instance name."""
    found = {}
    for line in path.read_text().lower().splitlines():
        line = line.split("$")[0]
        tokens = line.split()
        if not tokens or not tokens[0].startswith("x") or "=" not in line:
            continue
        parameters = dict(re.findall(r"(\w+)\s*=\s*(\S+)", line))
        model = [token for token in tokens if "=" not in token][-1]
        found[tokens[0]] = (model, parameters)
    return found


@pytest.mark.parametrize("device", ["xm1", "xm2"])
def test_sense_copies_equal_every_segment(device):
    array = devices(ARRAY)
    sense = devices(SENSE)[device]
    for segment in range(1, 6):
        assert array[f"{device}_{segment}"] == sense
    assert set(sense[1]) >= {"l", "w", "nf", "ad", "as", "pd", "ps"}


@pytest.mark.parametrize("deck", ["idle.sp", "sweep.sp"])
def test_margin_benches_place_the_sense_copies(deck):
    assert ".include $ROOT/benches/sense.sp" in (ROOT / "benches" / deck).read_text()
