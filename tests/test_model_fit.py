import shutil
import subprocess

import numpy as np
import pytest

from griva import model_bench
from griva.model_fit import (
    FitError, bias_tail, fit_open_loop, fit_transfer, input_capacitance, level_slopes, open_loop_response,
    shape, slew_rates,
)
from griva.rawfile import RawFileError, read_raw
from conftest import CASES, ROOT
from make_raw import write_raw

FREQUENCY = np.logspace(0, 9, 181)


# Open-loop gain

@pytest.mark.parametrize("zero", [-250e6, 400e6])
def test_open_loop_recovers_poles_and_zero(zero):
    response = open_loop_response(FREQUENCY, 2000, 10e3, 70e6, zero)
    fit = fit_open_loop(FREQUENCY, response)
    assert fit.gain == pytest.approx(2000, rel=1e-4)
    assert fit.pole1 == pytest.approx(10e3, rel=1e-3)
    assert fit.pole2 == pytest.approx(70e6, rel=1e-3)
    assert fit.zero == pytest.approx(zero, rel=1e-2)
    assert fit.gbw == pytest.approx(20e6, rel=1e-3)


def test_open_loop_poles_in_either_order():
    low = fit_open_loop(FREQUENCY, open_loop_response(FREQUENCY, 3000, 8e3, 50e6, -300e6))
    high = fit_open_loop(FREQUENCY, open_loop_response(FREQUENCY, 3000, 8e3, 90e6, -300e6))
    assert low.pole2 == pytest.approx(50e6, rel=1e-3)
    assert high.pole2 == pytest.approx(90e6, rel=1e-3)


def test_open_loop_refuses_a_third_pole_near_crossover():
    response = open_loop_response(FREQUENCY, 2000, 10e3, 70e6, 1e12) / (1 + 1j * FREQUENCY / 25e6)
    with pytest.raises(FitError, match="miss"):
        fit_open_loop(FREQUENCY, response)


def test_level_slopes_recover_a_moving_pole_and_zero():
    levels = [0.4, 0.8, 1.2]
    fits = [
        fit_open_loop(FREQUENCY, open_loop_response(
            FREQUENCY, 2000, 10e3, 70e6 * (1 - 0.2 * (level - 0.8)), -250e6 / (1 + 0.5 * (level - 0.8))))
        for level in levels
    ]
    pole2_slope, zero_slope = level_slopes(levels, fits, 0.8)
    assert pole2_slope == pytest.approx(-0.2, rel=0.02)
    assert zero_slope == pytest.approx(0.5, rel=0.05)


def test_level_slopes_refuse_fits_without_the_mid_level():
    fits = [fit_open_loop(FREQUENCY, open_loop_response(FREQUENCY, 2000, 10e3, 70e6, -250e6))] * 2
    with pytest.raises(FitError, match="mid level"):
        level_slopes([0.4, 1.2], fits, 0.8)


# Static transfer

TRANSFER = dict(vmid=0.8, square=-0.05, cubic=0.12, vhigh=1.62, whigh=0.05, vlow=0.26, wlow=0.1)


def test_transfer_recovers_gain_offset_and_walls():
    vout = np.linspace(0.1, 1.65, 300)
    vid = 0.3e-3 + shape(vout, **TRANSFER) / 2200
    fit = fit_transfer(vout, vid, 0.8)
    assert fit.offset == pytest.approx(0.3e-3, rel=1e-3)
    assert fit.gain == pytest.approx(2200, rel=1e-3)
    assert fit.square == pytest.approx(-0.05, abs=2e-3)
    assert fit.cubic == pytest.approx(0.12, abs=2e-3)
    assert fit.vhigh == pytest.approx(1.62, abs=5e-3)
    assert fit.vlow == pytest.approx(0.26, abs=5e-3)


def test_transfer_keeps_the_sign_of_the_square_term():
    vout = np.linspace(0.1, 1.65, 300)
    for square in (-0.08, 0.08):
        vid = shape(vout, **dict(TRANSFER, square=square)) / 2000
        assert fit_transfer(vout, vid, 0.8).square == pytest.approx(square, abs=3e-3)


def test_transfer_that_bends_back_at_the_bottom():
    """The common-mode error can make the loop's transfer fall with the output near its low end."""
    vout = np.linspace(0.1, 1.65, 300)
    bent = dict(TRANSFER, square=1.2, cubic=-1.7, vhigh=1.45, whigh=0.12, wlow=0.03)
    vid = 0.5e-3 + shape(vout, **bent) / 2600
    fit = fit_transfer(vout, vid, 0.8)
    assert fit.gain == pytest.approx(2600, rel=2e-3)
    assert fit.square == pytest.approx(1.2, abs=0.02)
    assert fit.cubic == pytest.approx(-1.7, abs=0.02)


def test_transfer_refuses_a_sweep_that_misses_mid_scale():
    vout = np.linspace(0.9, 1.6, 100)
    with pytest.raises(FitError, match="does not reach"):
        fit_transfer(vout, vout / 2000, 0.8)


