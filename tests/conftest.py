import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def cases() -> Path:
    return CASES


@pytest.fixture
def rrio_hand():
    """The rrio_amp block's hand module (loaded the way the kit loads it)."""
    from urvik.hand import load_block_module
    return load_block_module("rrio_amp", "hand")
