import contextlib
import io
import shutil
import subprocess
import sys
from types import SimpleNamespace

import numpy as np
import pytest

import make_raw as case
from conftest import CASES, ROOT
from griva.datasheet import main

BENCHES = ("transfer", "thd", "step", "loop", "noise", "offset", "acquisition", "pd_current")
OFFSETS = np.linspace(-3.0, 2.0, 30)
SUPPLY_ZERO = 1e5


def datasheet(*arguments):
    stdout, stderr = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
        returncode = main(list(arguments))
    return SimpleNamespace(returncode=returncode, stdout=stdout.getvalue(), stderr=stderr.getvalue())


def netlists(folder):
    (folder / "netlists").mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / "datasheet_cells.spice", folder / "netlists" / "griva_opamp.spice")


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    shutil.copy(CASES / "datasheet_report.json", folder / "report.json")
    shutil.copy(CASES / "datasheet_values.csv", folder / "spec" / "values.csv")
    shutil.copy(CASES / "datasheet_table.md", folder / "spec" / "table.md")
    for bench in BENCHES:
        (folder / "spec" / bench / "tt").mkdir(parents=True)
        shutil.copy(CASES / "datasheet_cells.spice", folder / "spec" / bench / "tt" / "cells.spice")
    netlists(folder)
    return folder


def arguments(run, command="write", *more):
    common = ["--run", str(run), "--config", str(CASES / "datasheet_config.toml")]
    if command == "corners":
        return ["corners", *common, *more]
    doc = run.parent / "doc"
    return ["write", *common, "--pending", str(CASES / "datasheet_pending"), "--rtl", str(ROOT / "rtl" / "griva_ctrl.sv"),
            "--sims", str(run.parent / "sims"), "--doc", str(doc), *more]


def table_rows(run):
    text = (run.parent / "doc" / "datasheet_tables.rst").read_text()
    rows = {}
    for line in text.splitlines():
        cells = [cell for cell in line.split("  ") if cell.strip()]
        if len(cells) == 10 and not line.startswith("="):
            rows[cells[0].strip()] = [cell.strip() for cell in cells[1:]]
    return rows


def failure(result, *words):
    assert result.returncode == 1, result.stdout + result.stderr
    assert len(result.stderr.strip().splitlines()) == 1, result.stderr
    for word in words:
        assert word in result.stderr, result.stderr
    return result.stderr


# Tables

def test_known_table(run):
    result = datasheet(*arguments(run, "write", "--no-curves"))
    assert result.returncode == 0, result.stderr
    rows = table_rows(run)
    assert rows["Settling of a 0.5 V step"][:7] == ["every corner", "70.25", "85", "120.5", "at most 250", "ns", "met"]
    assert rows["Closed-loop gain"][1:4] == ["1.997", "1.998", "1.999"]
    assert rows["Input offset, mean plus and minus 3 sigma"][:4] == [
        "tt, ss_hot (30 samples)", "-5.25", "-4.5 to 3.5", "4.75"]
    assert rows["Dynamic range"][:4] == ["ss_hot", "69.5", "not at tt", "69.5"]
    assert rows["THD at 100 kHz, 1.71 V"][0] == "ss_hot at vdd 1.71"
    assert rows["THD at 100 kHz, 1.71 V"][6] == "missed"
    assert rows["Model against transistors on settling"][1:4] == ["pending"] * 3
    assert rows["Model against transistors on settling"][7] == "model"
    assert rows["Supply power"][7] == "extracted core, schematic divider"
    assert rows["Supply power"][8] == f"{run.as_posix()}/spec/transfer"

    text = (run.parent / "doc" / "datasheet_tables.rst").read_text()
    assert f"griva.datasheet wrote this from the sign-off run in {run.as_posix()}" in text
    assert "verdict OPEN" in text
    area = (run.parent / "doc" / "datasheet_area.rst").read_text()
    assert "13922" in area and "drawn layout" in area


