"""Datasheet against the kit's nearest cells."""

import os
import re
import shutil
from pathlib import Path

import gdstk
import pytest

from bide import datasheet
from bide.datasheet import DatasheetError
from bide.liberty import LibertyError
from bide.tech import LAYERS

CASES = Path("tests/cases")
TYP = "tests/cases/small_typ.lib"
SLOW = "tests/cases/small_slow.lib"
KIT = str(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")
GDS = "build/gds"


def stand_ins(folder, names):
    """A GDS file for each cell, holding one Metal1 rectangle, for cells that are not drawn yet."""
    folder.mkdir(parents=True, exist_ok=True)
    number, datatype = LAYERS["Metal1.drawing"]
    for name in names:
        library = gdstk.Library("bf33", unit=1e-6, precision=1e-9)
        library.new_cell(name).add(gdstk.rectangle((0, 0), (1.44, 6.3), layer=number, datatype=datatype))
        library.write_gds(folder / f"{name}.gds")
    return folder


@pytest.fixture(scope="module")
def kit():
    print(f"reading {KIT}")
    return datasheet.corner(KIT)


@pytest.fixture(scope="module")
def corners():
    return [datasheet.corner(TYP), datasheet.corner(SLOW)]


@pytest.fixture(scope="module")
def text(corners, kit):
    return datasheet.render(corners, kit, GDS)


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
    text = datasheet.render([datasheet.corner(FILL)], kit, GDS)
    found = figures([datasheet.corner(FILL)], kit, cell)
    print(text.split(f"\n{cell}\n", 1)[1][:600])
    assert list(found) == ["area (um2)", "leakage (pW)"]
    assert found["area (um2)"].values == (area,) and found["area (um2)"].kit == kit_area
    assert f"You can compare {cell} with the kit's {kit_cell}." in text
    assert printed_row(text, cell, "area (um2)") == ["area (um2)", str(area), str(kit_area), "1.67"]


def test_fill_leakage_beside_the_kit_zero_has_no_ratio(kit):
    # the kit's fills leak 0 pW, so no ratio is printed even where the bf33 figure is not zero
    text = datasheet.render([datasheet.corner(FILL)], kit, GDS)
    assert printed_row(text, "bf33_fill_1", "leakage (pW)") == ["leakage (pW)", "0", "0"]
    assert printed_row(text, "bf33_fill_2", "leakage (pW)") == ["leakage (pW)", "0.5000", "0"]


# bf33_buf_4 beside sg13g2_buf_4, whose tables hold 0.001 pF and not 0.0234 pF

BUFFER = [
    # figure, bf33 at 0.0234 pF, bf33 at 0.001 pF, kit at 0.001 pF, all at 0.174 ns
    ("delay A to Y, rise (ps)", 391.2, 328.48, 142.069),
    ("delay A to Y, fall (ps)", 410.3, 367.74, 124.525),
    ("output slew A to Y, rise (ps)", 221.5, 129.66, 27.3014),
    ("output slew A to Y, fall (ps)", 198.8, 140.56, 23.2697),
    ("energy A to Y (fJ)", 12.1 + 11.7, 12.0552 + 11.6597, 17.9517 + 17.9269),
]


@pytest.mark.parametrize("figure, here, there, kit_value", BUFFER, ids=[row[0] for row in BUFFER])
def test_buf_4_is_compared_at_the_point_both_grids_hold(kit, figure, here, there, kit_value):
    found = figures([datasheet.corner(CASES / "datasheet_buf_4.lib")], kit, "bf33_buf_4")
    moved = found[f"{figure} at 0.174 ns, 0.001 pF"]
    print(f"{figure}: {found[figure]} and {moved}")
    assert found[figure].values == pytest.approx((here,), rel=1e-9)
    assert found[figure].kit is None
    assert moved.values == pytest.approx((there,), rel=1e-9)
    assert moved.kit == pytest.approx(kit_value, rel=1e-9)


def test_buf_4_rows_name_their_point(kit):
    text = datasheet.render([datasheet.corner(CASES / "datasheet_buf_4.lib")], kit, GDS)
    section = text.split("\nbf33_buf_4\n", 1)[1]
    print(section)
    # 328.48 ps over 142.069 ps, and 23.7149 fJ over 35.8786 fJ
    assert printed_row(text, "bf33_buf_4", "delay A to Y, rise (ps) at 0.174 ns, 0.001 pF")[1:] == [
        "328.5", "142.1", "2.31"]
    assert printed_row(text, "bf33_buf_4", "energy A to Y (fJ) at 0.174 ns, 0.001 pF")[1:] == [
        "23.71", "35.88", "0.661"]
    assert printed_row(text, "bf33_buf_4", "delay A to Y, rise (ps)")[1:] == ["391.2", "none"]
    # the figures that do not depend on the load keep one row
    assert printed_row(text, "bf33_buf_4", "capacitance A (fF)")[1:] == ["5.880", "3.702", "1.59"]
    assert "The tables of sg13g2_buf_4 have no entry at 0.0234 pF" in " ".join(section.split())


# bf33_tie_1 beside sg13g2_tiehi and sg13g2_tielo

TIES = [datasheet.corner(CASES / f"datasheet_tie_{c}.lib") for c in ("typ", "slow")]


def test_tie_is_compared_with_both_kit_ties_and_their_sum(kit):
    found = figures(TIES, kit, "bf33_tie_1")
    print(list(found))
    assert list(found) == [
        "area (um2) beside sg13g2_tiehi", "area (um2) beside sg13g2_tielo", "area (um2) beside both together",
        "leakage (pW) beside sg13g2_tiehi", "leakage (pW) beside sg13g2_tielo", "leakage (pW) beside both together",
    ]
    assert found["area (um2) beside sg13g2_tiehi"].values == (6.048, 6.048)
    assert found["area (um2) beside sg13g2_tiehi"].kit == pytest.approx(7.2576, rel=1e-9)
    assert found["area (um2) beside both together"].kit == pytest.approx(14.5152, rel=1e-9)
    assert found["leakage (pW) beside sg13g2_tiehi"].values == (35.2, 1412)
    assert found["leakage (pW) beside sg13g2_tiehi"].kit == pytest.approx(58.0661, rel=1e-9)
    assert found["leakage (pW) beside sg13g2_tielo"].kit == pytest.approx(57.848, rel=1e-9)
    assert found["leakage (pW) beside both together"].kit == pytest.approx(58.0661 + 57.848, rel=1e-9)


def test_tie_ratios_by_hand(kit):
    text = datasheet.render(TIES, kit, GDS)
    print(text.split("\nbf33_tie_1\n", 1)[1])
    # 6.048 over 7.2576 and over 14.5152; 35.2 and 1412 pW over 115.9141 pW
    assert printed_row(text, "bf33_tie_1", "area (um2) beside sg13g2_tielo")[1:] == [
        "6.048", "6.048", "7.2576", "0.833", "0.833"]
    assert printed_row(text, "bf33_tie_1", "area (um2) beside both together")[1:] == [
        "6.048", "6.048", "14.5152", "0.417", "0.417"]
    assert printed_row(text, "bf33_tie_1", "leakage (pW) beside both together")[1:] == [
        "35.20", "1412", "115.9", "0.304", "12.2"]
    assert "sg13g2_tiehi and sg13g2_tielo" in text
    assert "HI stands for L_HI of sg13g2_tiehi, and LO stands for L_LO of sg13g2_tielo." in " ".join(text.split())


@pytest.mark.parametrize("case", ["datasheet_tie_input", "datasheet_tie_timing", "datasheet_tie_power"])
def test_tie_with_a_pin_to_compare_is_refused(tmp_path, capsys, case):
    # an input, a timing group or an internal_power group each has no single kit cell to stand beside
    error = refused(tmp_path, capsys, [CASES / f"{case}.lib"])
    assert f"tests/cases/{case}.lib: bf33_tie_1 has inputs or arcs" in error
    assert "several kit cells (sg13g2_tiehi, sg13g2_tielo)" in error


def test_kit_tie_without_its_pin_is_refused(tmp_path, capsys):
    error = refused(tmp_path, capsys, [CASES / "datasheet_tie_typ.lib"], CASES / "nokit_points.lib")
    assert "tests/cases/nokit_points.lib:" in error
    assert "has no cell sg13g2_tiehi" in error


def test_text(text):
    head = text.splitlines()[:5]
    print("\n".join(head))
    assert head[0] == ".. Generated by make datasheet (python -m bide.datasheet) from"
    assert head[1:] == ["   tests/cases/small_typ.lib", "   tests/cases/small_slow.lib",
                        "   $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib",
                        "   and the cells' GDS in build/gds, which give the pictures in layout/."]
    assert "1.2 V thin-oxide cells" in text
    assert "Every picture has the same scale of 40 pixels per um" in text
    assert "at an input slew of 0.174 ns and an\noutput load of 0.0234 pF" in text
    assert not re.search(r"\b20\d\d\b", text)


def test_every_cell_shows_its_picture(text):
    for cell in ("bf33_inv_1", "bf33_faoi21_1", "bf33_tap_1"):
        section = text.split(f"\n{cell}\n", 1)[1]
        assert section.split("\n")[2:5] == [f".. image:: layout/{cell}.svg", f"   :alt: layout of {cell}", ""]


def test_output_is_deterministic(tmp_path, capsys):
    gds = stand_ins(tmp_path / "gds", ["bf33_inv_1", "bf33_faoi21_1", "bf33_tap_1"])
    folders = []
    for run in ("first", "second"):
        out = tmp_path / run / "datasheet.rst"
        assert datasheet.main(["--lib", TYP, "--lib", SLOW, "--kit", KIT, "--gds", str(gds), "--out", str(out)]) == 0
        folders.append(out.parent)
    print(capsys.readouterr().out)
    files = sorted(path.relative_to(folders[0]) for path in folders[0].rglob("*") if path.is_file())
    assert [str(f) for f in files] == ["datasheet.rst", "layout/bf33_faoi21_1.svg",
                                       "layout/bf33_inv_1.svg", "layout/bf33_tap_1.svg"]
    for name in files:
        assert (folders[0] / name).read_bytes() == (folders[1] / name).read_bytes()


# refusals

def refused(tmp_path, capsys, libs, kit=KIT, gds=GDS):
    out = tmp_path / "datasheet.rst"
    arguments = [item for lib in libs for item in ("--lib", str(lib))]
    status = datasheet.main([*arguments, "--kit", str(kit), "--gds", str(gds), "--out", str(out)])
    error = capsys.readouterr().err
    print(error)
    assert status == 1
    assert not out.exists()
    assert not (tmp_path / "layout").exists()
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


def test_kit_table_without_the_datasheet_point_is_refused(tmp_path, capsys):
    error = refused(tmp_path, capsys, [CASES / "datasheet_buf_1.lib"], CASES / "nokit_points.lib")
    assert "tests/cases/nokit_points.lib:" in error
    assert "sg13g2_buf_1 pin X timing from A cell_rise has no point at load 0.0234 pF" in error


def test_kit_table_without_the_comparison_point_is_refused(tmp_path, capsys):
    error = refused(tmp_path, capsys, [CASES / "datasheet_buf_4.lib"], CASES / "nokit_points.lib")
    assert "tests/cases/nokit_points.lib:" in error
    assert "sg13g2_buf_4 pin X timing from A cell_rise has no point at load 0.001 pF" in error


def test_bf33_table_without_the_comparison_point_is_refused(tmp_path, capsys):
    error = refused(tmp_path, capsys, [CASES / "datasheet_buf_4_no_point.lib"])
    assert "tests/cases/datasheet_buf_4_no_point.lib:" in error
    assert "bf33_buf_4 pin Y timing from A cell_rise has no point at load 0.001 pF" in error


@pytest.mark.parametrize("case, what", [
    ("nokit_buf_4_no_timing", "cell_rise from A to X"),
    ("nokit_buf_4_no_power", "internal_power from A to X"),
])
def test_kit_cell_without_the_compared_arc_is_refused(tmp_path, capsys, case, what):
    # a kit figure at the comparison point is never left blank
    error = refused(tmp_path, capsys, [CASES / "datasheet_buf_4.lib"], CASES / f"{case}.lib")
    assert f"tests/cases/{case}.lib: sg13g2_buf_4 has no {what} to compare with bf33_buf_4 at 0.174 ns, 0.001 pF" in error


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
        datasheet.build([], KIT, GDS)


def test_cell_without_gds_is_refused(tmp_path, capsys):
    gds = stand_ins(tmp_path / "gds", ["bf33_inv_1", "bf33_tap_1"])
    error = refused(tmp_path, capsys, [TYP, SLOW], gds=gds)
    assert f"{gds}/bf33_faoi21_1.gds: no GDS file (make gds writes it)" in error


def test_garbled_gds_is_refused(tmp_path, capsys):
    gds = stand_ins(tmp_path / "gds", ["bf33_faoi21_1", "bf33_tap_1"])
    shutil.copy(CASES / "garbled.gds", gds / "bf33_inv_1.gds")
    error = refused(tmp_path, capsys, [TYP, SLOW], gds=gds)
    assert f"{gds}/bf33_inv_1.gds: not a readable GDS file" in error


def test_errors_are_value_errors():
    assert issubclass(DatasheetError, ValueError)
    assert issubclass(LibertyError, ValueError)


def test_committed_datasheet_matches_the_committed_liberty(tmp_path):
    out = tmp_path / "datasheet.rst"
    libs = ["lib/bf33_typ_3p3V_25C.lib", "lib/bf33_slow_3p0V_125C.lib"]
    arguments = [*(item for lib in libs for item in ("--lib", lib)), "--kit", KIT, "--gds", GDS, "--out", str(out)]
    assert datasheet.main(arguments) == 0
    assert out.read_text() == Path("doc/datasheet.rst").read_text()


def test_committed_pictures_match_the_built_gds(tmp_path):
    out = tmp_path / "datasheet.rst"
    libs = ["lib/bf33_typ_3p3V_25C.lib", "lib/bf33_slow_3p0V_125C.lib"]
    arguments = [*(item for lib in libs for item in ("--lib", lib)), "--kit", KIT, "--gds", GDS, "--out", str(out)]
    assert datasheet.main(arguments) == 0
    written = sorted(path.name for path in (tmp_path / "layout").iterdir())
    committed = sorted(path.name for path in Path("doc/layout").iterdir())
    print(committed)
    assert written == committed
    for name in committed:
        size = (Path("doc/layout") / name).stat().st_size
        print(f"{name}: {size} bytes")
        assert (tmp_path / "layout" / name).read_text() == (Path("doc/layout") / name).read_text()
        assert size < 100_000


def test_one_corner_is_enough(kit):
    text = datasheet.render([datasheet.corner(TYP)], kit, GDS)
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
    text = datasheet.render(corners, datasheet.corner(KIT), GDS)
    assert "Frozen outputs" in text and "passes a rising" in text


# bf33_dly_1 beside the paper's delay element

DLY = [CASES / "datasheet_dly_typ.lib", CASES / "datasheet_dly_slow.lib"]


def dly_corners(paths):
    return [datasheet.corner(path) for path in paths]


def test_delay_element_ratios_by_hand():
    # area 45.36 over 9.072; rise 3948.8 over 246.8 ps and 7404 over 370.2 ps; 24.03 over 8.01 fJ and 18.2 over 7.28 fJ
    found = {row.figure: row for row in datasheet.paper_rows("bf33_dly_1", dly_corners(DLY))}
    print(found)
    assert found["area over bf33_inv_1"].values == pytest.approx((5.0, 5.0))
    assert found["rising delay over bf33_inv_1"].values == pytest.approx((16.0, 20.0))
    assert found["energy over bf33_inv_1"].values == pytest.approx((3.0, 2.5))
    assert [row.kit for row in found.values()] == [4, 16, 3]


def test_delay_element_table_is_printed_beside_the_paper(kit):
    text = datasheet.render(dly_corners(DLY), kit, GDS)
    section = text.split("\nbf33_dly_1\n", 1)[1]
    print(section)
    assert "Glitch Power Minimization by Selective Gate Freezing" in section
    rows = {re.split(r"\s{2,}", line)[0]: re.split(r"\s{2,}", line)[1:] for line in section.splitlines()
            if line.startswith(("area over", "rising delay over", "energy over"))}
    assert rows == {"area over bf33_inv_1": ["5.00", "5.00", "4"],
                    "rising delay over bf33_inv_1": ["16.0", "20.0", "16"],
                    "energy over bf33_inv_1": ["3.00", "2.50", "3"]}


def edited(tmp_path, name, change):
    """A copy of both delay element cases with one change made to each."""
    paths = []
    for path in DLY:
        text = path.read_text()
        changed = change(text)
        assert changed != text
        paths.append(tmp_path / f"{name}_{path.name}")
        paths[-1].write_text(changed)
    return dly_corners(paths)


def test_delay_element_without_the_inverter_is_refused(tmp_path):
    def without_inverter(text):
        start = text.index("  cell (bf33_inv_1)")
        return text[:start] + text[text.index("  cell (bf33_dly_1)"):]
    with pytest.raises(DatasheetError, match="no bf33_inv_1, which bf33_dly_1 is compared with"):
        datasheet.paper_rows("bf33_dly_1", edited(tmp_path, "no_inv", without_inverter))


def test_delay_element_without_its_energy_is_refused(tmp_path):
    def without_power(text):
        start = text.index("  cell (bf33_dly_1)")
        head, tail = text[:start], text[start:]
        power = tail.index("      internal_power ()")
        return head + tail[:power] + tail[tail.index("    }\n    pin (A)"):]
    with pytest.raises(DatasheetError, match="bf33_dly_1 needs one combinational arc with its energy"):
        datasheet.paper_rows("bf33_dly_1", edited(tmp_path, "no_power", without_power))


def test_inverter_with_a_zero_rise_is_refused(tmp_path):
    def zero_rise(text):
        start = text.index("  cell (bf33_inv_1)")
        rise = text.index("cell_rise", start)
        end = text.index("}", rise)
        values = re.sub(r"[0-9.]+(?=[,\"])", "0", text[text.index("values", rise):end])
        return text[:text.index("values", rise)] + values + text[end:]
    with pytest.raises(DatasheetError, match="no rising delay of bf33_dly_1 over bf33_inv_1"):
        datasheet.paper_rows("bf33_dly_1", edited(tmp_path, "zero_rise", zero_rise))


def test_delay_element_with_two_arcs_is_refused(tmp_path):
    # a second input B with its own timing and energy, so the arcs and energies still agree
    def second_input(text):
        start = text.index("  cell (bf33_dly_1)")
        groups = text.index("      timing () {", start)
        pin_a = text.index("    }\n    pin (A)", groups)
        copied = text[groups:pin_a].replace('related_pin : "A"', 'related_pin : "B"')
        input_end = text.index("    }\n", pin_a + len("    }\n    pin (A)")) + len("    }\n")
        input_b = text[pin_a + len("    }\n"):input_end].replace("pin (A)", "pin (B)")
        return text[:pin_a] + copied + text[pin_a:input_end] + input_b + text[input_end:]
    corners = edited(tmp_path, "two_arcs", second_input)
    with pytest.raises(DatasheetError, match="needs one combinational arc with its energy to compare with the paper, "
                                             "not A to Y, B to Y"):
        datasheet.paper_rows("bf33_dly_1", corners)


def without_rise(text, cell):
    start = text.index(f"  cell ({cell})")
    rise = text.index("        cell_rise", start)
    return text[:rise] + text[text.index("        rise_transition", rise):]


@pytest.mark.parametrize("cell", ["bf33_dly_1", "bf33_inv_1"])
def test_cell_without_its_rise_is_refused(tmp_path, cell):
    # the delay element's own rise, and the inverter's that it is divided by
    corners = edited(tmp_path, f"no_rise_{cell}", lambda text: without_rise(text, cell))
    with pytest.raises(DatasheetError, match="no rising delay of bf33_dly_1 over bf33_inv_1"):
        datasheet.paper_rows("bf33_dly_1", corners)
