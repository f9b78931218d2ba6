import numpy as np
import pytest

import make_raw as case
from griva.loop import gain_at, loop_figures, open_loop_gain_db, phase_margin, unity_gain


def test_two_pole_phase_margin():
    frequency, response = case.two_pole_loop(points_per_decade=50)
    crossing, margin = case.two_pole_exact(case.BETA * case.OPEN_LOOP_GAIN, case.POLES)
    assert 55 < margin < 65
    assert unity_gain(frequency, response)[0] == pytest.approx(crossing, rel=2e-3)
    assert phase_margin(frequency, response) == pytest.approx(margin, abs=0.1)


def test_open_loop_gain_reads_through_beta():
    frequency, response = case.two_pole_loop()
    assert open_loop_gain_db(frequency, response, case.BETA) == pytest.approx(70.0, abs=1e-3)
    beta = np.full(frequency.shape, case.BETA + 0j)
    figures = loop_figures(frequency, response, beta)
    assert figures.open_loop_gain_db == pytest.approx(70.0, abs=1e-3)


def test_loop_gain_at_100k():
    frequency, response = case.two_pole_loop(points_per_decade=50)
    exact = 20 * np.log10(abs(response[0] / ((1 + 1j * 1e5 / 5e3) * (1 + 1j * 1e5 / 13.7e6))))
    assert gain_at(frequency, response, 1e5) == pytest.approx(exact, abs=0.01)


def test_three_poles_past_180_degrees():
    frequency, response = case.two_pole_loop(points_per_decade=50, poles=(5e3, 1e6, 2e6))
    margin = phase_margin(frequency, response)
    crossing, _ = unity_gain(frequency, response)
    exact = 180 - np.degrees(sum(np.arctan(crossing / pole) for pole in (5e3, 1e6, 2e6)))
    assert margin < 0
    assert margin == pytest.approx(exact, abs=0.3)


def test_inverted_sign_fails():
    frequency, response = case.two_pole_loop()
    with pytest.raises(ValueError, match="sign of T"):
        phase_margin(frequency, -response)


def test_no_crossing_fails():
    frequency, response = case.two_pole_loop(loop_gain=0.5)
    with pytest.raises(ValueError, match="never crosses 0 dB"):
        loop_figures(frequency, response, case.BETA)


def test_crossing_beyond_sweep_fails():
    frequency, response = case.two_pole_loop()
    keep = frequency < 1e6
    with pytest.raises(ValueError, match="never crosses 0 dB"):
        unity_gain(frequency[keep], response[keep])
