"""The macro's pin table from its LEF: known pins, edges and positions, and LEFs that must fail."""

from pathlib import Path

import pytest

from griva.macro import MacroError, macro_pins, main, table_text

CASES = Path(__file__).parent / "cases" / "macro"


def pins_of(name):
    return macro_pins((CASES / name).read_text())


def test_size_and_order():
    size, pins = pins_of("small.lef")
    assert size == (100.0, 50.0)
    assert [pin.name for pin in pins] == ["vin", "vout", "iref", "g4", "pd", "vdd", "vss"]


def test_edges_and_positions():
    _, pins = pins_of("small.lef")
    by_name = {pin.name: pin for pin in pins}
    assert (by_name["vin"].edge, by_name["vin"].position, by_name["vin"].width) == ("top", pytest.approx(10.2), pytest.approx(0.4))
    assert (by_name["vout"].edge, by_name["vout"].position) == ("bottom", pytest.approx(81.0))
    assert (by_name["iref"].edge, by_name["iref"].position, by_name["iref"].width) == ("left", pytest.approx(9.1), pytest.approx(0.32))
    assert (by_name["g4"].edge, by_name["g4"].position) == ("right", pytest.approx(40.5))
    assert by_name["vdd"].layer == "metal1" and by_name["vdd"].use == "power"
    assert by_name["vss"].use == "ground" and by_name["vss"].width == pytest.approx(100.0)


def test_pin_taken_from_its_shape_on_the_edge():
    # pd has a metal1 piece inside the cell first and its metal3 on the top edge
    _, pins = pins_of("small.lef")
    pd = [pin for pin in pins if pin.name == "pd"][0]
    assert (pd.layer, pd.edge, pd.position) == ("metal3", "top", pytest.approx(40.2))


def test_iref_without_use_is_a_signal():
    _, pins = pins_of("small.lef")
    assert [pin.use for pin in pins if pin.name == "iref"] == ["signal"]


@pytest.mark.parametrize("name, message", [
    ("no_vss.lef", "no PIN vss"),
    ("pd_inside.lef", "PIN pd does not reach"),
    ("cut_short.lef", "cut short"),
    ("vdd_renamed.lef", "no PIN vdd"),
])
def test_bad_lef_fails(name, message):
    with pytest.raises(MacroError, match=message):
        pins_of(name)


def test_table_text():
    size, pins = pins_of("small.lef")
    text = table_text(size, pins, "a test LEF")
    assert "100.00 by 50.00 um (5000 um2)" in text
    assert "vin   input      signal  metal3  top     10.20" in text


def test_command_fails_on_missing_file(tmp_path, capsys):
    assert main([str(tmp_path / "none.lef"), str(tmp_path / "out.rst")]) == 1
    assert not (tmp_path / "out.rst").exists()
    assert "griva.macro" in capsys.readouterr().err
