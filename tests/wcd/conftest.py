# Shared test setup

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))


@pytest.fixture
def root():
    return ROOT


@pytest.fixture
def pdk_root():
    value = os.environ.get("PDK_ROOT", "")
    assert value and Path(value, "sky130A").is_dir(), "PDK_ROOT must point at the kit"
    return value
