import numpy as np
import pytest

from griva.cosim import analyse, crossings

VDD = 1.8
PERIOD = 20e-9
TAU = 30e-9


def trace(ready_delay, settle_level=1.0, step_at=1e-6, stop=3e-6, kick=None):
    """Output stepping from 0 to settle_level at step_at (pd falling there), ready rising
    ready_delay later, and falling at 2.5 us; kick adds 5 mV during one cycle of ready high."""
    time = np.arange(0, stop, 0.5e-9)
    output = np.where(time < step_at, 0.0, settle_level * (1 - np.exp(-(time - step_at) / TAU)))
    if kick is not None:
        output = output + np.where((time > kick) & (time < kick + 5e-9), 5e-3, 0.0)
    pd = np.where(time < step_at, VDD, 0.0)
    g4 = np.zeros_like(time)
    ready = np.where((time >= step_at + ready_delay) & (time < 2.5e-6), VDD, 0.0)
    clock = np.where((time % PERIOD) < PERIOD / 2, VDD, 0.0)
    return time, output, clock, ready, [pd, g4], np.full_like(time, VDD)


def test_crossings_by_direction():
    time = np.linspace(0, 4, 401)
    signal = np.sin(2 * np.pi * time / 2)
    assert crossings(time, signal, 0.5, True) == pytest.approx([1 / 6, 2 + 1 / 6], abs=1e-3)
    assert crossings(time, signal, 0.5, False) == pytest.approx([5 / 6, 2 + 5 / 6], abs=1e-3)


def test_margin_of_a_late_ready():
    result = analyse(*trace(ready_delay=400e-9))
    entry = TAU * np.log(1000)
    assert len(result.stretches) == 1
    assert result.stretches[0].margin == pytest.approx(400e-9 - entry, abs=1e-9)
    assert result.cycles > 0 and result.cycles_out_of_band == 0


def test_early_ready_gives_a_negative_margin_and_cycles_out_of_band():
    result = analyse(*trace(ready_delay=100e-9))
    assert result.stretches[0].margin < 0
    assert result.cycles_out_of_band > 0


def test_kick_while_ready_is_high_is_counted():
    result = analyse(*trace(ready_delay=400e-9, kick=2.0e-6 + 3e-9))
    assert result.stretches[0].margin > 0
    assert result.cycles_out_of_band == 1


def test_ready_that_never_rises_fails():
    time, output, clock, ready, controls, supply = trace(ready_delay=400e-9)
    with pytest.raises(ValueError, match="never rose"):
        analyse(time, output, clock, np.zeros_like(ready), controls, supply)


def test_ready_without_a_control_move_fails():
    time, output, clock, ready, controls, supply = trace(ready_delay=400e-9)
    still = [np.zeros_like(time), np.zeros_like(time)]
    with pytest.raises(ValueError, match="before any control moved"):
        analyse(time, output, clock, ready, still, supply)
