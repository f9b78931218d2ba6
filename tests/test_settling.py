import numpy as np
import pytest
from scipy.optimize import brentq

import make_raw as case
from griva.settling import settling_time, worse_edge


def expected_settle(tau, ring, step=case.STEP):
    """Last time the analytic error leaves the 0.1 % band, found on a 1 ps grid and refined."""
    band = 0.001 * step

    def excess(t):
        return step * np.exp(-t / tau) * abs(np.cos(2 * np.pi * ring * t)) - band

    grid = np.arange(0, 20 * tau, 1e-12)
    last = np.flatnonzero(excess(grid) > 0)[-1]
    return brentq(excess, grid[last], grid[last + 1])


RISE = expected_settle(**case.RISE)
FALL = expected_settle(**case.FALL)


def test_expected_values_differ():
    assert 130e-9 < RISE < 140e-9
    assert 230e-9 < FALL < 250e-9


@pytest.mark.parametrize("edges", [case.EDGES, case.EDGES[::-1]])
def test_worse_edge_either_order(edges):
    time, output = case.steps()
    worse, rise, fall = worse_edge(time, output, edges, case.STEP)
    assert rise.rising and not fall.rising
    assert rise.edge == case.EDGES[0] and fall.edge == case.EDGES[1]
    assert rise.settle == pytest.approx(RISE, abs=0.3e-9)
    assert fall.settle == pytest.approx(FALL, abs=0.3e-9)
    assert worse is fall


@pytest.mark.parametrize("edges", [case.EDGES, case.EDGES[::-1]])
def test_worse_edge_when_rising_is_slower(edges):
    time, output = case.steps(rise=case.FALL, fall=case.RISE)
    worse, rise, fall = worse_edge(time, output, edges, case.STEP)
    assert worse is rise
    assert rise.settle == pytest.approx(FALL, abs=0.3e-9)
    assert fall.settle == pytest.approx(RISE, abs=0.3e-9)


def test_falling_first():
    time, output = case.steps()
    worse, rise, fall = worse_edge(time, 2 * case.LOW + case.STEP - output, case.EDGES, case.STEP)
    assert fall.edge == case.EDGES[0] and rise.edge == case.EDGES[1]
    assert worse is rise and rise.settle == pytest.approx(FALL, abs=0.3e-9)


def test_edge_that_never_settles():
    time, output = case.steps(fall={"tau": 400e-9, "ring": 1e6})
    worse, rise, fall = worse_edge(time, output, case.EDGES, case.STEP)
    assert not fall.settled and fall.settle == pytest.approx(case.STEP_STOP - case.EDGES[1])
    assert worse is fall and rise.settled


def test_stop_ends_the_last_window():
    time, output = case.steps()
    _, _, fall = worse_edge(time, output, case.EDGES, case.STEP, stop=4e-6)
    assert fall.settle == pytest.approx(FALL, abs=0.3e-9)


def test_stuck_output_fails():
    time, _ = case.steps()
    with pytest.raises(ValueError, match="expected 0.5 V"):
        settling_time(time, np.full_like(time, 1.8), case.EDGES[0], case.EDGES[1], case.STEP)


def test_two_rising_edges_fail():
    time = np.linspace(0, 5e-6, 5001)
    output = 0.5 * (time > 1e-6) + 0.5 * (time > 3e-6)
    with pytest.raises(ValueError, match="rise at one edge and fall"):
        worse_edge(time, output, case.EDGES, 0.5)


def test_edge_outside_trace_fails():
    time, output = case.steps()
    with pytest.raises(ValueError, match="before"):
        worse_edge(time, output, (1e-6, 6e-6), case.STEP)