def test_groups_and_sections(run):
    assert datasheet(*arguments(run, "write", "--no-curves")).returncode == 0
    doc = run.parent / "doc"
    tables = (doc / "datasheet_tables.rst").read_text()
    assert [group for group in ("Gain 2", "Gain 4", "Acquisition", "Power-down and wake", "Controller", "Model")
            if f"\n{group}\n" in tables] == ["Gain 2", "Acquisition", "Power-down and wake", "Controller", "Model"]
    assert tables.index("Acquisition of the switched 3 pF, gain 4") > tables.index("\nAcquisition\n")

    control = " ".join((doc / "datasheet_control.rst").read_text().split())
    assert "TRACK_COUNT 13 260 ns 1.3 us" in control
    assert "en falls, driver running ready falls 3 60 ns 300 ns pd rises 16 320 ns 1.6 us" in control
    assert "gain_sel changes, driver running ready falls 3" in control
    assert "Controller, clock at 50 MHz 203.5 uW tt" in control
    assert "Driver in power-down, reference excluded 0.0006 uA tt" in control

    model = (doc / "datasheet_model.rst").read_text()
    assert "no figure of row model_settling" in model
    opened = " ".join((doc / "datasheet_open.rst").read_text().split())
    assert "Rows that the sign-off run did not meet: thd_low." in opened
    assert "datasheet_case:spec:model_settling the model bench is not built" in opened


def test_counts_come_from_the_rtl(run, tmp_path):
    rtl = tmp_path / "ctrl.sv"
    rtl.write_text((ROOT / "rtl" / "griva_ctrl.sv").read_text().replace("TRACK_COUNT = 13", "TRACK_COUNT = 20"))
    command = arguments(run, "write", "--no-curves")
    command[command.index("--rtl") + 1] = str(rtl)
    assert datasheet(*command).returncode == 0
    control = " ".join((run.parent / "doc" / "datasheet_control.rst").read_text().split())
    assert "pd rises 23 460 ns 2.3 us" in control
    rtl.write_text("module griva_ctrl; endmodule\n")
    failure(datasheet(*command), "has no parameter WAKE_COUNT, SETTLE_COUNT, TRACK_COUNT")


def test_model_table_from_the_bench_log(run):
    lines = (run / "spec" / "values.csv").read_text() + "model_settling,tt,2.5,%,configured\nmodel_settling,ss_hot,4.5,%,configured\n"
    lines += "model_settling,ff_cold,1.5,%,configured\n"
    (run / "spec" / "values.csv").write_text(lines)
    table = run / "spec" / "table.md"
    table.write_text(table.read_text().replace(
        "| Model against transistors on settling | at most 15 |  | % |  |  |  | not measured |",
        "| Model against transistors on settling | at most 15 | 4.5 | % | ss_hot | 1.5 | 4.5 | met |"))
    figures = {name: 1.0 for name in (
        "a0_db", "gbw_mhz", "fp2_mhz", "fp2_slope_per_v", "fz_mhz", "fz_slope_per_v", "slew_rise_v_per_us",
        "slew_fall_v_per_us", "out_slew_rise_v_per_us", "out_slew_fall_v_per_us", "cin_ff", "cdiff_ff",
        "bias_kick_mv_per_v", "tau_bias_ns", "settle_transistor_ns", "settle_model_ns", "settle_g4_transistor_ns",
        "settle_g4_model_ns")}
    for corner, gbw in (("tt", 21.7), ("ss_hot", 18.25)):
        folder = run / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in dict(figures, gbw_mhz=gbw).items()))
    result = datasheet(*arguments(run, "write", "--no-curves"))
    assert result.returncode == 0, result.stderr
    model = " ".join((run.parent / "doc" / "datasheet_model.rst").read_text().split())
    assert "fitted at tt and at ss_hot" in model
    assert "GBW 21.7 MHz 18.2 MHz" in model
    (run / "spec" / "model" / "ss_hot" / "command.log").write_text("a0_db = 60\n")
    failure(datasheet(*arguments(run, "write", "--no-curves")), "has no gbw_mhz")


def test_value_order_does_not_matter(run):
    assert datasheet(*arguments(run, "write", "--no-curves")).returncode == 0
    forward = (run.parent / "doc" / "datasheet_tables.rst").read_text()

    path = run / "spec" / "values.csv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0], *reversed(lines[1:])]) + "\n")
    assert datasheet(*arguments(run, "write", "--no-curves")).returncode == 0
    assert (run.parent / "doc" / "datasheet_tables.rst").read_text() == forward


