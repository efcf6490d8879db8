import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def simulated(tmp_path_factory):
    """Folder holding what ngspice writes for the decks of tests/cases; a missing ngspice fails the tests."""
    folder = tmp_path_factory.mktemp("ngspice")
    for deck in ("divider.cir", "rc_raw.cir"):
        shutil.copy(CASES / deck, folder)
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
        assert result.returncode == 0, f"ngspice failed on {deck}: {result.stderr[-500:]}"
    return folder