# Slewing

def tanh_steps(rise, fall, width=0.1, stop=5e-6, step=0.1e-9):
    """A follower whose drive is tanh-limited at rise and fall, stepped by 1 V at 1 and 3 us."""
    time = np.arange(0, stop, step)
    output = np.zeros_like(time)
    for index in range(1, len(time)):
        target = 1.0 if 1e-6 <= time[index] < 3e-6 else 0.0
        error = target - output[index - 1]
        limit = rise if error > 0 else fall
        output[index] = output[index - 1] + step * limit * np.tanh(error / width)
    return time, output


def test_slew_rates_recovered_for_both_edges_in_both_orders():
    time, output = tanh_steps(12e6, 25e6)
    rise, fall = slew_rates(time, output, 1e-6, 3e-6)
    assert rise == pytest.approx(12e6, rel=1e-3)
    assert fall == pytest.approx(25e6, rel=1e-3)

    time, output = tanh_steps(25e6, 12e6)
    rise, fall = slew_rates(time, output, 1e-6, 3e-6)
    assert rise == pytest.approx(25e6, rel=1e-3)
    assert fall == pytest.approx(12e6, rel=1e-3)


def test_slew_rates_refuse_a_stuck_output():
    time = np.linspace(0, 5e-6, 1000)
    with pytest.raises(FitError, match="does not move"):
        slew_rates(time, np.full_like(time, 0.8), 1e-6, 3e-6)


# Bias-line tail

def tailed_steps(amplitude, tau, slope=20e6, stop=5e-6, step=0.5e-9):
    """1 V steps at 1 and 3 us that slew at slope and then creep back by amplitude per volt,
    decaying with tau from the half-way crossing."""
    time = np.arange(0, stop, step)
    output = np.full_like(time, 0.3)
    for edge, before, after in ((1e-6, 0.3, 1.3), (3e-6, 1.3, 0.3)):
        age = time - edge
        ramp = before + np.clip(age * slope, 0, 1) * (after - before)
        middle = edge + 0.5 / slope
        creep = np.where(time >= middle, amplitude * (after - before) * np.exp(-(time - middle) / tau), 0)
        inside = time >= edge
        output[inside] = (ramp + creep)[inside]
    return time, output


def test_bias_tail_recovers_amplitude_and_time_constant():
    time, output = tailed_steps(8e-4, 80e-9)
    amplitude, tau = bias_tail(time, output, 1e-6, 3e-6)
    assert amplitude == pytest.approx(8e-4, rel=0.02)
    assert tau == pytest.approx(80e-9, rel=0.02)


def test_bias_tail_keeps_the_sign_and_a_short_time_constant():
    time, output = tailed_steps(-3e-4, 30e-9)
    amplitude, tau = bias_tail(time, output, 1e-6, 3e-6)
    assert amplitude == pytest.approx(-3e-4, rel=0.02)
    assert tau == pytest.approx(30e-9, rel=0.02)


def test_bias_tail_refuses_a_stuck_output_and_a_short_trace():
    time, output = tailed_steps(8e-4, 80e-9)
    with pytest.raises(FitError, match="does not move"):
        bias_tail(time, np.full_like(time, 0.8), 1e-6, 3e-6)
    short = time < 3.5e-6
    with pytest.raises(FitError, match="no room"):
        bias_tail(time[short], output[short], 1e-6, 3e-6)
    with pytest.raises(FitError, match="not finite"):
        bias_tail(time, np.where(time > 2e-6, np.nan, output), 1e-6, 3e-6)


# Input capacitance

def test_input_capacitance_splits_ground_and_differential():
    frequency = np.logspace(5, 7.5, 26)
    inverting = 0.5 / (1 + 1j * frequency / 10e6)
    noninverting = np.ones_like(frequency)
    current = 2j * np.pi * frequency * (250e-15 * inverting + 110e-15 * (inverting - noninverting))
    ground, differential = input_capacitance(frequency, current, inverting, noninverting)
    assert ground == pytest.approx(250e-15, rel=1e-6)
    assert differential == pytest.approx(110e-15, rel=1e-6)


# Garbled and truncated output

def test_fits_refuse_values_that_are_not_finite():
    response = open_loop_response(FREQUENCY, 2000, 10e3, 70e6, -250e6)
    response[40] = np.nan
    with pytest.raises(FitError, match="not finite"):
        fit_open_loop(FREQUENCY, response)


def test_fits_refuse_vectors_of_two_lengths():
    with pytest.raises(FitError, match="one length"):
        fit_open_loop(FREQUENCY, open_loop_response(FREQUENCY[:-5], 2000, 10e3, 70e6, -250e6))


