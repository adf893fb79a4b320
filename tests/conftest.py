"""Shared paths and the include swap of the bench tests."""
import re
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


def swap_include(deck_text: str, design_file: str, case: Path) -> str:
    """deck_text with its one include of designs/two_stage/<design_file> pointing at case."""
    pattern = rf"(?m)^\.include\s+\S*designs/two_stage/{re.escape(design_file)}\s*$"
    text, count = re.subn(pattern, f".include {case}", deck_text)
    assert count == 1, f"the bench includes {design_file} on one line"
    return text


def case_parameters(path: Path, pattern: str = r"(\w+)=(\S+)") -> dict[str, float]:
    """The .param values of a behavioural case, with SPICE suffixes read."""
    from cutline.layout.netlist import value
    found = {}
    for line in Path(path).read_text().split("\n"):
        if line.lower().startswith(".param"):
            found |= {name: value(text) for name, text in re.findall(pattern, line)}
    return found
