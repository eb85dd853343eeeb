import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).with_name("cases")


@pytest.fixture(autouse=True)
def pcell_cache(monkeypatch):
    """Share the PCell cache that make cells filled, so tests do not redraw the kit unit."""
    monkeypatch.setenv("MEDRIN_PCELL_CACHE", str(ROOT / "build" / "pcells"))


@pytest.fixture
def kit_present():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set; these tests need the ihp-sg13g2 kit")
