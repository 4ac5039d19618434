# ==============================================================================
# conftest.py   shared pytest set-up
# ==============================================================================

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
os.environ["PDK"] = "ihp-sg13g2"
os.environ.setdefault("PDK_ROOT", "/opt/pdk")

TABLES = ROOT / "build" / "gmid"
POINT  = ROOT / "build" / "design" / "biquad.json"


@pytest.fixture(scope="session")
def tables():
    from lanbiquad import gmid
    for device in gmid.DEVICES:
        path = gmid.table_path(TABLES, device)
        assert path.is_file(), f"missing {path}, make tables builds it"
    return gmid.Tables(TABLES)
