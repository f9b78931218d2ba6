import math

import pytest

from griva import crossings
from griva.crossings import RecordError, missed, parse_line, pick_line


def test_single_run_line():
    line = "loop ff_cold: phase_margin_deg=61.091, unity_gain_mhz=21.171, open_loop_gain_db=-3.5e-1"
    figures = parse_line(line, "loop", "ff_cold")
    assert figures == {"phase_margin_deg": 61.091, "unity_gain_mhz": 21.171, "open_loop_gain_db": -0.35}


def test_mismatch_line_gives_least_greatest_sigma():
    line = "icmr ff_hot mismatch: m1_margin_mv=63.577..68.984(sigma 1.38), gain_min=1.9865..2.0062(sigma 0.00488)"
    figures = parse_line(line, "icmr", "ff_hot")
    assert figures["m1_margin_mv"] == (63.577, 68.984, 1.38)
    assert figures["gain_min"] == (1.9865, 2.0062, 0.00488)


@pytest.mark.parametrize("line", [
    "loop ff_cold: phase_margin_deg=61.091, unity_gain_mhz",
    "loop ff_cold: phase_margin_deg=sixty",
    "loop ff_cold phase_margin_deg=61.091",
    "loop ff_cold: phase_margin_deg=61.091..62(sigma)",
    "",
])
def test_garbled_line_fails(line):
    with pytest.raises(RecordError):
        parse_line(line, "loop", "ff_cold")


def test_line_of_another_bench_or_corner_fails():
    with pytest.raises(RecordError):
        parse_line("loop tt: phase_margin_deg=70", "loop", "ff_cold")
    with pytest.raises(RecordError):
        parse_line("step ff_cold: settle_ns=70", "loop", "ff_cold")


LINES = [
    "loop ff_cold g4=0.0: phase_margin_deg=64.3",
    "loop ff_cold g4=1: phase_margin_deg=77.2",
    "loop ff_cold g4=1 vdd=1.71: phase_margin_deg=75.0",
    "row phase_margin, met on the schematic: 64.3 deg (at least 55) at ff_cold",
]


@pytest.mark.parametrize("lines", [LINES, LINES[::-1]])
def test_pick_line_by_settings_in_either_order(lines):
    assert pick_line(lines, "loop", "ff_cold", {"g4": 1.0}) == {"phase_margin_deg": 77.2}
    assert pick_line(lines, "loop", "ff_cold", {"g4": 0.0}) == {"phase_margin_deg": 64.3}
    assert pick_line(lines, "loop", "ff_cold", {"g4": 1.0, "vdd": 1.71}) == {"phase_margin_deg": 75.0}


def test_pick_line_missing_or_garbled_fails():
    with pytest.raises(RecordError):
        pick_line(LINES, "loop", "ff_hot", {"g4": 1.0})
    with pytest.raises(RecordError):
        pick_line(LINES, "loop", "ff_cold")
    with pytest.raises(RecordError):
        pick_line(["loop ff_cold g4=1: phase_margin_deg=seventy"], "loop", "ff_cold", {"g4": 1.0})
    with pytest.raises(RecordError):
        pick_line([], "loop", "ff_cold", {"g4": 1.0})


def test_bounds_catch_either_side_and_nan():
    assert missed(1.989, 1.99, 2.01) and missed(2.011, 1.99, 2.01)
    assert not missed(2.0, 1.99, 2.01)
    assert missed(-0.1, 0, None) and not missed(0.1, 0, None)
    assert missed(math.nan, None, None)


def test_mismatch_judges_the_worse_end_in_both_orders(monkeypatch):
    monkeypatch.setattr(crossings, "MISMATCH", (("icmr", "ff_hot"),))
    for least, greatest in ((-5.0, 70.0), (70.0, -5.0)):
        results = {("icmr", "ff_hot", 30, 2): {
            "tail_margin_mv": (100.0, 120.0, 3.0),
            "m1_margin_mv": (least, greatest, 10.0),
            "m2_margin_mv": 50.0,
            "gain_min": (1.995, 2.001, 0.001),
        }}
        rows, misses = crossings.mismatch_rows(results)
        verdicts = {row[0]: row[-1] for row in rows}
        assert verdicts["icmr.m1_margin_mv"] == "miss"
        assert verdicts["icmr.m2_margin_mv"] == "holds"
        assert verdicts["icmr.tail_margin_mv"] == "holds"
        assert len(misses) == 1
