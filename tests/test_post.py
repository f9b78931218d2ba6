import os
import subprocess
import sys

import numpy as np
import pytest

import make_raw as case
from conftest import ROOT

RISE_NS = 138.0
FALL_NS = 241.2


def post(*arguments, folder=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run(
        [sys.executable, "-m", "griva.post", *arguments],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60,
    )


def figures(run):
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    parsed = {}
    for line in lines:
        name, equals, value = line.partition(" = ")
        assert equals, f"unparsed line {line!r}"
        parsed[name] = float(value)
    assert len(parsed) == len(lines)
    return parsed


def failure(run):
    assert run.returncode != 0
    assert run.stdout == ""
    assert len(run.stderr.strip().splitlines()) == 1, run.stderr
    return run.stderr


@pytest.fixture(scope="module", params=["binary", "ascii"])
def cases(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp(request.param)
    case.write_cases(folder, binary=request.param == "binary")
    return folder


def test_thd(cases):
    result = figures(post("thd", folder=cases))
    assert list(result) == ["thd_dbc", "sfdr_db", "h2_dbc", "h3_dbc"]
    assert result["thd_dbc"] == pytest.approx(case.THD_DBC, abs=0.02)
    assert result["sfdr_db"] == pytest.approx(60.0, abs=0.02)
    assert result["h2_dbc"] == pytest.approx(-60.0, abs=0.02)
    assert result["h3_dbc"] == pytest.approx(-70.0, abs=0.02)


@pytest.mark.parametrize("edges", ["1e-6,3e-6", "3e-6,1e-6"])
def test_step(cases, edges):
    result = figures(post("step", "--edges", edges, "--step", "0.5", folder=cases))
    assert list(result) == ["settle_ns", "settle_rise_ns", "settle_fall_ns"]
    assert result["settle_rise_ns"] == pytest.approx(RISE_NS, abs=0.5)
    assert result["settle_fall_ns"] == pytest.approx(FALL_NS, abs=0.5)
    assert result["settle_ns"] == result["settle_fall_ns"]


def late_distance(tau, ring, delay):
    return 1e3 * case.STEP * np.exp(-delay / tau) * abs(np.cos(2 * np.pi * ring * delay))


@pytest.mark.parametrize("edges", ["1e-6,3e-6", "3e-6,1e-6"])
def test_step_late_distance(cases, edges):
    # at 100 ns the fall rings at a full peak and the rise is 8.5 times smaller
    result = figures(post("step", "--edges", edges, "--step", "0.5", "--late", "100,150", folder=cases))
    assert result["late_rise_100ns_mv"] == pytest.approx(late_distance(**case.RISE, delay=100e-9), rel=0.02)
    assert result["late_fall_100ns_mv"] == pytest.approx(late_distance(**case.FALL, delay=100e-9), rel=0.02)
    assert result["late_rise_150ns_mv"] == pytest.approx(late_distance(**case.RISE, delay=150e-9), rel=0.02)
    assert result["late_fall_100ns_mv"] > 5 * result["late_rise_100ns_mv"]


def test_step_late_beyond_trace(cases):
    run = post("step", "--edges", "1e-6,3e-6", "--step", "0.5", "--late", "2500", folder=cases)
    assert "outside the trace" in failure(run)


@pytest.mark.parametrize("edges", ["2e-6,4e-6", "4e-6,2e-6"])
def test_gain_change(cases, edges):
    arguments = ["step", "--raw", "gain_change.raw", "--edges", edges, "--step", "0.6", "--of-final"]
    result = figures(post(*arguments, folder=cases))
    up = case.GAIN_UP["tau"] * np.log(0.6 / (0.001 * 1.2))
    down = case.GAIN_DOWN["tau"] * np.log(0.6 / (0.001 * 0.6))
    assert result["settle_rise_ns"] == pytest.approx(up * 1e9, abs=0.3)
    assert result["settle_fall_ns"] == pytest.approx(down * 1e9, abs=0.3)
    assert result["settle_ns"] == result["settle_rise_ns"]


def test_gain_change_band_of_step(cases):
    arguments = ["step", "--raw", "gain_change.raw", "--edges", "2e-6,4e-6", "--step", "0.6"]
    result = figures(post(*arguments, folder=cases))
    assert result["settle_rise_ns"] == pytest.approx(case.GAIN_UP["tau"] * np.log(1000) * 1e9, abs=0.3)


def test_recovery(cases):
    result = figures(post("recovery", "--raw", "overload.raw", "--edge", "3e-6", "--target", "1.0", folder=cases))
    assert list(result) == ["recover_ns", "held_v", "final_v"]
    expected = case.RECOVERY_TAU * np.log((case.WALL - case.RECOVERY_TARGET) / 1e-3)
    assert result["recover_ns"] == pytest.approx(expected * 1e9, abs=0.3)
    assert result["held_v"] == pytest.approx(case.WALL)
    assert result["final_v"] == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize(
    "held, final, message",
    [(1.0, 1.0, "already at"), (1.75, 0.6, "expected 1 V")],
)
def test_recovery_wrong_levels(tmp_path, held, final, message):
    time, output = case.recovery(held=held, final=final)
    case.write_raw(tmp_path / "overload.raw", {"time": time, "v(vout)": output}, "Transient Analysis")
    run = post("recovery", "--raw", "overload.raw", "--edge", "3e-6", "--target", "1.0", folder=tmp_path)
    assert message in failure(run)


def test_recovery_damaged_file(cases, tmp_path):
    data = (cases / "overload.raw").read_bytes()
    (tmp_path / "overload.raw").write_bytes(data[: len(data) // 3])
    failure(post("recovery", "--raw", "overload.raw", "--edge", "3e-6", "--target", "1.0", folder=tmp_path))


def test_recovery_missing_file(tmp_path):
    run = post("recovery", "--raw", "overload.raw", "--edge", "3e-6", "--target", "1.0", folder=tmp_path)
    assert "no raw file" in failure(run)


@pytest.mark.parametrize("final", [0.8, 0.795])
def test_wake(tmp_path, final):
    time, output = case.recovery(held=0.0, final=final)
    case.write_raw(tmp_path / "wake.raw", {"time": time, "v(vout)": output}, "Transient Analysis")
    result = figures(post("wake", "--edge", "3e-6", "--target", "0.8", folder=tmp_path))
    expected = case.RECOVERY_TAU * np.log(final / 0.8e-3)
    assert result["wake_us"] == pytest.approx(expected * 1e6, abs=3e-4)
    assert result["final_v"] == pytest.approx(final, abs=1e-6)


def test_wake_settles_away_from_the_target(tmp_path):
    time, output = case.recovery(held=0.0, final=0.78)
    case.write_raw(tmp_path / "wake.raw", {"time": time, "v(vout)": output}, "Transient Analysis")
    run = post("wake", "--edge", "3e-6", "--target", "0.8", folder=tmp_path)
    assert "expected 0.8 V" in failure(run)


def test_loop(cases):
    result = figures(post("loop", folder=cases))
    crossing, margin = case.two_pole_exact(case.BETA * case.OPEN_LOOP_GAIN, case.POLES)
    assert list(result) == ["phase_margin_deg", "unity_gain_mhz", "open_loop_gain_db", "loop_gain_100k_db"]
    assert result["phase_margin_deg"] == pytest.approx(margin, abs=0.3)
    assert result["unity_gain_mhz"] == pytest.approx(crossing * 1e-6, rel=5e-3)
    assert result["open_loop_gain_db"] == pytest.approx(70.0, abs=1e-3)
    assert result["loop_gain_100k_db"] == pytest.approx(37.95, abs=0.05)


def test_startup(cases):
    result = figures(post("startup", "--target", "0.8", folder=cases))
    assert result == {"settle_us": pytest.approx(case.STARTUP_TIME * 1e6, abs=0.005)}


def test_startup_wrong_level(tmp_path):
    time, output = case.startup(final=0.75)
    case.write_raw(tmp_path / "startup.raw", {"time": time, "v(vout)": output}, "Transient Analysis")
    run = post("startup", "--target", "0.8", folder=tmp_path)
    result = figures(run)
    assert result["settle_us"] == pytest.approx(20.0)
    assert "outside the band" in run.stderr


def test_startup_on_ngspice_file(rc_raw):
    run = post("startup", "--raw", "rc_tran.raw", "--node", "V(OUT)", "--target", "1.0", folder=rc_raw)
    assert figures(run)["settle_us"] == pytest.approx(1.0005 + np.log(100), rel=2e-3)


def test_unset_signoff_dir():
    assert "SIGNOFF_DIR is not set" in failure(post("thd"))


def test_missing_file(tmp_path):
    assert "no raw file" in failure(post("thd", folder=tmp_path))


def test_missing_vector(cases):
    assert "no vector 'v(nope)'" in failure(post("thd", "--node", "v(nope)", folder=cases))


def test_missing_loop_vector(tmp_path):
    frequency, response = case.two_pole_loop()
    case.write_raw(tmp_path / "loop.raw", {"frequency": frequency + 0j, "tloop": response}, "AC Analysis")
    assert "no vector 'beta'" in failure(post("loop", folder=tmp_path))


def test_damaged_file(cases, tmp_path):
    data = (cases / "step.raw").read_bytes()
    (tmp_path / "step.raw").write_bytes(data[: len(data) // 2])
    message = failure(post("step", "--edges", "1e-6,3e-6", "--step", "0.5", folder=tmp_path))
    assert "need" in message or "ends inside a line" in message


def test_no_crossing(tmp_path):
    frequency, response = case.two_pole_loop(loop_gain=0.5)
    vectors = {"frequency": frequency + 0j, "tloop": response, "beta": np.full(frequency.shape, 0.5 + 0j)}
    case.write_raw(tmp_path / "loop.raw", vectors, "AC Analysis")
    assert "never crosses 0 dB" in failure(post("loop", folder=tmp_path))


def test_stuck_output(tmp_path):
    time = np.linspace(0, 5e-6, 5001)
    case.write_raw(tmp_path / "step.raw", {"time": time, "v(vout)": np.full_like(time, 1.8)}, "Transient Analysis")
    assert "expected 0.5 V" in failure(post("step", "--edges", "1e-6,3e-6", "--step", "0.5", folder=tmp_path))


@pytest.mark.parametrize(
    "arguments",
    [[], ["noise"], ["step", "--step", "0.5"], ["step", "--edges", "1u,3u", "--step", "0.5"]],
)
def test_bad_arguments(cases, arguments):
    failure(post(*arguments, folder=cases))
