import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def project(tmp_path):
    """A copy of cdl/ and cells/ that a test may change."""
    for folder in ("cdl", "cells"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    return tmp_path
