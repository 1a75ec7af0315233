"""Shared test set-up"""

import sys
from pathlib import Path

import pytest

PROJECT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(PROJECT / "scripts"))


@pytest.fixture
def cases():
    return PROJECT / "tests" / "cases"
