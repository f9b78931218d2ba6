import os
import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from griva import logic

LOGS = CASES / "logic"


def read(name):
    return (LOGS / name).read_text()


@pytest.fixture
def icarus():
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH; Icarus Verilog is a required tool"


# Parsing

@pytest.mark.parametrize("log, name, count", [
    ("griva_ctrl_tb.log", "failures", 0),
    ("griva_ctrl_reset_tb.log", "unknown_outputs", 0),
    ("failures_three.log", "failures", 3),
    ("unknown_two.log", "unknown_outputs", 2),
])
def test_count(log, name, count):
    assert logic.parse_count(read(log), name) == count


@pytest.mark.parametrize("log, message", [
    ("missing_count.log", "no 'failures = N' line"),
    ("griva_ctrl_reset_tb.log", "no 'failures = N' line"),
    ("unparsed_count.log", "unparsed line"),
    ("negative_count.log", "unparsed line"),
    ("two_counts.log", "2 'failures = N' lines"),
])
def test_broken_output(log, message):
    with pytest.raises(logic.BenchError, match=message):
        logic.parse_count(read(log), "failures")


def test_tool_status(tmp_path):
    with pytest.raises(logic.BenchError, match="exited with status 3"):
        logic.run([sys.executable, "-c", "print('last words'); raise SystemExit(3)"], tmp_path, tmp_path / "run.log")
    assert (tmp_path / "run.log").read_text() == "last words\n"


# Whole bench, on stand-in sources

def bench(monkeypatch, folder, rtl=None, testbenches=None):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    if rtl is not None:
        monkeypatch.setattr(logic, "RTL", rtl)
    if testbenches is not None:
        monkeypatch.setattr(logic, "TESTBENCHES", testbenches)
    return logic.main()


def test_counted_failures(icarus, monkeypatch, tmp_path, capsys):
    testbenches = (("failures", "counted_tb", LOGS / "counted_tb.sv"),)
    assert bench(monkeypatch, tmp_path, testbenches=testbenches) == 0
    output = capsys.readouterr()
    assert output.out == "failures = 2\n"
    assert "counted_tb: FAIL at 20.0 ns, 50 MHz: second" in output.err


def test_compile_error(icarus, monkeypatch, tmp_path, capsys):
    assert bench(monkeypatch, tmp_path, rtl=LOGS / "broken.sv") == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith("griva.logic: iverilog exited with status")


def test_simulation_error(icarus, monkeypatch, tmp_path, capsys):
    testbenches = (("failures", "fatal_tb", LOGS / "fatal_tb.sv"),)
    assert bench(monkeypatch, tmp_path, testbenches=testbenches) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith("griva.logic: vvp exited with status")


def test_missing_source(monkeypatch, tmp_path, capsys):
    assert bench(monkeypatch, tmp_path, rtl=tmp_path / "griva_ctrl.sv") == 1
    assert "no file" in capsys.readouterr().err


def test_outside_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main() == 1
    assert "SIGNOFF_DIR not set" in capsys.readouterr().err


# The real testbenches on the real RTL

def test_controller(icarus, tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    run = subprocess.run([sys.executable, "-m", "griva.logic"], cwd=ROOT, env=environment,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert run.stdout == "failures = 0\nunknown_outputs = 0\n", run.stderr
    assert (tmp_path / "griva_ctrl_tb.vvp").is_file()
    assert (tmp_path / "griva_ctrl_reset_tb.vvp").is_file()
