import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


@pytest.fixture(scope="session")
def biquad_raw(tmp_path_factory):
    """Raw file of the analytic biquad deck, written by ngspice."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = tmp_path_factory.mktemp("biquad")
    deck = folder / "biquad_ac.sp"
    shutil.copy(ROOT / "tests" / "cases" / "biquad_ac.sp", deck)
    subprocess.run(["ngspice", "-b", deck.name], cwd=folder, check=True, capture_output=True, timeout=120)
    return folder / "biquad_ac.raw"
