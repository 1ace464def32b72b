import os
import shutil
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """Puts a script of tests/cases first on PATH under the name ngspice."""

    def install(script):
        folder = tmp_path / "bin"
        folder.mkdir(exist_ok=True)
        target = folder / "ngspice"
        shutil.copyfile(CASES / script, target)
        target.chmod(0o755)
        monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")

    return install
