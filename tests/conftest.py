"""Paths the tests use: the project root, tests/cases/, the default spec, the locked limits."""
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def root() -> Path:
    return ROOT


@pytest.fixture
def cases() -> Path:
    return ROOT / "tests" / "cases"


@pytest.fixture
def default_spec_path() -> Path:
    return ROOT / "specs" / "two_stage.yaml"


@pytest.fixture
def limits_path() -> Path:
    return ROOT / "signoff" / "two_stage.limits.toml"
