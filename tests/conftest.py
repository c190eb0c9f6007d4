import shutil
import subprocess
import sys
from pathlib import Path

import pytest

TESTS = Path(__file__).resolve().parent
ROOT = TESTS.parent
CASES = TESTS / "cases"

for folder in (ROOT, TESTS):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

from cases import decks  # noqa: E402

UNIT_INTERVAL = 800e-12


def pytest_configure(config):
    config.addinivalue_line("markers", "eyes: whole-amplifier eye runs, outside CI (make bench-tests)")

PRBS_DELAY = 2.4 * UNIT_INTERVAL


def run_ngspice(deck, folder):
    """Run a deck in batch mode in folder; a missing ngspice or a failed run fails the test."""
    program = shutil.which("ngspice")
    if program is None:
        pytest.fail("ngspice is not on PATH, so the simulated cases cannot run")
    result = subprocess.run(
        [program, "-b", str(deck)],
        cwd=folder,
        capture_output=True,
        text=True,
        timeout=120,
    )
    if result.returncode != 0:
        pytest.fail(f"ngspice failed on {deck.name}:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    (Path(folder) / f"{Path(deck).stem}.log").write_text(result.stdout + result.stderr)
    return folder


@pytest.fixture(scope="session")
def square_raws(tmp_path_factory):
    folder = tmp_path_factory.mktemp("square40")
    deck = folder / "square40.cir"
    shutil.copy(CASES / "square40.cir", deck)
    run_ngspice(deck, folder)
    return {"binary": folder / "square40.raw", "ascii": folder / "square40_ascii.raw"}


@pytest.fixture(scope="session")
def prbs_raw(tmp_path_factory):
    folder = tmp_path_factory.mktemp("prbs7")
    deck = decks.prbs7_rc(folder, UNIT_INTERVAL, PRBS_DELAY)
    run_ngspice(deck, folder)
    return folder / "prbs7.raw"
