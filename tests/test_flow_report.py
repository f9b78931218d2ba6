import os
import shutil
import subprocess
import sys
import textwrap
from types import SimpleNamespace

import pytest

from conftest import CASES, ROOT
from griva import flow_report
from griva.flow_report import Failure

FLOW_CASES = CASES / "flow"
RESULTS = "build/flow/results/sky130hd/griva_ctrl/base"
REPORTS = "build/flow/reports/sky130hd/griva_ctrl/base"
LOGS = "build/flow/logs/sky130hd/griva_ctrl/base"

# Stands in for openroad: answers each script with the case folder's log for its Liberty corner,
# and for the tt corner copies the power report to where the script redirects it.
FAKE_OPENROAD = """\
#!{python}
import re, shutil, sys
from pathlib import Path
cases = Path({cases!r})
script = Path(sys.argv[-1]).read_text()
liberty = re.search(r"read_liberty (\\S+)", script)[1]
corner = "slow" if "__ss_" in liberty else "fast" if "__ff_" in liberty else "tt"
if corner == "tt":
    shutil.copy(cases / "power_tt.json", re.search(r"> (\\S+)", script)[1])
    sys.stdout.write((cases / "power_tt.log").read_text())
else:
    sys.stdout.write((cases / f"sta_{{corner}}.log").read_text())
"""


# parsing

def test_clean_report_counts_zero():
    assert flow_report.drc_violations(FLOW_CASES / "drc_clean.rpt", FLOW_CASES / "route_clean.log") == 0


def test_report_with_markers():
    assert flow_report.drc_violations(FLOW_CASES / "drc_three.rpt", FLOW_CASES / "route_three.log") == 3


def test_report_against_log_count():
    with pytest.raises(Failure, match="ends with 0"):
        flow_report.drc_violations(FLOW_CASES / "drc_three.rpt", FLOW_CASES / "route_clean.log")


def test_unparsed_report_line():
    with pytest.raises(Failure, match="line 4 unparsed"):
        flow_report.count_markers((FLOW_CASES / "drc_unparsed.rpt").read_text())


def test_route_log_without_count():
    with pytest.raises(Failure, match="no number of violations"):
        flow_report.last_route_count((FLOW_CASES / "route_cut.log").read_text())


def test_slack_figures():
    text = (FLOW_CASES / "sta_slow.log").read_text()
    assert flow_report.sta_figures(text, ["setup_slack_ns", "hold_slack_ns"]) == {
        "setup_slack_ns": 14.4707,
        "hold_slack_ns": 0.2925,
    }


@pytest.mark.parametrize("case, message", [
    ("sta_no_hold.log", "gives no hold_slack_ns"),
    ("sta_cut.log", "gives no done"),
    ("sta_unconstrained.log", "no constrained path"),
])
def test_slack_figure_missing_or_void(case, message):
    text = (FLOW_CASES / case).read_text()
    with pytest.raises(Failure, match=message):
        flow_report.sta_figures(text, ["setup_slack_ns", "hold_slack_ns"])


def test_power_figures():
    total, leakage = flow_report.power_figures((FLOW_CASES / "power_tt.json").read_text())
    assert total == pytest.approx(1.86e-4)
    assert leakage == pytest.approx(6.4e-10)


def test_power_without_total():
    with pytest.raises(Failure, match="unreadable"):
        flow_report.power_figures((FLOW_CASES / "power_no_total.json").read_text())


# whole bench on a built tree of dummies

@pytest.fixture
def tree(tmp_path):
    root = tmp_path / "project"
    cases = tmp_path / "cases"
    shutil.copytree(FLOW_CASES, cases)

    sources = [root / "rtl/griva_ctrl.sv", root / "flow/config.mk", root / "flow/constraint.sdc", root / "flow/run"]
    for path in sources:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("source\n")
    built = {
        root / RESULTS / "6_final.odb": None,
        root / RESULTS / "6_final.spef": None,
        root / REPORTS / "5_route_drc.rpt": cases / "drc_clean.rpt",
        root / LOGS / "5_2_route.log": cases / "route_clean.log",
    }
    for path, case in built.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(case.read_text() if case else "built\n")
    for path in sources:
        os.utime(path, (1_000_000_000, 1_000_000_000))

    liberty = tmp_path / "pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib"
    liberty.mkdir(parents=True)
    for name in flow_report.LIBERTY.values():
        (liberty / name).write_text("library\n")

    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    fake = bin_folder / "openroad"
    fake.write_text(FAKE_OPENROAD.format(python=sys.executable, cases=str(cases)))
    fake.chmod(0o755)

    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    environment["PDK_ROOT"] = str(tmp_path / "pdk")
    environment["PATH"] = f"{bin_folder}{os.pathsep}{environment.get('PATH', '')}"

    return SimpleNamespace(root=root, cases=cases, environment=environment)


def bench(tree):
    return subprocess.run(
        [sys.executable, "-m", "griva.flow_report", "--root", str(tree.root)],
        cwd=ROOT, env=tree.environment, capture_output=True, text=True, timeout=60,
    )


def failure(run, message):
    assert run.returncode != 0
    assert run.stdout == ""
    assert message in run.stderr


def test_good_run(tree):
    run = bench(tree)
    assert run.returncode == 0, run.stderr
    assert run.stdout == textwrap.dedent("""\
        drc_violations = 0
        setup_slack_slow_ns = 14.4707
        hold_slack_slow_ns = 0.2925
        setup_slack_fast_ns = 15.5415
        hold_slack_fast_ns = 0.1516
        power_tt_uw = 186
        leakage_tt_ua = 0.000355556
        """)


def test_missing_report(tree):
    (tree.root / REPORTS / "5_route_drc.rpt").unlink()
    failure(bench(tree), f"missing {REPORTS}/5_route_drc.rpt; run make flow")


def test_missing_figure(tree):
    shutil.copy(tree.cases / "sta_no_hold.log", tree.cases / "sta_fast.log")
    failure(bench(tree), "gives no hold_slack_ns")


def test_missing_power_report(tree):
    shutil.copy(tree.cases / "power_no_total.json", tree.cases / "power_tt.json")
    failure(bench(tree), "power_tt.json unreadable")


def test_stale_results(tree):
    (tree.root / "flow/constraint.sdc").write_text("changed after the run\n")
    failure(bench(tree), "older than flow/constraint.sdc")
