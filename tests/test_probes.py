from pathlib import Path

import pytest

from tavdcc import probes
from tavdcc.spectrum import MeasurementError

CASES = Path(__file__).parent / "cases"
SCHEMATIC = (CASES / "probes_schematic.spice").read_text()
EXTRACTED = (CASES / "probes_extracted.spice").read_text()


def test_schematic_netlist_keeps_its_names():
    names = probes.core_names(SCHEMATIC, SCHEMATIC)
    assert names["xconveyor.xmsense1"] == ["xconveyor.xmsense1"]
    assert names["xpair.xm2"] == ["xpair.xm2"]
    # Wire loads are no drawn device
    assert "xconveyor.xw1" not in names


def test_extracted_fingers_and_segments_find_their_devices():
    names = probes.core_names(EXTRACTED, SCHEMATIC)
    assert sorted(names["xconveyor.xmsense1"]) == ["x0", "x1"]
    assert sorted(names["xconveyor.xminput1"]) == ["x2", "x3"]
    assert sorted(names["xconveyor.xmpza"]) == ["x4", "x5"]
    assert sorted(names["xconveyor.xrza"]) == ["x6", "x7"]
    assert names["xconveyor.xcgate1"] == ["x8"]
    # X1 and X2 of the pair must not be taken for each other
    assert sorted(names["xpair.xm1"]) == ["x12", "x9"]
    assert sorted(names["xpair.xm2"]) == ["x10", "x11"]
    assert probes.inverse(names)["x10"] == "xpair.xm2"


def test_a_device_missing_from_the_drawn_core_fails():
    with pytest.raises(MeasurementError, match="xmpza"):
        probes.core_names(EXTRACTED.replace("X4 xconveyor_qa xconveyor_fold", "X4 xconveyor_qa xconveyor_g1")
                          .replace("X5 xconveyor_rza xconveyor_fold", "X5 xconveyor_rza xconveyor_g1"), SCHEMATIC)


def test_a_drawn_device_of_no_schematic_device_fails():
    stray = EXTRACTED.replace(".ends", "X14 X1 xconveyor_g1 VSS VSS sg13_hv_nmos w=1u l=1u\n.ends")
    with pytest.raises(MeasurementError, match="x14"):
        probes.core_names(stray, SCHEMATIC)


def test_a_netlist_without_the_core_fails():
    with pytest.raises(MeasurementError):
        probes.core_names(".subckt other A B\nR1 A B 1k\n.ends\n", SCHEMATIC)
    with pytest.raises(MeasurementError):
        probes.core_names(EXTRACTED.replace("VSS sg13_hv_nmos w=10u l=0.5u", ""), SCHEMATIC)


def test_a_hierarchical_core_short_of_a_device_fails():
    with pytest.raises(MeasurementError, match="xmpza"):
        probes.core_names(SCHEMATIC.replace("XMpza QA FOLD RZA VDD sg13_hv_pmos w=20u l=1u ng=2\n", ""), SCHEMATIC)


def test_control_lines_list_every_finger_with_its_label():
    names = probes.core_names(EXTRACTED, SCHEMATIC)
    lines = probes.control_lines(names, {"sense": (("x1.x1.xa", "x1.x1.xb"), ("xconveyor.xmsense1",))})
    assert lines[0] == ".control" and lines[-1] == ".endc"
    assert lines[1] == "set sense = ( x1.x1.xa.x0 x1.x1.xa.x1 x1.x1.xb.x0 x1.x1.xb.x1 )"
    assert lines[2] == "set sense_labels = ( xa.xmsense1 xa.xmsense1 xb.xmsense1 xb.xmsense1 )"
    with pytest.raises(MeasurementError):
        probes.control_lines(names, {"sense": (("x1",), ("xconveyor.xmnothing",))})


def test_device_map_reads_back(tmp_path):
    names = probes.core_names(EXTRACTED, SCHEMATIC)
    path = tmp_path / "devices.txt"
    path.write_text("\n".join(probes.device_lines(names, ("x1.x1.xb",))) + "\n")
    assert probes.read_devices(path)["x1.x1.xb.x11"] == "x1.x1.xb.xpair.xm2"
    path.write_text("x1 x2 x3\n")
    with pytest.raises(MeasurementError):
        probes.read_devices(path)
    with pytest.raises(MeasurementError):
        probes.read_devices(tmp_path / "missing.txt")