def test_schematic_source(run):
    for bench in BENCHES:
        path = run / "spec" / bench / "tt" / "cells.spice"
        path.write_text(path.read_text().replace(", extracted by Magic", ""))
    assert datasheet(*arguments(run, "write", "--no-curves")).returncode == 0
    assert table_rows(run)["Supply power"][7] == "schematic"


def test_mixed_sources_fail(run):
    folder = run / "spec" / "step" / "ss_hot"
    folder.mkdir()
    text = (CASES / "datasheet_cells.spice").read_text()
    (folder / "cells.spice").write_text(text.replace(", extracted by Magic", ""))
    failure(datasheet(*arguments(run, "write", "--no-curves")), "griva_opamp is extracted in some runs")


def remove_line(start):
    def change(text):
        lines = text.splitlines(keepends=True)
        kept = [line for line in lines if not line.startswith(start)]
        assert len(kept) == len(lines) - 1
        return "".join(kept)
    return change


def replace(old, new):
    def change(text):
        assert old in text
        return text.replace(old, new, 1)
    return change


GARBLED = {
    "values_missing": ("spec/values.csv", None, "values.csv"),
    "values_header": ("spec/values.csv", replace("row,where,value", "row,corner,value"), "header"),
    "values_word": ("spec/values.csv", replace("settling,ss_hot,120.5", "settling,ss_hot,abc"), "not a number"),
    "values_blank": ("spec/values.csv", replace("settling,ss_hot,120.5", "settling,ss_hot,"), "not a number"),
    "values_nan": ("spec/values.csv", replace("phase_margin,tt,68.2", "phase_margin,tt,nan"), "is nan"),
    "values_cut": ("spec/values.csv", lambda text: text[:text.index("settling,ss_hot") + 15], "garbled line"),
    "corner_missing": ("spec/values.csv", remove_line("settling,tt,"), "no value at tt"),
    "corner_unknown": ("spec/values.csv", replace("settling,tt,", "settling,sf_hot,"), "outside its corners"),
    "corner_twice": ("spec/values.csv", replace("settling,ff_cold,70.25", "settling,tt,70.25"), "gives tt 2 times, expected 1"),
    "step_extra": ("spec/values.csv", replace("acquisition,ss_hot vin=0.65,119.25,ns,schematic",
                                              "acquisition,ss_hot vin=0.65,119.25,ns,schematic\n"
                                              "acquisition,ss_hot vin=0.4,119.25,ns,schematic"),
                   "gives ss_hot 3 times, expected 2"),
    "offset_half": ("spec/values.csv", remove_line('offset,"tt, 3sigma of 30 samples",-4.5'), "3 sigma"),
    "unit": ("spec/values.csv", replace("power,tt,0.75,mW", "power,tt,0.75,W"), "unit"),
    "row_unknown": ("spec/values.csv", lambda text: text + "gain_extra,tt,2.0,V/V,schematic\n", "lacks: gain_extra"),
    "table_missing": ("spec/table.md", None, "table.md"),
    "table_row": ("spec/table.md", remove_line("| Settling"), "not in"),
    "table_greatest": ("spec/table.md", replace("| 70.25 | 120.5 |", "| 70.25 | 120 |"), "greatest"),
    "table_limit": ("spec/table.md", replace("| at most 250 |", "| at most 200 |"), "limit"),
    "table_status": ("spec/table.md", replace("| met on the schematic |", "| fine |"), "unknown status"),
    "table_cut": ("spec/table.md", lambda text: text[:text.index("| Supply") + 20], "garbled table line"),
    "report_missing": ("report.json", None, "report.json"),
    "report_garbled": ("report.json", lambda text: text[:20], "report.json"),
    "cells_missing": ("spec/step/tt/cells.spice", None, "cells.spice"),
}


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_run_fails(run, name):
    path, change, word = GARBLED[name]
    target = run / path
    if change is None:
        target.unlink()
    else:
        target.write_text(change(target.read_text()))
    failure(datasheet(*arguments(run, "write", "--no-curves")), word)
    assert not (run.parent / "doc").exists()


