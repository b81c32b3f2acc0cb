"""SPICE schematic reader."""

import pytest

from bide.schematic import Device, SchematicError, fingers, load, parse

INVERTER = """\
.subckt bf33_inv_1 A Y VDD VSS
XMN Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u
{line}
.ends bf33_inv_1
"""


def test_inverter():
    inverter = load("bf33_inv_1")
    assert inverter.ports == ("A", "Y", "VDD", "VSS")
    assert inverter.devices == (
        Device("XMN", "Y", "A", "VSS", "VSS", "sg13_hv_nmos", 1000, 450),
        Device("XMP", "Y", "A", "VDD", "VDD", "sg13_hv_pmos", 2000, 450),
    )


def test_tap():
    tap = load("bf33_tap_1")
    assert tap.ports == ("VDD", "VSS")
    assert tap.devices == ()


@pytest.mark.parametrize("name", ["bf33_fill_1", "bf33_fill_2"])
def test_fill(name):
    fill = load(name)
    assert fill.ports == ("VDD", "VSS")
    assert fill.devices == ()


def test_good_text_is_read():
    subckts = parse(INVERTER.format(line="XMP Y A VDD VDD sg13_hv_pmos w=2u l=450n"))
    assert subckts["bf33_inv_1"].device("XMP").w == 2000
    assert subckts["bf33_inv_1"].device("XMP").l == 450


@pytest.mark.parametrize("line, message", [
    ("XMP Y A VDD ? sg13_hv_pmos w=2u l=0.45u garbage", "four-terminal"),
    ("this line means nothing", "cannot read line"),
    ("XMP Y A VDD VDD sg13_hv_pmos l=0.45u", "w and l"),
    ("XMP Y A VDD VDD sg13_hv_pmos w=2u l=0.45u m=2 ng=1", "m other than 1"),
    ("XMP Y A VDD VDD sg13_hv_pmos w=2u l=0.45u m=1 ng=0", "whole number of gates"),
    ("XMP Y A VDD VDD sg13_hv_pmos w=2u l=0.45u m=1 ng=two", "whole number of gates"),
    ("XMP Y A VDD VDD sg13_hv_pmos w=2.005u l=0.45u m=1 ng=2", "does not split into 2 fingers"),
])
def test_bad_line_is_refused(line, message):
    with pytest.raises(SchematicError, match=message):
        parse(INVERTER.format(line=line), "inverter.spice")


def test_fingers_share_the_total_width():
    subckts = parse(INVERTER.format(line="XMP Y A VDD VDD sg13_hv_pmos w=8u l=0.45u ng=4"))
    inverter = subckts["bf33_inv_1"]
    assert inverter.device("XMP").w == 8000
    assert inverter.device("XMP").finger == 2000
    drawn = fingers(inverter)
    assert [d.name for d in drawn.devices] == ["XMN", "XMP.1", "XMP.2", "XMP.3", "XMP.4"]
    assert {(d.w, d.ng) for d in drawn.devices if d.name.startswith("XMP")} == {(2000, 1)}
    assert drawn.device("XMN") == inverter.device("XMN")


def test_buf_4_output_stage_has_four_fingers():
    buffer = load("bf33_buf_4")
    assert {d.name: d.ng for d in buffer.devices} == {"XMNA": 1, "XMPA": 1, "XMNY": 4, "XMPY": 4}
    assert len(fingers(buffer).devices) == 10


def test_missing_ends_is_refused():
    text = ".subckt bf33_inv_1 A Y VDD VSS\nXMN Y A VSS VSS sg13_hv_nmos w=1u l=0.45u\n"
    with pytest.raises(SchematicError, match="no .ends"):
        parse(text)
