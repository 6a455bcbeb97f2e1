import pytest

from shred import DataError
from shred.fingers import join, main

SCHEMATIC = """.subckt cell D G S VDD VSS
xm1 D G S VSS sky130_fd_pr__nfet_01v8 l=0.5 w=5 nf=2 ad=1 as=1 pd=1 ps=1
xr1 D VDD VSS sky130_fd_pr__res_high_po w=0.35 l=10
.ends
"""

EXTRACTED = """* cell, extracted by Magic
.subckt cell D G S VDD VSS
X0 D G S VSS sky130_fd_pr__nfet_01v8 ad=0.4 pd=2 as=0.7 ps=3 w=2.5 l=0.5
X1 S G D VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=4 as=0.6 ps=5 w=2.5 l=0.5
X2 D VDD VSS sky130_fd_pr__res_high_po_0p35 l=10
X3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=1k w=2.5 l=0.5
X4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=1 w=2.5 l=0.5
Cw0 D VSS 1.5e-15
.ends cell
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("XJ")]


def test_two_fingers_one_drawn_flipped_join_with_their_junctions_swapped():
    first = devices(join(EXTRACTED, SCHEMATIC))[0]
    assert first[1:6] == ["D", "G", "S", "VSS", "sky130_fd_pr__nfet_01v8"]
    assert first[6:] == ["ad=1", "pd=7", "as=1.2", "ps=7", "w=5", "l=0.5", "nf=2"]


def test_dummies_join_by_their_terminals_and_suffixes_read():
    dummy = devices(join(EXTRACTED, SCHEMATIC))[1]
    assert dummy[1:5] == ["VSS"] * 4
    assert "ps=1001" in dummy and "nf=2" in dummy


def test_resistors_and_capacitors_pass_unchanged():
    text = join(EXTRACTED, SCHEMATIC)
    assert "X2 D VDD VSS sky130_fd_pr__res_high_po_0p35 l=10" in text
    assert "Cw0 D VSS 1.5e-15" in text
    assert text.index("XJ1") < text.index(".ends")


def test_single_finger_devices_of_the_schematic_stay_apart():
    schematic = SCHEMATIC.replace("w=5 nf=2", "w=2.5 nf=1").replace(
        "xr1", "xm2 D G S VSS sky130_fd_pr__nfet_01v8 l=0.5 w=2.5 nf=1\nxr1")
    found = devices(join(EXTRACTED, schematic))
    assert [device[-1] for device in found[:2]] == ["nf=1", "nf=1"]


def test_a_finger_width_off_by_the_grid_still_joins():
    extracted = EXTRACTED.replace("w=2.5 l=0.5\nX1", "w=2.495 l=0.5\nX1")
    assert "w=4.995" in devices(join(extracted, SCHEMATIC))[0]


@pytest.mark.parametrize("change", [("X1 S G D", "X1 S G VDD"), ("w=2.5 l=0.5\nX1", "w=3.5 l=0.5\nX1")])
def test_a_missing_finger_fails(change):
    with pytest.raises(DataError, match="in the schematic"):
        join(EXTRACTED.replace(*change), SCHEMATIC)


def test_a_finger_no_device_takes_fails():
    extra = EXTRACTED.replace("X2 ", "X9 D G S VSS sky130_fd_pr__nfet_01v8 ad=0.4 pd=2 as=0.7 ps=3 w=2.5 l=0.5\nX2 ")
    with pytest.raises(DataError, match="no schematic device takes"):
        join(extra, SCHEMATIC)


@pytest.mark.parametrize("text", [EXTRACTED.replace(" ad=0.4", ""), EXTRACTED.replace("pd=2 ", "pd=two "), ""])
def test_garbled_or_empty_netlist_fails(text):
    with pytest.raises(DataError):
        join(text, SCHEMATIC)


def test_missing_file_fails(tmp_path):
    with pytest.raises(DataError, match="no such file"):
        main([str(tmp_path / "none.spice"), str(tmp_path / "none.sp"), "-o", str(tmp_path / "out.spice")])
