# ----------------------------------------------------------------------
# conftest.py   Shared helpers of the test cases
# ----------------------------------------------------------------------
import shutil
import subprocess

import pytest


def run_ngspice(folder, deck):
    """Run deck.sp in folder with ngspice in batch mode; a missing ngspice fails."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (folder / "deck.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, check=True, capture_output=True)
    return folder
