import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


@pytest.fixture(scope="session")
def rc_raw(tmp_path_factory):
    """Folder with the raw files that ngspice writes for cases/rc.cir."""
    folder = tmp_path_factory.mktemp("rc")
    shutil.copy(CASES / "rc.cir", folder)
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    run = subprocess.run(
        [ngspice, "-b", "rc.cir"], cwd=folder, capture_output=True, text=True, timeout=120
    )
    assert run.returncode == 0, run.stdout + run.stderr
    for name in ("rc_tran.raw", "rc_tran_ascii.raw", "rc_ac.raw", "rc_ac_ascii.raw"):
        assert (folder / name).is_file(), f"ngspice wrote no {name}\n{run.stdout}{run.stderr}"
    return folder
