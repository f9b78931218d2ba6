import numpy as np
import pytest

import make_raw as case
from griva.spectrum import distortion


def test_known_harmonics_uneven_steps():
    time, signal = case.sine()
    result = distortion(time, signal, case.F0)
    assert result.thd_dbc == pytest.approx(case.THD_DBC, abs=0.02)
    assert result.harmonics_dbc[2] == pytest.approx(-60.0, abs=0.02)
    assert result.harmonics_dbc[3] == pytest.approx(-70.0, abs=0.02)
    assert result.sfdr_db == pytest.approx(60.0, abs=0.02)
    assert result.fundamental == pytest.approx(case.AMPLITUDE, rel=1e-5)
    assert sorted(result.harmonics_dbc) == list(range(2, 10))
    assert all(result.harmonics_dbc[order] < -120 for order in range(4, 10))


def test_known_harmonics_uniform_steps():
    time = np.linspace(0, 5 / case.F0, 5 * 1000 + 1)
    phase = 2 * np.pi * case.F0 * time
    signal = np.sin(phase) + 10 ** (-60 / 20) * np.cos(2 * phase) + 10 ** (-70 / 20) * np.sin(3 * phase)
    result = distortion(time, signal, case.F0, cycles=4, harmonics=5)
    assert result.thd_dbc == pytest.approx(-59.586, abs=0.005)
    assert result.harmonics_dbc == pytest.approx({2: -60.0, 3: -70.0, 4: -300.0, 5: -300.0}, abs=0.005)


def test_spur_between_harmonics_sets_sfdr():
    time, signal = case.sine()
    signal = signal + case.AMPLITUDE * 10 ** (-55 / 20) * np.sin(2 * np.pi * 1.5 * case.F0 * time)
    result = distortion(time, signal, case.F0)
    assert result.sfdr_db == pytest.approx(55.0, abs=0.05)
    assert result.thd_dbc == pytest.approx(case.THD_DBC, abs=0.02)


def test_window_skips_the_start():
    time, signal = case.sine()
    early = time < 1.5 / case.F0
    damaged = np.where(early, signal + 0.2 * np.sin(4 * np.pi * case.F0 * time), signal)
    assert distortion(time, damaged, case.F0).thd_dbc == pytest.approx(case.THD_DBC, abs=0.02)


def test_short_trace_fails():
    time, signal = case.sine(cycles_total=3)
    with pytest.raises(ValueError, match="periods"):
        distortion(time, signal, case.F0, cycles=4)


def test_flat_trace_fails():
    time = np.linspace(0, 4 / case.F0, 4001)
    with pytest.raises(ValueError, match="no fundamental"):
        distortion(time, np.zeros_like(time), case.F0)


# Coherent spectrum of a set number of points

def synthetic(cycles, per_cycle=200):
    time = np.linspace(0, cycles / case.F0, cycles * per_cycle + 1)
    phase = 2 * np.pi * case.F0 * time
    signal = case.OFFSET + case.AMPLITUDE * np.sin(phase)
    for order, level in case.HARMONICS_DBC.items():
        signal += case.AMPLITUDE * 10 ** (level / 20) * np.sin(order * phase)
    return time, signal


def test_coherent_spectrum_recovers_set_harmonics():
    from griva.spectrum import coherent_spectrum
    time, signal = synthetic(31)
    result = coherent_spectrum(time, signal, case.F0, 31, 4096)
    assert result.thd_dbc == pytest.approx(case.THD_DBC, abs=0.02)
    assert result.sfdr_db == pytest.approx(60.0, abs=0.02)
    assert result.harmonics_dbc[3] == pytest.approx(-70.0, abs=0.02)


def test_coherent_spectrum_refuses_repeating_phases_and_short_traces():
    from griva.spectrum import coherent_spectrum
    time, signal = synthetic(32)
    with pytest.raises(ValueError, match="same phases"):
        coherent_spectrum(time, signal, case.F0, 32, 4096)
    time, signal = synthetic(31, per_cycle=50)
    with pytest.raises(ValueError, match="fewer samples"):
        coherent_spectrum(time, signal, case.F0, 31, 4096)
