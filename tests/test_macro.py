"""The macro's pin table and obstruction check, on small LEFs with known answers and on LEFs that must fail."""

from fractions import Fraction
from pathlib import Path

import pytest

from griva.macro import MacroError, macro_pins, main, open_areas, read_lef, table_text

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


# Each faulty abstract is obstructed.lef with one edit: the text that it replaces and the new text,
# or None to end the file there.
VARIANTS = {
    "met4_open": ("        RECT 0.000 0.000 100.000 50.000 ;\n      LAYER met5", "        RECT 20.000 20.000 80.000 45.000 ;\n      LAYER met5"),
    "met2_hole": ("        RECT 0.000 9.540 100.000 39.720 ;\n", "        RECT 0.000 9.540 100.000 20.000 ;\n        RECT 0.000 23.000 100.000 39.720 ;\n"
                  "        RECT 0.000 20.000 60.000 23.000 ;\n        RECT 62.000 20.000 100.000 23.000 ;\n"),
    "garbled": ("        RECT 0.000 5.400 100.000 44.600 ;", "        RECT 0.000 5.400 100.000 ;"),
    "cut_short": ("      LAYER met4 ;", None),
}


def variant_text(name):
    old, new = VARIANTS[name]
    text = (CASES / "obstructed.lef").read_text()
    assert text.count(old) == 1
    if new is None:
        return text[:text.index(old)]
    return text.replace(old, new)


def variant_file(name, folder):
    path = folder / f"{name}.lef"
    path.write_text(variant_text(name))
    return path


def areas_of(name, **options):
    text = variant_text(name) if name in VARIANTS else (CASES / name).read_text()
    return open_areas(read_lef(text), **options)


def test_obstructed_open_only_at_pins():
    # each pin's ring of Magic's spacing (0.28 um on met1 and met2, 0.4 um on met3), clipped at the edge
    areas = areas_of("obstructed.lef")
    assert areas == {
        "li1": (0, 0),
        "met1": (Fraction("32.0768"), 0),
        "met2": (Fraction("6.2832"), 0),
        "met3": (Fraction("14.08"), 0),
        "met4": (0, 0),
        "met5": (0, 0),
    }


def test_spacing_beyond_a_narrow_access():
    # with 0.2 um of access, the rings from 0.2 um out to the spacing are beyond it
    areas = areas_of("obstructed.lef", margin=Fraction("0.2"))
    assert areas["met1"] == (Fraction("32.0768"), Fraction("9.1968"))
    assert areas["met3"] == (Fraction("14.08"), Fraction("7.28"))


def test_layer_left_open():
    areas = areas_of("met4_open")
    assert areas["met4"] == (3500, 3500)
    assert areas["met3"] == (Fraction("14.08"), 0)


def test_hole_away_from_pins():
    areas = areas_of("met2_hole")
    assert areas["met2"] == (Fraction("12.2832"), 6)


@pytest.mark.parametrize("name, layer", [("met4_open", "met4"), ("met2_hole", "met2")])
def test_check_fails_naming_the_layer(name, layer, tmp_path, capsys):
    assert main(["--check", str(variant_file(name, tmp_path))]) == 1
    out, err = capsys.readouterr()
    assert len(out.splitlines()) == 6
    assert err.strip().endswith(f"open beyond its pins' access on {layer}")


def test_check_passes(capsys):
    assert main(["--check", str(CASES / "obstructed.lef")]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[2] == "met2      6.283 um2 open,     0.000 um2 of it beyond the pins' access"
    assert out[-1].endswith("every routing layer obstructed but at its pins")


@pytest.mark.parametrize("name, message", [
    ("garbled", "line 83: unreadable RECT"),
    ("cut_short", "cut short"),
    ("none", "No such file"),
])
def test_check_fails_when_it_cannot_run(name, message, tmp_path, capsys):
    path = variant_file(name, tmp_path) if name in VARIANTS else tmp_path / f"{name}.lef"
    assert main(["--check", str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


def test_origin_moves_every_shape():
    # shifted 5 um right, the shapes leave a 5 um strip open along the left edge
    text = (CASES / "obstructed.lef").read_text().replace("ORIGIN 0.000 0.000", "ORIGIN 5.000 0.000")
    areas = open_areas(read_lef(text))
    assert areas["li1"] == (250, 250)
