"""One deck of tests/cases under ngspice in batch mode, for the tests of the benches' own measurements."""

import subprocess
from pathlib import Path

CASES = Path(__file__).parent / "cases"


def run_deck(name):
    """ngspice's finished process for tests/cases/NAME.sp, run in that folder so that its includes resolve."""
    return subprocess.run(
        ["ngspice", "-b", f"{name}.sp"],
        cwd=CASES,
        capture_output=True,
        text=True,
        timeout=300,
    )
