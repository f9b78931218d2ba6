import pytest

from conftest import ROOT
from griva import budget
from griva.blocks import RunError
from test_blocks import write_run

# what each budget bench prints at tt, in the forms that ngspice and the post scripts use
PRINTED = {
    "stage_gain": "stage1_gain_db      =  3.156223e+01\nstage2_gain_db      =  3.383705e+01\n"
                  "opamp_gain_db       =  6.539929e+01\ndominant_pole_khz = 11.4316\nunity_gain_mhz = 20.4849\n",
    "slew": "slew_rise_v_per_us  =  1.705102e+01\nslew_fall_v_per_us = 20.8672\n",
    "loop": "",
    "step": "",
    "thd": "",
    "noise": "output_noise_uv = 100.838\nflicker_uv2 = 226.7\nwhite_uv2 = 9941.2\n",
    "transfer": "isupply             = -4.318376e-04\ngain = 1.998\npower_mw = 0.777308\n",
}
POSTS = {
    "loop": "phase_margin_deg = 72.3678\nunity_gain_mhz = 10.4165\nloop_gain_100k_db = 40.5029\n",
    "step": "settle_ns = 85.3946\n",
    "thd": "thd_dbc = -77.5531\n",
}


# gain 4, in the folder that a row's at = {g4 = 1} gives
PRINTED_G4 = {
    "transfer": "gain = 3.9911\n",
    "loop": "",
    "step": "",
    "thd": "",
    "noise": "output_noise_uv = 146.2\nflicker_uv2 = 885.8\nwhite_uv2 = 20490\n",
}
POSTS_G4 = {
    "loop": "phase_margin_deg = 78.1\nunity_gain_mhz = 5.31\nloop_gain_100k_db = 34.6\n",
    "step": "settle_ns = 150.2\n",
    "thd": "thd_dbc = -80.1\n",
}


def budget_runs(folder):
    for bench, printed in PRINTED.items():
        write_run(folder / bench, bench, "tt", printed or "Note: no figures from the deck\n", POSTS.get(bench))
        if bench in PRINTED_G4:
            single = folder / bench / "spec" / bench / budget.GAIN_4_SETTING
            single.mkdir()
            (single / "run.log").write_text(PRINTED_G4[bench] or "Note: no figures from the deck\n")
            if bench in POSTS_G4:
                (single / "post.log").write_text(POSTS_G4[bench])
    offset = folder / "offset"
    where = '"tt, 3sigma of 30 samples"'
    write_run(offset, "offset", "tt_sample_1", "offset_mv = -1.2\n", rows=[("offset", where, -5.2012),
                                                                         ("offset", where, 4.3659)])
    (offset / "spec" / "offset" / "tt_sample_2").mkdir()
    return folder


def test_derived_figures():
    assert budget.LSB * 1e3 == pytest.approx(0.977, abs=1e-3)
    assert budget.LOOP_GAIN_DC == pytest.approx(500)
    assert budget.OPEN_LOOP_GAIN_DB == pytest.approx(60.0, abs=0.01)
    assert budget.TIME_CONSTANTS == pytest.approx(6.91, abs=0.01)
    assert budget.TAU * 1e9 == pytest.approx(26.1, abs=0.1)
    assert budget.CROSSOVER_SETTLING * 1e-6 == pytest.approx(6.1, abs=0.05)
    assert budget.CROSSOVER_DISTORTION * 1e-6 == pytest.approx(7.94, abs=0.01)
    assert budget.NOISE_LIMIT * 1e6 == pytest.approx(177, abs=0.5)
    assert budget.INPUT_NOISE_BOUND * 1e9 == pytest.approx(19.8, abs=0.05)
    assert budget.INPUT_NOISE_DESIGN <= budget.INPUT_NOISE_BOUND
    assert budget.CURRENT * 1e6 == pytest.approx(450)
    assert budget.POWER_DESIGN * 1e3 == pytest.approx(0.81)
    assert budget.GBW_WORST * 1e-6 == pytest.approx(16)
    assert budget.LOOP_GAIN_SIGNAL == pytest.approx(80)


