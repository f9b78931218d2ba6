import numpy as np
import pytest

import make_raw as case
from griva.startup import startup_time


def test_settles_at_known_time():
    time, output = case.startup()
    result = startup_time(time, output, case.TARGET)
    assert result.settled
    assert result.settle == pytest.approx(case.STARTUP_TIME, abs=5e-9)
    assert result.settle == pytest.approx(5.605e-6, abs=5e-9)


def test_wrong_level_never_settles():
    time, output = case.startup(final=0.75)
    result = startup_time(time, output, case.TARGET)
    assert not result.settled
    assert result.settle == pytest.approx(case.STARTUP_STOP)
    assert result.settle > 10e-6


def test_wider_band_settles_sooner():
    time, output = case.startup()
    result = startup_time(time, output, case.TARGET, band=0.05)
    assert result.settle == pytest.approx(case.RAMP + case.STARTUP_TAU * np.log(20), abs=5e-9)


def test_overshoot_counts_until_it_returns():
    time = np.linspace(0, 20e-6, 20001)
    output = np.where(time < 4e-6, 0.8 * time / 4e-6, 0.8)
    output = np.where((time > 6e-6) & (time < 7e-6), 0.85, output)
    result = startup_time(time, output, 0.8)
    assert result.settled and result.settle == pytest.approx(7e-6, abs=2e-9)
