"""The netlist faults follow the adopted netlist."""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


# two_stage's patches in tests/faults/, each other adopted block's in tests/faults/CELL/
CELLS = ["two_stage"] + sorted(p.name for p in (ROOT / "tests" / "faults").iterdir() if p.is_dir())


@pytest.mark.parametrize("cell", CELLS)
def test_patches_equal_what_the_netlist_gives(cell):
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "fault-patches"), "--check", cell],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


def test_every_adopted_block_has_its_patches():
    adopted = sorted(p.name for p in (ROOT / "designs").iterdir() if (p / "sizing.json").is_file())
    assert adopted == sorted(CELLS)


@pytest.mark.parametrize("name", ["cc_quarter", "m6_half"])
def test_patch_applies_to_a_copy(tmp_path, name):
    shutil.copytree(ROOT / "designs", tmp_path / "designs")
    done = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / f"{name}.patch")],
                          cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert (tmp_path / "designs" / "two_stage" / "two_stage.spice").read_text() != \
        (ROOT / "designs" / "two_stage" / "two_stage.spice").read_text()


def test_check_fails_on_a_stale_patch(tmp_path):
    shutil.copytree(ROOT / "designs", tmp_path / "designs")
    shutil.copytree(ROOT / "tests" / "faults", tmp_path / "tests" / "faults")
    shutil.copytree(ROOT / "scripts", tmp_path / "scripts")
    netlist = tmp_path / "designs" / "two_stage" / "two_stage.spice"
    text = netlist.read_text()
    start = text.index("XCc ")
    end = text.index("\n", start)
    netlist.write_text(text[:start] + "XCc nz out cap_cmim w=9u l=9u" + text[end:])
    done = subprocess.run([sys.executable, str(tmp_path / "scripts" / "fault-patches"), "--check"],
                          capture_output=True, text=True)
    assert done.returncode == 1 and "cc_quarter.patch" in done.stderr
