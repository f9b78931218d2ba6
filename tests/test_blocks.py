import shutil
import subprocess

import pytest

from griva import blocks
from griva.blocks import RunError

RUN_LOG = """
Circuit: * run at tt, 1.8 v, 27 c

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 181
stage1_gain_db      =  3.156223e+01
tailmin             =  3.666400e-01 at=  6.450000e-01
unity_gain_mhz = 20.4849
Note: Simulation executed from .control section
"""


def write_run(folder, bench, corner, run_log, post_log=None, rows=(), core="griva_opamp.spice"):
    """A signoff sim --out folder as signoff writes it, with one corner of one bench."""
    (folder / "netlists").mkdir(parents=True)
    (folder / "netlists" / core).write_text("* netlist\n")
    (folder / "netlists" / "griva_feedback.schematic.spice").write_text("* netlist\n")
    single = folder / "spec" / bench / corner
    single.mkdir(parents=True)
    (single / "run.log").write_text(run_log)
    if post_log is not None:
        (single / "post.log").write_text(post_log)
    lines = ["row,where,value,unit,netlist", *(f"{row},{where},{value},,schematic" for row, where, value in rows)]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    return folder


def test_figures_as_ngspice_prints_them():
    figures = blocks.parse_figures(RUN_LOG, "run.log")
    assert figures == {"stage1_gain_db": 31.56223, "tailmin": 0.36664, "unity_gain_mhz": 20.4849}


def test_figures_from_ngspice_itself(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    deck = tmp_path / "rc.cir"
    deck.write_text(
        "* rc\nV1 in 0 pwl(0 0 1n 1)\nR1 in out 1k\nC1 out 0 1n\n"
        ".control\ntran 10n 20u\nmeas tran half when v(out)=0.5\nmeas tran final max v(out)\n"
        "let half_us = half * 1e6\n"
        'echo "half_us = $&half_us"\n.endc\n.end\n'
    )
    run = subprocess.run([ngspice, "-b", "rc.cir"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    figures = blocks.parse_figures(run.stdout, "rc.cir")
    # tau ln 2 after the edge
    assert figures["half_us"] == pytest.approx(0.6936, abs=0.005)
    assert figures["final"] == pytest.approx(1.0, abs=1e-4)
    assert figures["half"] == pytest.approx(figures["half_us"] * 1e-6, rel=1e-4)


@pytest.mark.parametrize("line", ["unity_gain_mhz = ", "unity_gain_mhz = nan", "gain = 1.2.3"])
def test_garbled_figure_fails(line):
    with pytest.raises(RunError):
        blocks.parse_figures(line + "\n", "run.log")


def test_figure_printed_twice_with_two_values_fails():
    with pytest.raises(RunError, match="twice"):
        blocks.parse_figures("gain = 1\ngain = 2\n", "run.log")


def test_units():
    assert blocks.unit("stage1_gain_db") == "dB"
    assert blocks.unit("unity_gain_mhz") == "MHz"
    assert blocks.unit("slew_rise_v_per_us") == "V/us"
    assert blocks.unit("share_1k_pct_m1") == "%"
    assert blocks.unit("o1_low_v") == "V"
    assert blocks.unit("tailmin") == ""


def test_read_run(tmp_path):
    folder = write_run(tmp_path / "loop", "loop", "tt", RUN_LOG, "phase_margin_deg = 72.3678\n",
                       rows=[("phase_margin", "tt", 72.3678), ("thd", "tt vdd=1.71", -77.0)])
    run = blocks.read_run(folder, "loop", "tt")
    assert run.figures["phase_margin_deg"] == 72.3678
    assert run.figures["unity_gain_mhz"] == 20.4849
    assert run.rows == {"phase_margin": [72.3678]}
    assert run.netlists == {"griva_opamp": "extracted", "griva_feedback": "schematic"}
    assert run.label() == "loop, tt, extracted core, schematic divider"


def test_read_sampled_run(tmp_path):
    folder = write_run(tmp_path / "offset", "offset", "tt_sample_1", "offset_mv = 1\n",
                       rows=[("offset", '"tt, 3sigma of 30 samples"', -5.2), ("offset", '"tt, 3sigma of 30 samples"', 4.4)])
    (folder / "spec" / "offset" / "tt_sample_2").mkdir()
    run = blocks.read_run(folder, "offset", "tt")
    assert run.samples == 2
    assert run.rows == {"offset": [-5.2, 4.4]}
    assert run.label() == "offset, tt, extracted core, schematic divider, 2 samples"


def test_missing_run_fails(tmp_path):
    folder = write_run(tmp_path / "loop", "loop", "tt", RUN_LOG)
    with pytest.raises(RunError, match="no run of loop at ss_cold"):
        blocks.read_run(folder, "loop", "ss_cold")
    with pytest.raises(RunError, match="no run of step"):
        blocks.read_run(folder, "step", "tt")
    (folder / "spec" / "loop" / "tt" / "run.log").unlink()
    with pytest.raises(RunError, match="run.log"):
        blocks.read_run(folder, "loop", "tt")


def test_missing_netlist_or_values_fails(tmp_path):
    folder = write_run(tmp_path / "loop", "loop", "tt", RUN_LOG)
    (folder / "spec" / "values.csv").unlink()
    with pytest.raises(RunError, match="values.csv"):
        blocks.read_run(folder, "loop", "tt")
    (folder / "netlists" / "griva_opamp.spice").unlink()
    with pytest.raises(RunError, match="griva_opamp"):
        blocks.read_run(folder, "loop", "tt")


def test_record(tmp_path):
    for corner, gain in (("tt", 31.5), ("ss_cold", 33.25)):
        write_run(tmp_path / f"stage_gain.{corner}", "stage_gain", corner, f"stage1_gain_db = {gain}\n")
    text = blocks.record(tmp_path, ["stage_gain"], ["tt", "ss_cold"])
    lines = text.splitlines()
    assert lines[0].startswith("Generated by griva/blocks.py")
    assert "stage_gain (griva_opamp extracted, griva_feedback schematic)" in lines
    assert lines[-1].split() == ["stage1_gain_db", "dB", "31.5", "33.25"]


def test_record_with_other_figures_at_a_corner_fails(tmp_path):
    write_run(tmp_path / "swing.tt", "swing", "tt", "swing_high_v = 1.6\n")
    write_run(tmp_path / "swing.ss_cold", "swing", "ss_cold", "swing_low_v = 0.1\n")
    with pytest.raises(RunError, match="other figures"):
        blocks.record(tmp_path, ["swing"], ["tt", "ss_cold"])