def test_unlisted_pending_row_fails(run, tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("datasheet_case:spec:other_row   something else\n")
    options = arguments(run, "write", "--no-curves")
    options[options.index("--pending") + 1] = str(pending)
    failure(datasheet(*options), "model_settling", "pending list")


def test_config_missing_fails(run):
    options = arguments(run, "write", "--no-curves")
    options[options.index("--config") + 1] = str(run / "none.toml")
    failure(datasheet(*options), "none.toml")


# Corners of the curves

EXPECTED_CORNERS = [
    "model --corner ss_hot",
    "thd --corner ff_cold",
    "loop --corner tt",
    "noise_density --corner ss_hot",
    "offset --corner tt --samples 30",
    "acquisition --corner ss_hot --at g4=1 --at vin=0.325",
    "supply_rejection --corner tt,ss_hot,ff_cold --at g4=0,1",
]


def test_worst_corners(run):
    result = datasheet(*arguments(run, "corners"))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == EXPECTED_CORNERS
    result = datasheet(*arguments(run, "corners", "--step-bench", "step"))
    assert result.stdout.splitlines()[0] == "step --corner ss_hot"


def test_worst_corners_follow_values(run):
    path = run / "spec" / "values.csv"
    text = path.read_text()
    text = text.replace("settling,ss_hot,120.5", "settling,ss_hot,70.25").replace("settling,ff_cold,70.25", "settling,ff_cold,120.5")
    text = text.replace("phase_margin,tt,68.2", "phase_margin,tt,73.9").replace("phase_margin,ss_hot,73.9", "phase_margin,ss_hot,68.2")
    lines = text.splitlines()
    path.write_text("\n".join([lines[0], *reversed(lines[1:])]) + "\n")
    result = datasheet(*arguments(run, "corners"))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[:3] == ["model --corner ff_cold", "thd --corner ff_cold", "loop --corner ss_hot"]


def test_command_line(run):
    result = subprocess.run(
        [sys.executable, "-m", "griva.datasheet", *arguments(run, "corners")],
        cwd=ROOT, capture_output=True, text=True, timeout=120,
    )
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[1] == "thd --corner ff_cold"


# Curves

def sim(folder, bench, corner):
    path = folder / bench / "spec" / bench / corner
    path.mkdir(parents=True)
    shutil.copy(CASES / "datasheet_cells.spice", path / "cells.spice")
    netlists(folder / bench)
    return path


@pytest.fixture
def sims(run):
    folder = run.parent / "sims"
    time, output = case.steps()
    case.write_raw(sim(folder, "step", "ss_hot") / "step.raw", {"time": time, "v(vout)": output}, "Transient Analysis")
    time, signal = case.sine()
    case.write_raw(sim(folder, "thd", "ff_cold") / "thd.raw", {"time": time, "v(vout)": signal}, "Transient Analysis")
    frequency, response = case.two_pole_loop()
    vectors = {"frequency": frequency.astype(complex), "tloop": response, "beta": np.full(frequency.shape, case.BETA + 0j)}
    case.write_raw(sim(folder, "loop", "tt") / "loop.raw", vectors, "AC Analysis")

    frequency = np.logspace(3, 7, 81)
    density = {"frequency": frequency, "onoise_spectrum": np.full(81, 20e-9), "inoise_spectrum": np.full(81, 10e-9)}
    case.write_raw(sim(folder, "noise_density", "ss_hot") / "noise_density.raw", density, "Noise Spectral Density Curves")

    for index, offset in enumerate(OFFSETS, 1):
        (sim(folder, "offset", f"tt_sample_{index}") / "run.log").write_text(f"note: sample\noffset_mv = {offset:.6f}\n")
    mean, sigma = OFFSETS.mean(), OFFSETS.std(ddof=1)
    where = '"tt, 3sigma of 30 samples"'
    (folder / "offset" / "spec" / "values.csv").write_text(
        f"row,where,value,unit,netlist\noffset,{where},{float(mean - 3 * sigma)!r},mV,schematic\n"
        f"offset,{where},{float(mean + 3 * sigma)!r},mV,schematic\n")
    case.write_kicks(sim(folder, "acquisition", "ss_hot_g4_1.0_vin_0.325") / "acquisition.raw", (30e-9, 10e-9), (-0.8, 0.3))
    for corner, level in (("tt", 1e-4), ("ss_hot", 2e-4), ("ff_cold", 1e-4)):
        for g4, gain in (("0", 1), ("1", 3)):
            frequency = np.logspace(2, 8, 121)
            vectors = {"frequency": frequency + 0j, "v(vout)": level * gain * (1 + 1j * frequency / SUPPLY_ZERO)}
            path = sim(folder, "supply_rejection", f"{corner}_g4_{g4}") / "supply_rejection.raw"
            case.write_raw(path, vectors, "AC Analysis")
    return folder


def test_curves(run, sims):
    result = datasheet(*arguments(run, "write", "--step-bench", "step"))
    assert result.returncode == 0, result.stderr
    doc = run.parent / "doc"
    for name in ("step", "spectrum", "loop", "noise", "offset", "acquisition", "supply"):
        assert (doc / f"datasheet_{name}.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"

    text = " ".join((doc / "datasheet_curves.rst").read_text().split())
    crossing, margin = case.two_pole_exact(case.BETA * case.OPEN_LOOP_GAIN, case.POLES)
    assert "step at ss_hot, the corner with the longest settling time" in text
    assert "settles into it in 241.2 ns" in text
    assert "The sign-off run gave 120.5 ns at this corner" in text
    assert f"give {case.THD_DBC:.1f} dBc THD" in text
    assert f"with {margin:.1f} deg of phase margin" in text
    assert "integrates to 63.2 uVrms from 1 kHz to 10 MHz" in text
    assert "The mean is -0.50 mV" in text
    assert "The model's step is not drawn" in text
    assert "at ss_hot with g4=1, vin=0.325, the longest acquisition of rows acquisition and acquisition_g4" in text
    assert f"from {case.kicks_entry_ns(30e-9, -0.8):.1f} ns (dotted)" in text
    assert "The sign-off run gave 193.5 ns at this corner" in text
    least = [-20 * np.log10(2e-4 * gain * abs(1 + 1j * spot / SUPPLY_ZERO)) for gain in (1, 3) for spot in (1e3, 1e5, 1e6)]
    assert (f"at gain 2 {least[0]:.1f} dB at 1 kHz, {least[1]:.1f} dB at 100 kHz, {least[2]:.1f} dB at 1 MHz; "
            f"at gain 4 {least[3]:.1f} dB at 1 kHz") in text
    assert text.count("simulated on the extracted core with the schematic divider") == 7
    assert "Every simulation below ran on the same netlists as the sign-off run" in text


def test_changed_netlist_is_said(run, sims):
    path = sims / "loop" / "netlists" / "griva_opamp.spice"
    path.write_text(path.read_text().replace("1k", "2k"))
    assert datasheet(*arguments(run, "write", "--step-bench", "step")).returncode == 0
    text = " ".join((run.parent / "doc" / "datasheet_curves.rst").read_text().split())
    assert "ran on other netlists of griva_opamp than the sign-off run" in text


def test_model_step_missing_fails(run, sims):
    failure(datasheet(*arguments(run, "write")), "model_step.raw", "transistor_step.raw")
    assert not (run.parent / "doc").exists()


def test_model_step_overlay(run, sims):
    folder = sim(sims, "model", "ss_hot")
    time, output = case.steps()
    case.write_raw(folder / "transistor_step.raw", {"time": time, "v(vout)": output}, "Transient Analysis")
    time, output = case.steps(rise={"tau": 25e-9, "ring": 40e6}, fall={"tau": 30e-9, "ring": 25e6})
    case.write_raw(folder / "model_step.raw", {"time": time, "v(vout)": output}, "Transient Analysis")
    result = datasheet(*arguments(run, "write"))
    assert result.returncode == 0, result.stderr
    text = " ".join((run.parent / "doc" / "datasheet_curves.rst").read_text().split())
    assert "in 241.2 ns on the transistors and" in text
    assert "The model's step is not drawn" not in text


def test_offset_samples_must_match_values(run, sims):
    log = sims / "offset" / "spec" / "offset" / "tt_sample_7" / "run.log"
    log.write_text("offset_mv = 9.5\n")
    failure(datasheet(*arguments(run, "write", "--step-bench", "step")), "do not give the mean and 3 sigma")


@pytest.mark.parametrize("damage", ["missing", "truncated"])
def test_garbled_curve_input_fails(run, sims, damage):
    path = sims / "thd" / "spec" / "thd" / "ff_cold" / "thd.raw"
    if damage == "missing":
        path.unlink()
    else:
        path.write_bytes(path.read_bytes()[:-1000])
    failure(datasheet(*arguments(run, "write", "--step-bench", "step")), "thd.raw")
    assert not (run.parent / "doc").exists()
