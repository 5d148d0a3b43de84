import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from irtile.characterise import session

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session")
def extracted():
    """The extracted netlists of inv_2 and tie, as the characteriser reads them in the build."""
    cells = ["inv_2", "tie"]
    subprocess.run([sys.executable, "-m", "irtile.build", *cells], cwd=ROOT, check=True, capture_output=True)
    subprocess.run(["signoff", "extract", "signoff/irtile.toml", *cells], cwd=ROOT, check=True, capture_output=True)
    return ROOT / "build" / "extracted"


@pytest.fixture
def plain_ngspice():
    """Runs a deck of its own in a fresh ngspice, apart from the characteriser's sessions, and gives its log."""

    def run(folder, name, text):
        if shutil.which("ngspice") is None:
            raise session.SessionError("ngspice is not on PATH")
        deck, log = Path(folder) / f"{name}.sp", Path(folder) / f"{name}.log"
        deck.write_text(text)
        done = subprocess.run(["ngspice", "-b", "-o", log.name, deck.name], cwd=folder, capture_output=True,
                              text=True, stdin=subprocess.DEVNULL, env=dict(os.environ, OMP_NUM_THREADS="1"))
        output = log.read_text(errors="replace") if log.is_file() else ""
        session.check_log(output + done.stdout + done.stderr, log)
        if done.returncode:
            raise session.SessionError(f"{log}: ngspice exited with {done.returncode}")
        return output

    return run
