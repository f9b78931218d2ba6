import numpy as np
import pytest

import make_raw as case
from griva.acquisition import BAND, held_samples, tracks
from test_post import failure, figures, post

LABELS = "vss,top"


def entry_ns(tau, size):
    return tau * np.log(abs(size) / BAND) * 1e9


def test_band_is_half_an_lsb_of_the_span():
    assert BAND == pytest.approx(0.49e-3, abs=0.005e-3)


def test_known_band_entry():
    found = tracks(*case.kicks((30e-9, 10e-9), (-0.8, 0.3)))
    assert [track.settled for track in found] == [True, True]
    assert found[0].settle * 1e9 == pytest.approx(entry_ns(30e-9, -0.8), abs=0.05)
    assert found[1].settle * 1e9 == pytest.approx(entry_ns(10e-9, 0.3), abs=0.05)
    assert found[0].level == pytest.approx(case.KICK_LEVEL)
    assert found[1].overshoot == pytest.approx(0.3, abs=1e-3)


@pytest.mark.parametrize("binary", [True, False])
def test_post_figures(tmp_path, binary):
    case.write_kicks(tmp_path / "acquisition.raw", (30e-9, 10e-9), (-0.8, 0.3), binary=binary)
    result = figures(post("acquisition", "--labels", LABELS, folder=tmp_path))
    assert list(result) == [
        "acquisition_ns", "acquisition_vss_ns", "acquisition_top_ns", "level_v", "peak_v", "overshoot_mv",
    ]
    assert result["acquisition_ns"] == pytest.approx(entry_ns(30e-9, -0.8), abs=0.05)
    assert result["peak_v"] == pytest.approx(case.KICK_LEVEL + 0.3, abs=1e-3)
    assert result["overshoot_mv"] == pytest.approx(300, abs=1)


@pytest.mark.parametrize("taus", [(20e-9, 28e-9), (28e-9, 20e-9)])
def test_worse_case_in_either_order(tmp_path, taus):
    case.write_kicks(tmp_path / "acquisition.raw", taus, (-0.8, -0.8))
    result = figures(post("acquisition", "--labels", LABELS, folder=tmp_path))
    assert result["acquisition_ns"] == pytest.approx(entry_ns(28e-9, -0.8), abs=0.05)
    assert result["acquisition_vss_ns"] == pytest.approx(entry_ns(taus[0], -0.8), abs=0.05)
    assert result["acquisition_top_ns"] == pytest.approx(entry_ns(taus[1], -0.8), abs=0.05)


def test_truncated_raw_fails(tmp_path):
    case.write_kicks(tmp_path / "whole.raw", (30e-9, 10e-9), (-0.8, 0.3))
    data = (tmp_path / "whole.raw").read_bytes()
    (tmp_path / "acquisition.raw").write_bytes(data[: len(data) * 2 // 3])
    failure(post("acquisition", "--labels", LABELS, folder=tmp_path))


def test_not_settled_in_the_track_fails(tmp_path):
    case.write_kicks(tmp_path / "acquisition.raw", (30e-9, 60e-9), (-0.8, -0.8))
    assert "off the level when the switch opens" in failure(post("acquisition", "--labels", LABELS, folder=tmp_path))


def test_track_count_must_match(tmp_path):
    case.write_kicks(tmp_path / "acquisition.raw", (30e-9, 10e-9), (-0.8, 0.3))
    assert "2 tracks" in failure(post("acquisition", "--labels", "vss,top,mid", folder=tmp_path))


def test_track_that_never_opens_fails(tmp_path):
    case.write_kicks(tmp_path / "acquisition.raw", (30e-9, 10e-9), (-0.8, 0.3), stop=2.1e-6)
    assert "never opens" in failure(post("acquisition", "--labels", LABELS, folder=tmp_path))


def sampled_arguments(vectors):
    return (
        vectors["time"], vectors["v(vout)"], vectors["v(sample)"], vectors["v(track)"], vectors["v(clk)"],
        vectors["v(ready)"], [vectors["v(pd)"], vectors["v(g4)"]], vectors["v(g4)"],
    )


def test_held_samples_known_errors():
    found = held_samples(*sampled_arguments(case.sampled((0.0, 0.0, 1e-3))))
    assert [sample.at_ready_fall for sample in found] == [False, False, True]
    assert [abs(sample.error) > BAND for sample in found] == [False, False, True]
    assert found[2].error == pytest.approx(1e-3, abs=1e-5)


@pytest.mark.parametrize("errors, in_error", [((0.0, 0.0, 0.0), 0), ((0.0, 0.0, 1e-3), 1), ((-1e-3, 0.0, 0.3e-3), 1)])
def test_post_sampled(tmp_path, errors, in_error):
    vectors = case.sampled(errors)
    case.write_raw(tmp_path / "cosim_sampled.raw", vectors, "Transient Analysis")
    result = figures(post("cosim_sampled", "--tracks", "3", "--at-ready-fall", "1", folder=tmp_path))
    assert result["samples"] == 3
    assert result["samples_at_ready_fall"] == 1
    assert result["samples_in_error"] == in_error
    assert result["worst_sample_error_mv"] == pytest.approx(max(abs(error) for error in errors) * 1e3, abs=0.01)


def test_sequence_that_misses_ready_fall_fails(tmp_path):
    vectors = case.sampled((0.0, 0.0, 0.0), ready_span=(0.5e-6, 3.3e-6))
    case.write_raw(tmp_path / "cosim_sampled.raw", vectors, "Transient Analysis")
    message = failure(post("cosim_sampled", "--tracks", "3", "--at-ready-fall", "1", folder=tmp_path))
    assert "0 of them on an edge where ready fell" in message


def test_track_with_ready_low_fails():
    vectors = case.sampled((0.0, 0.0, 0.0), ready_span=(1.5e-6, 3.3e-6))
    with pytest.raises(ValueError, match="ready low"):
        held_samples(*sampled_arguments(vectors))
