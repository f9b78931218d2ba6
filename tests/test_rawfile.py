import numpy as np
import pytest

from griva.rawfile import RawFileError, read_raw
from make_raw import write_raw

TAU = 1e-6
STEP_START = 1e-6 + 0.5e-9
CORNER = 1 / (2 * np.pi * TAU)


# Real ngspice files

@pytest.mark.parametrize("name", ["rc_tran.raw", "rc_tran_ascii.raw"])
def test_transient_time_constant(rc_raw, name):
    plot = read_raw(rc_raw / name)
    time, output = plot["TIME"], plot["V(OUT)"]
    assert plot.name == "Transient Analysis" and not plot.complex
    assert output.dtype == float and len(time) == len(output) > 100

    after = time > STEP_START
    crossing = np.interp(1 - np.exp(-1), output[after], time[after])
    assert crossing - STEP_START == pytest.approx(TAU, rel=2e-3)
    assert output[-1] == pytest.approx(1 - np.exp(-(time[-1] - STEP_START) / TAU), abs=2e-3)


@pytest.mark.parametrize("name", ["rc_ac.raw", "rc_ac_ascii.raw"])
def test_ac_response(rc_raw, name):
    plot = read_raw(rc_raw / name)
    frequency, output = plot["frequency"].real, plot["v(out)"]
    assert plot.complex and np.iscomplexobj(output)
    assert frequency[0] == pytest.approx(1e3) and frequency[-1] == pytest.approx(1e8)
    expected = 1 / (1 + 1j * frequency / CORNER)
    assert np.max(np.abs(output - expected)) < 1e-6


def test_binary_and_ascii_agree(rc_raw):
    binary = read_raw(rc_raw / "rc_ac.raw")["v(out)"]
    ascii = read_raw(rc_raw / "rc_ac_ascii.raw")["v(out)"]
    assert np.allclose(binary, ascii, rtol=1e-12, atol=0)


def test_written_case_reads_back(tmp_path):
    vectors = {"frequency": np.array([1.0, 2.0, 3.0]) + 0j, "tloop": np.array([1 + 2j, 3 - 4j, -5j])}
    for binary in (True, False):
        write_raw(tmp_path / "case.raw", vectors, "AC Analysis", binary)
        plot = read_raw(tmp_path / "case.raw")
        assert np.array_equal(plot["tloop"], vectors["tloop"])


# Damaged files

def damage(source, target, old, new):
    data = source.read_bytes()
    assert old in data, f"{old!r} not in {source.name}"
    target.write_bytes(data.replace(old, new, 1))
    return target


def fails(path, words):
    with pytest.raises(RawFileError, match=words):
        read_raw(path)


@pytest.mark.parametrize("name", ["rc_tran.raw", "rc_tran_ascii.raw", "rc_ac.raw", "rc_ac_ascii.raw"])
@pytest.mark.parametrize("keep", [0.99, 0.5, 0.05])
def test_truncated(rc_raw, tmp_path, name, keep):
    data = (rc_raw / name).read_bytes()
    path = tmp_path / name
    path.write_bytes(data[:int(len(data) * keep)])
    fails(path, "need|ends inside")


@pytest.mark.parametrize("name", ["rc_tran_ascii.raw", "rc_ac_ascii.raw"])
@pytest.mark.parametrize("cut", [3, 8])
def test_truncated_inside_last_value(rc_raw, tmp_path, name, cut):
    data = (rc_raw / name).read_bytes().rstrip(b"\n")
    path = tmp_path / name
    path.write_bytes(data[:-cut])
    fails(path, "ends inside a line")


@pytest.mark.parametrize("name", ["rc_tran.raw", "rc_tran_ascii.raw"])
@pytest.mark.parametrize(
    "old, new, words",
    [
        (b"No. Variables: 3", b"No. Varbles: 3", "no 'no. variables'"),
        (b"No. Variables: 3", b"No. Variables: three", "not a whole number"),
        (b"Flags: real", b"Flgs real", "garbled header line"),
        (b"\t1\tv(out)\tvoltage", b"\t1 v(out)", "garbled variable line"),
        (b"Plotname: ", b"Plot name: ", "no 'plotname'"),
    ],
)
def test_garbled_header(rc_raw, tmp_path, name, old, new, words):
    fails(damage(rc_raw / name, tmp_path / name, old, new), words)


@pytest.mark.parametrize("name", ["rc_tran.raw", "rc_tran_ascii.raw", "rc_ac.raw", "rc_ac_ascii.raw"])
@pytest.mark.parametrize("change", [-1, 1, -50])
def test_wrong_point_count(rc_raw, tmp_path, name, change):
    data = (rc_raw / name).read_bytes()
    line = next(line for line in data.split(b"\n") if line.startswith(b"No. Points:"))
    points = int(line.split(b":")[1])
    path = damage(rc_raw / name, tmp_path / name, line, b"No. Points: %d" % (points + change))
    fails(path, "need|runs on past")


def test_missing_vector(rc_raw):
    plot = read_raw(rc_raw / "rc_tran.raw")
    with pytest.raises(RawFileError, match=r"no vector 'v\(vout\)'.*v\(out\)"):
        plot["v(vout)"]


def test_nan_ascii(rc_raw, tmp_path):
    data = (rc_raw / "rc_tran_ascii.raw").read_text()
    lines = data.split("\n")
    index = len(lines) // 2
    while not lines[index].startswith("\t"):
        index += 1
    lines[index] = "\tnan"
    path = tmp_path / "nan.raw"
    path.write_text("\n".join(lines))
    fails(path, "NaN")


def test_nan_binary(tmp_path):
    output = np.array([0.0, 0.5, np.nan, 1.0])
    write_raw(tmp_path / "nan.raw", {"time": np.arange(4.0), "v(out)": output}, "Transient Analysis")
    fails(tmp_path / "nan.raw", "NaN")


def test_unreadable_value(rc_raw, tmp_path):
    data = (rc_raw / "rc_tran_ascii.raw").read_bytes()
    path = damage(rc_raw / "rc_tran_ascii.raw", tmp_path / "bad.raw", b"e-0", b"x-0")
    assert path.read_bytes() != data
    fails(path, "unreadable ASCII value")


def test_empty_and_absent(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    fails(tmp_path / "empty.raw", "empty raw file")
    fails(tmp_path / "absent.raw", "cannot read")


def test_two_plots_need_a_name(rc_raw, tmp_path):
    path = tmp_path / "both.raw"
    path.write_bytes((rc_raw / "rc_tran.raw").read_bytes() + (rc_raw / "rc_ac.raw").read_bytes())
    fails(path, "holds 2 plots")
    assert read_raw(path, plot="ac").complex
    assert not read_raw(path, plot="transient").complex
