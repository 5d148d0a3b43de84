import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session")
def extracted():
    """The extracted netlists of inv_2 and tie, as the characteriser reads them in the build."""
    cells = ["inv_2", "tie"]
    subprocess.run([sys.executable, "-m", "irtile.build", *cells], cwd=ROOT, check=True, capture_output=True)
    subprocess.run(["signoff", "extract", "signoff/irtile.toml", *cells], cwd=ROOT, check=True, capture_output=True)
    return ROOT / "build" / "extracted"
