"""Datasheet against the kit's nearest cells."""

import os
import re
from pathlib import Path

import pytest

from bide import datasheet
from bide.datasheet import DatasheetError
from bide.liberty import LibertyError

CASES = Path("tests/cases")
TYP = "tests/cases/small_typ.lib"
SLOW = "tests/cases/small_slow.lib"
KIT = str(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")


@pytest.fixture(scope="module")
def kit():
    print(f"reading {KIT}")
    return datasheet.corner(KIT)


@pytest.fixture(scope="module")
def corners():
    return [datasheet.corner(TYP), datasheet.corner(SLOW)]


@pytest.fixture(scope="module")
def text(corners, kit):
    return datasheet.render(corners, kit)


def figures(corners, kit, cell):
    return {row.figure: row for row in datasheet.rows(cell, corners, kit)}


def printed_row(text, cell, figure):
    """The cells of one table row in the section of a cell."""
    section = text.split(f"\n{cell}\n", 1)[1].split("\n\n\n", 1)[0]
    for line in section.splitlines():
        if line.startswith(figure + "  "):
            return re.split(r"\s{2,}", line)
    raise AssertionError(f"no row {figure!r} under {cell}")


# figures of bf33_inv_1 beside sg13g2_inv_1, worked out from the Liberty numbers

INVERTER = [
    # figure, typ, slow, kit
    ("area (um2)", 9.072, 9.072, 5.4432),
    ("delay A to Y, rise (ps)", 0.2468e3, 0.3702e3, 0.16103e3),
    ("delay A to Y, fall (ps)", 0.1357e3, 0.2049e3, 0.151895e3),
    ("output slew A to Y, rise (ps)", 0.3021e3, 0.4417e3, 0.128637e3),
    ("output slew A to Y, fall (ps)", 0.1876e3, 0.2733e3, 0.108866e3),
    ("capacitance A (fF)", 0.00531e3, 0.00518e3, 0.00286745e3),
    ("leakage (pW)", 123.4, 2345.6, 63.0032),
    ("energy A to Y (fJ)", (0.00412 + 0.00389) * 1000, (0.00377 + 0.00351) * 1000, (0.00165515 + 0.00171572) * 1000),
]


@pytest.mark.parametrize("figure, typ, slow, kit_value", INVERTER, ids=[row[0] for row in INVERTER])
def test_inverter_figure(corners, kit, text, figure, typ, slow, kit_value):
    row = figures(corners, kit, "bf33_inv_1")[figure]
    print(f"{figure}: {row.values} against {row.kit}")
    assert row.values == pytest.approx((typ, slow), rel=1e-9)
    assert row.kit == pytest.approx(kit_value, rel=1e-9)
    shown = printed_row(text, "bf33_inv_1", figure)
    assert shown[4:] == [datasheet.ratio(typ, kit_value), datasheet.ratio(slow, kit_value)]


def test_inverter_ratios_by_hand(text):
    assert printed_row(text, "bf33_inv_1", "area (um2)") == ["area (um2)", "9.072", "9.072", "5.4432", "1.67", "1.67"]
    assert printed_row(text, "bf33_inv_1", "delay A to Y, rise (ps)") == [
        "delay A to Y, rise (ps)", "246.8", "370.2", "161.0", "1.53", "2.30"]
    assert printed_row(text, "bf33_inv_1", "output slew A to Y, fall (ps)")[4:] == ["1.72", "2.51"]
    assert printed_row(text, "bf33_inv_1", "capacitance A (fF)")[1:] == ["5.310", "5.180", "2.867", "1.85", "1.81"]
    assert printed_row(text, "bf33_inv_1", "leakage (pW)")[1:] == ["123.4", "2346", "63.00", "1.96", "37.2"]
    # 8.01 fJ over 3.37087 fJ, and 7.28 fJ over 3.37087 fJ
    assert printed_row(text, "bf33_inv_1", "energy A to Y (fJ)")[1:] == ["8.010", "7.280", "3.371", "2.38", "2.16"]


def test_greatest_condition_is_taken_in_either_order(corners, kit):
    # B to Y: the first condition is slower rising, the second slower falling
    found = figures(corners, kit, "bf33_faoi21_1")
    assert found["delay B to Y, rise (ps)"].values[0] == pytest.approx(331.1)
    assert found["delay B to Y, fall (ps)"].values[0] == pytest.approx(184.9)
    assert found["output slew B to Y, rise (ps)"].values[0] == pytest.approx(401.2)
    assert found["output slew B to Y, fall (ps)"].values[0] == pytest.approx(225.4)
    # A1 draws more energy under its first condition, B under its second
    assert found["energy A1 to Y (fJ)"].values[0] == pytest.approx((0.00466 + 0.0045) * 1000)
    assert found["energy B to Y (fJ)"].values[0] == pytest.approx((0.00511 + 0.00502) * 1000)


def test_greatest():
    assert datasheet.greatest([1.0, 2.0]) == 2.0
    assert datasheet.greatest([2.0, 1.0]) == 2.0
    assert datasheet.greatest([]) is None


def test_renamed_and_missing_kit_pins(corners, kit):
    found = figures(corners, kit, "bf33_faoi21_1")
    # bf33 B is the kit's B1, and the kit has no C
    assert found["capacitance B (fF)"].kit == pytest.approx(2.87829, rel=1e-9)
    assert found["capacitance A1 (fF)"].kit == pytest.approx(3.01392, rel=1e-9)
    assert found["capacitance C (fF)"].kit is None
    assert datasheet.ratio(4.55, None) == ""


def test_zero_kit_figure_leaves_ratio_blank():
    assert datasheet.ratio(1.0, 0) == ""
    assert datasheet.ratio(0.0, 1.0) == "0"


def test_number_format():
    assert datasheet.number(172.342) == "172.3"
    assert datasheet.number(5.4432) == "5.443"
    assert datasheet.number(12345.6) == "12346"
    assert datasheet.number(0.0123456) == "0.01235"
    assert datasheet.number(5.4432, exact=True) == "5.4432"
    assert datasheet.number(12.096, exact=True) == "12.096"
    assert datasheet.number(None) == "none"


def test_cell_without_kit_cell(text):
    section = text.split("\nbf33_tap_1\n", 1)[1]
    assert "The kit has no such cell" in section
    assert printed_row(text, "bf33_tap_1", "area (um2)") == ["area (um2)", "12.096", "12.096", "none"]


# fills beside the kit's fills

FILL = "tests/cases/datasheet_fill.lib"


@pytest.mark.parametrize("cell, kit_cell, area, kit_area", [
    ("bf33_fill_1", "sg13g2_fill_1", 3.024, 1.8144),
    ("bf33_fill_2", "sg13g2_fill_2", 6.048, 3.6288),
])
def test_fill_is_compared_with_the_kit_fill_of_its_width(kit, cell, kit_cell, area, kit_area):
    # a fill has no pin, so it has an area and a leakage alone
    text = datasheet.render([datasheet.corner(FILL)], kit)
    found = figures([datasheet.corner(FILL)], kit, cell)
    print(text.split(f"\n{cell}\n", 1)[1][:600])
    assert list(found) == ["area (um2)", "leakage (pW)"]
    assert found["area (um2)"].values == (area,) and found["area (um2)"].kit == kit_area
    assert f"You can compare {cell} with the kit's {kit_cell}." in text
    assert printed_row(text, cell, "area (um2)") == ["area (um2)", str(area), str(kit_area), "1.67"]


def test_fill_leakage_beside_the_kit_zero_has_no_ratio(kit):
    # the kit's fills leak 0 pW, so no ratio is printed even where the bf33 figure is not zero
    text = datasheet.render([datasheet.corner(FILL)], kit)
    assert printed_row(text, "bf33_fill_1", "leakage (pW)") == ["leakage (pW)", "0", "0"]
    assert printed_row(text, "bf33_fill_2", "leakage (pW)") == ["leakage (pW)", "0.5000", "0"]


def test_text(text):
    head = text.splitlines()[:4]
    print("\n".join(head))
    assert head[0] == ".. Generated by make datasheet (python -m bide.datasheet) from"
    assert head[1:] == ["   tests/cases/small_typ.lib", "   tests/cases/small_slow.lib",
                        "   $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"]
    assert "1.2 V thin-oxide cells" in text
    assert "Layout pictures of the cells are not drawn yet." in text
    assert "at an input slew of 0.174 ns and an\noutput load of 0.0234 pF" in text
    assert not re.search(r"\b20\d\d\b", text)


def test_output_is_deterministic(tmp_path, capsys):
    paths = []
    for run in ("first", "second"):
        out = tmp_path / run / "datasheet.rst"
        assert datasheet.main(["--lib", TYP, "--lib", SLOW, "--kit", KIT, "--out", str(out)]) == 0
        paths.append(out)
    print(capsys.readouterr().out)
    assert paths[0].read_bytes() == paths[1].read_bytes()


# refusals

def refused(tmp_path, capsys, libs, kit=KIT):
    out = tmp_path / "datasheet.rst"
    arguments = [item for lib in libs for item in ("--lib", str(lib))]
    status = datasheet.main([*arguments, "--kit", str(kit), "--out", str(out)])
    error = capsys.readouterr().err
    print(error)
    assert status == 1
    assert not out.exists()
    return error


def test_missing_bf33_liberty_is_refused(tmp_path, capsys):
    assert f"{tmp_path}/bf33_typ.lib:0: no Liberty file" in refused(tmp_path, capsys, [tmp_path / "bf33_typ.lib", SLOW])


def test_missing_kit_liberty_is_refused(tmp_path, capsys):
    assert f"{tmp_path}/nokit.lib:0: no Liberty file" in refused(tmp_path, capsys, [TYP, SLOW], tmp_path / "nokit.lib")


def test_kit_without_the_nearest_cell_is_refused(tmp_path, capsys):
    assert "has no cell sg13g2_inv_1" in refused(tmp_path, capsys, [TYP, SLOW], TYP)


def test_slow_corner_without_a_cell_is_refused(tmp_path, capsys):
    error = refused(tmp_path, capsys, [TYP, CASES / "datasheet_slow_no_inv.lib"])
    assert "tests/cases/datasheet_slow_no_inv.lib: no cell bf33_inv_1, which tests/cases/small_typ.lib has" in error


def test_typical_corner_without_a_cell_is_refused(tmp_path, capsys):
    error = refused(tmp_path, capsys, [TYP, CASES / "datasheet_slow_extra.lib"])
    assert "tests/cases/small_typ.lib: no cell bf33_buf_1, which tests/cases/datasheet_slow_extra.lib has" in error


@pytest.mark.parametrize("case, message", [
    ("no_arc", "bf33_inv_1 has the timing arcs none, tests/cases/datasheet_inv_typ.lib has A to Y"),
    ("extra_arc", "bf33_inv_1 has the timing arcs A to Y, B to Y, tests/cases/datasheet_inv_typ.lib has A to Y"),
    ("no_power", "bf33_inv_1 has the internal_power arcs none, tests/cases/datasheet_inv_typ.lib has A to Y"),
    ("no_input", "bf33_inv_1 has the inputs none, tests/cases/datasheet_inv_typ.lib has A"),
    ("no_area", "bf33_inv_1 has no area"),
    ("no_leakage", "bf33_inv_1 has no cell_leakage_power"),
])
def test_slow_corner_unlike_the_typical_is_refused(tmp_path, capsys, case, message):
    lib = CASES / f"datasheet_inv_slow_{case}.lib"
    error = refused(tmp_path, capsys, [CASES / "datasheet_inv_typ.lib", lib])
    assert str(lib) in error
    assert message in error


def test_kit_table_without_the_point_is_refused(tmp_path, capsys):
    error = refused(tmp_path, capsys, [CASES / "datasheet_buf_4.lib"])
    assert "sg13g2_stdcell_typ_1p20V_25C.lib:" in error
    assert "sg13g2_buf_4 pin X timing from A cell_rise has no point at load 0.0234 pF" in error


def test_kit_without_a_renamed_pin_is_refused(tmp_path, capsys):
    error = refused(tmp_path, capsys, [CASES / "datasheet_buf_1.lib"], CASES / "nokit.lib")
    assert "tests/cases/nokit.lib:" in error
    assert "sg13g2_buf_1 has no pin X" in error


@pytest.mark.parametrize("case, message", [
    ("datasheet_setup", "is setup_rising, which the datasheet does not show yet"),
    ("datasheet_input_power", "is on an input pin, which the datasheet does not show yet"),
    ("datasheet_power_no_related", "internal_power has no related_pin"),
    ("specify_no_related", "pin Y timing has no related_pin"),
    ("units_time", "time_unit is '1ps', expected '1ns'"),
    ("datasheet_no_voltage", "has no nom_voltage"),
    ("datasheet_no_temperature", "has no nom_temperature"),
])
def test_liberty_is_refused(tmp_path, capsys, case, message):
    error = refused(tmp_path, capsys, [CASES / f"{case}.lib"])
    assert f"tests/cases/{case}.lib:" in error
    assert message in error


def test_two_files_at_one_corner_are_refused(tmp_path, capsys):
    assert "two bf33 Liberty files are at the same conditions" in refused(tmp_path, capsys, [TYP, TYP])


def test_no_bf33_liberty_is_refused(kit):
    with pytest.raises(DatasheetError, match="no bf33 Liberty file"):
        datasheet.build([], KIT)


def test_errors_are_value_errors():
    assert issubclass(DatasheetError, ValueError)
    assert issubclass(LibertyError, ValueError)


def test_committed_datasheet_matches_the_committed_liberty(tmp_path):
    out = tmp_path / "datasheet.rst"
    libs = ["lib/bf33_typ_3p3V_25C.lib", "lib/bf33_slow_3p0V_125C.lib"]
    assert datasheet.main([*(item for lib in libs for item in ("--lib", lib)), "--kit", KIT, "--out", str(out)]) == 0
    assert out.read_text() == Path("doc/datasheet.rst").read_text()


def test_one_corner_is_enough(kit):
    text = datasheet.render([datasheet.corner(TYP)], kit)
    row = printed_row(text, "bf33_inv_1", "capacitance A (fF)")
    print(row)
    assert len(row) == 4


# three-state and state-holding cells, from the committed Liberty

def committed_rows(name):
    corners = [datasheet.corner(f"lib/bf33_{c}.lib") for c in ("typ_3p3V_25C", "slow_3p0V_125C")]
    return {row.figure: row for row in datasheet.rows(name, corners, datasheet.corner(KIT))}


def test_fnand2_rows_show_enable_and_disable_delays_without_a_kit_figure():
    found = committed_rows("bf33_fnand2_1")
    print(list(found))
    assert found["delay C to Y, Z to 0 (ps)"].kit is None
    assert found["delay A to Y, 1 to Z (ps)"].kit is None
    assert found["capacitance Y, driver off (fF)"].values[0] > 0
    assert found["delay A to Y, rise (ps)"].kit is not None
    # C only ever drives Y low, so it has no row from Z to 1
    assert "delay C to Y, Z to 1 (ps)" not in found


def test_committed_fills_are_compared_with_the_kit_fills():
    for cell, kit_area in (("bf33_fill_1", 1.8144), ("bf33_fill_2", 3.6288)):
        found = committed_rows(cell)
        print(cell, found)
        assert list(found) == ["area (um2)", "leakage (pW)"]
        assert found["area (um2)"].kit == kit_area
        assert found["area (um2)"].values == pytest.approx((kit_area * 6.30 / 3.78,) * 2)


def test_datasheet_explains_frozen_outputs():
    corners = [datasheet.corner(f"lib/bf33_{c}.lib") for c in ("typ_3p3V_25C", "slow_3p0V_125C")]
    text = datasheet.render(corners, datasheet.corner(KIT))
    assert "Frozen outputs" in text and "passes a rising" in text