def test_truncated_raw_file_fails(tmp_path):
    path = tmp_path / "open_loop.raw"
    response = open_loop_response(FREQUENCY, 2000, 10e3, 70e6, -250e6)
    write_raw(path, {"frequency": FREQUENCY.astype(complex), "v(out)": response}, "AC Analysis")
    path.write_bytes(path.read_bytes()[:-800])
    with pytest.raises(RawFileError):
        read_raw(path)


def test_bench_fails_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main([]) == 1
    assert "not set" in capsys.readouterr().err


def test_bench_fails_on_a_simulation_error(tmp_path, monkeypatch):
    """A deck whose netlist is garbled must stop the bench, not give a figure."""
    (tmp_path / "header.spice").write_text("* empty header\n")
    (tmp_path / "cells.spice").write_text(".subckt griva_opamp inp inn\nthis is not a device\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setattr(model_bench, "OSDI", tmp_path / "header.spice")
    assert model_bench.main([]) == 1


# The Verilog-A model itself, compiled and simulated

MODEL_DECK = """* model slew and gain
.model opmodel griva_opamp_model a0=2000 gbw=20e6 fp2=70e6 fz=-250e6 slew_rise=10e6 slew_fall=15e6
Vsrc src 0 pwl(0 0.15 1u 0.15 1.002u 0.65 3u 0.65 3.002u 0.15)
Nstep src fbs outs 0 opmodel
Rf1 outs fbs 10k
Rg1 fbs 0 10k
Vac inp 0 dc 0.4 ac 1
Nopen inp inn outa 0 opmodel
Rf2 outa fba 10k
Rg2 fba 0 10k
Rservo fba inn 1g
Cservo inn 0 1
.model opmoving griva_opamp_model a0=2000 gbw=20e6 fp2=70e6 fz=-250e6 fp2_slope=-0.2 fz_slope=0.5
Vhigh inph 0 dc 0.6 ac 1
Nmoving inph innh outh 0 opmoving
Rf3 outh fbh 10k
Rg3 fbh 0 10k
Rservoh fbh innh 1g
Cservoh innh 0 1
.control
pre_osdi model.osdi
set num_threads=1
tran 0.2n 5u 0 0.2n
write steps.raw v(outs)
ac dec 20 1 1g
write gain.raw v(outa) v(outh)
.endc
.end
"""


@pytest.fixture(scope="module")
def model_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    build = subprocess.run(
        ["openvaf", str(ROOT / "model" / "griva_opamp.va"), "-o", str(folder / "model.osdi")],
        capture_output=True, text=True, timeout=120,
    )
    assert build.returncode == 0, build.stdout + build.stderr
    (folder / "model.cir").write_text(MODEL_DECK)
    run = subprocess.run(["ngspice", "-b", "model.cir"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    return folder


def test_model_slews_at_its_parameters(model_runs):
    plot = read_raw(model_runs / "steps.raw")
    rise, fall = slew_rates(plot["time"], plot["v(outs)"], 1e-6, 3e-6)
    assert rise == pytest.approx(10e6, rel=0.02)
    assert fall == pytest.approx(15e6, rel=0.02)


def test_model_gain_follows_its_parameters(model_runs):
    plot = read_raw(model_runs / "gain.raw", plot="AC Analysis")
    fit = fit_open_loop(plot["frequency"], plot["v(outa)"])
    assert fit.gbw == pytest.approx(20e6, rel=0.01)
    assert fit.pole2 == pytest.approx(70e6, rel=0.01)
    assert fit.zero == pytest.approx(-250e6, rel=0.03)


def test_model_pole_and_zero_move_with_the_level(model_runs):
    """At an output of 1.2 V, 0.4 V above vmid, the second pole falls by 8 % and the zero by 1 / 1.2."""
    plot = read_raw(model_runs / "gain.raw", plot="AC Analysis")
    fit = fit_open_loop(plot["frequency"], plot["v(outh)"])
    assert fit.pole2 == pytest.approx(70e6 * 0.92, rel=0.01)
    assert fit.zero == pytest.approx(-250e6 / 1.2, rel=0.03)


# Comparison figures of the bench

class Trace(dict):
    """A plot as read_raw gives it, by vector name."""


def test_step_misfit_of_a_known_offset():
    time = np.linspace(0, 5e-6, 5001)
    transistor = Trace(time=time, **{"v(out)": np.where((time > 1e-6) & (time < 3e-6), 1.3, 0.3)})
    model = Trace(time=time, **{"v(out)": transistor["v(out)"] + 1e-3})
    assert model_bench.step_misfit(model, transistor) == pytest.approx(1e-3, rel=1e-9)


def test_settling_error_takes_the_worse_edge_in_either_order():
    assert model_bench.settling_error((80e-9, 60e-9), (72e-9, 69e-9)) == pytest.approx(15.0)
    assert model_bench.settling_error((60e-9, 80e-9), (69e-9, 72e-9)) == pytest.approx(15.0)
    assert model_bench.settling_error((100e-9, 100e-9), (100e-9, 50e-9)) == pytest.approx(50.0)
