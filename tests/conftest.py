import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

os.environ.setdefault("PDK_ROOT", "/opt/pdk")


@pytest.fixture
def built_gds():
    folder = ROOT / "build" / "gds"

    def path(cell):
        layout = folder / f"{cell}.gds"
        if not layout.is_file():
            pytest.fail(f"{layout} is missing; run 'make gds' first")
        return layout

    return path
