import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

os.environ.setdefault("PDK_ROOT", "/opt/pdk")


def klayout_environment():
    """The environment for `klayout -zz -r`, with the kit's KLayout folder unless one is set."""
    environment = dict(os.environ)
    environment.setdefault("KLAYOUT_PATH", f"{environment['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout")
    return environment


@pytest.fixture
def built_gds():
    folder = ROOT / "build" / "gds"

    def path(cell):
        layout = folder / f"{cell}.gds"
        if not layout.is_file():
            pytest.fail(f"{layout} is missing; run 'make gds' first")
        return layout

    return path