def test_simulated_figures(tmp_path):
    values = budget.simulated(budget_runs(tmp_path))
    assert values["gain_error_pct"] == (pytest.approx(0.1), "transfer, tt, extracted core, schematic divider")
    assert values["open_loop_gain_db"][0] == pytest.approx(65.3993)
    assert values["slew_v_per_us"] == (pytest.approx(17.051), "slew, tt, extracted core, schematic divider, rising edge of 1 V")
    assert values["offset_mv"] == (pytest.approx(5.2012), "offset, tt, extracted core, schematic divider, 2 samples")
    assert values["current_ua"][0] == pytest.approx(431.838)
    assert values["phase_margin_deg"][0] == pytest.approx(72.3678)
    assert values["g4_settle_ns"] == (pytest.approx(150.2), "step, tt, gain 4, extracted core, schematic divider")
    assert values["g4_white_uv2"][0] == pytest.approx(20490)


def test_gain_4_translation(tmp_path):
    rows = {row[0]: row for row in budget.gain_4_figures(budget.simulated(budget_runs(tmp_path)))}
    assert budget.CROSSOVER_G4 * 1e-6 == pytest.approx(5.25)
    assert rows["Loop gain at 100 kHz"][2] == "34.4 dB"
    assert rows["Settling of 0.5 V step"][2] == "171 ns"
    assert rows["THD at 100 kHz"][2] == "-71.5 dBc"
    assert rows["Flicker noise power"][2] == "907 uV2"
    assert rows["White noise power"][2] == "26642 uV2"
    assert rows["Output noise, 1 kHz to 10 MHz"][2] == "166 uVrms"


def test_gain_4_run_missing_fails(tmp_path):
    folder = budget_runs(tmp_path)
    (folder / "thd" / "spec" / "thd" / budget.GAIN_4_SETTING / "post.log").write_text("sfdr_db = 80.2\n")
    with pytest.raises(RunError, match="thd printed no thd_dbc at gain 4"):
        budget.simulated(folder)


def test_record_round_trip(tmp_path):
    values = budget.simulated(budget_runs(tmp_path))
    text = budget.document(values)
    assert budget.recorded(text) == values
    assert "65.4 dB    stage_gain, tt, extracted core, schematic divider" in text


def test_missing_bench_or_figure_fails(tmp_path):
    folder = budget_runs(tmp_path)
    (folder / "slew" / "spec" / "slew" / "tt" / "run.log").write_text("slew_fall_v_per_us = 20.8672\n")
    with pytest.raises(RunError, match="slew_rise_v_per_us"):
        budget.simulated(folder)
    for path in sorted((folder / "noise").rglob("*"), reverse=True):
        path.unlink() if path.is_file() else path.rmdir()
    with pytest.raises(RunError, match="no run of noise"):
        budget.simulated(folder)


@pytest.mark.parametrize("line", [".. simulated power_mw = 0.78", ".. simulated power_mw = high from transfer, tt"])
def test_garbled_record_fails(line):
    with pytest.raises(RunError, match="garbled"):
        budget.recorded(line + "\n")


def test_document_is_current():
    text = (ROOT / "doc" / "budget.rst").read_text()
    assert text.splitlines()[0].startswith(".. Generated by griva/budget.py")
    assert text == budget.document(budget.recorded(text)), "doc/budget.rst is stale, run make budget"


def test_runs_with_two_views_of_the_divider_fail(tmp_path):
    folder = budget_runs(tmp_path)
    netlists = folder / "thd" / "netlists"
    (netlists / "griva_feedback.schematic.spice").rename(netlists / "griva_feedback.spice")
    with pytest.raises(RunError, match="one netlist of the divider"):
        budget.simulated(folder)
