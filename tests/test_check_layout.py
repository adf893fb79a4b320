"""cutline check-layout on small cores drawn here, on the committed design, and on inputs it refuses."""
import os
import re
import subprocess
import sys

import pytest

from conftest import ROOT
from layout_run import DESIGN, layout

sys.path.insert(0, str(ROOT / "tests" / "cases" / "layout"))
import check_case  # noqa: E402


def check(gds, cell="core", env=None):
    return subprocess.run([sys.executable, "-m", "cutline", "check-layout", str(gds), "--cell", cell],
                          capture_output=True, text=True, cwd=ROOT, env=env, timeout=300)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("check_layout")
    for case in check_case.CASES:
        check_case.draw(folder / f"{case}.gds", case)
    return folder


@pytest.mark.parametrize("case", ["clean", "shift_half"])
def test_passes(drawn, case):
    run = check(drawn / f"{case}.gds")
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.splitlines()[-1] == "check-layout core: pass"
    assert "guard ring (ptap): closed, 6 nmos fingers inside, tied to vss" in run.stdout
    assert "guard ring (ntap): closed, 6 pmos fingers inside, tied to vdd" in run.stdout


def test_half_a_step_apart_is_printed(drawn):
    assert "apart -5 nm in x and 0 nm in y" in check(drawn / "shift_half.gds").stdout


@pytest.mark.parametrize("case, message", [
    ("gap", "miss: guard ring (ptap) around the nmos finger at x=0.600, y=0.500 (gate on vss) open at "
            "x=4.855, y=3.890"),
    ("narrow", "miss: guard ring (ptap) 0.770 um wide at x=11.585, y=0.000, under the kit's 0.780 um"),
    ("untied", "miss: guard ring (ptap) at x=-2.280, y=-4.280 reaches no labelled port, not vss"),
    ("shift_a_x", "apart -10 nm in x and 0 nm in y, one grid step (10 nm) or more"),
    ("shift_b_x", "apart 10 nm in x and 0 nm in y, one grid step (10 nm) or more"),
    ("shift_a_y", "apart 0 nm in x and -10 nm in y, one grid step (10 nm) or more"),
    ("shift_b_y", "apart 0 nm in x and 10 nm in y, one grid step (10 nm) or more"),
    ("no_dummy_left", "miss: no dummy at the left end of the pair's row at y=0.500 (x=2.200): no finger beside it"),
    ("no_dummy_right", "miss: no dummy at the right end of the pair's row at y=0.500 (x=7.500): no finger "
                       "beside it"),
    ("no_mirror_dummy", "miss: no dummy at the right end of the mirror's row at y=9.500 (x=7.500)"),
    ("dummy_far", "the nearest gate is 1.510 um from the row's end gate, over 1.500 um"),
    ("dummy_beyond", "miss: no dummy at the left end of the pair's row at y=0.500 (x=2.200): the next finger at "
                     "x=0.600 is not on vss at its gate, source and drain"),
])
def test_each_miss_fails_with_its_reason(drawn, case, message):
    run = check(drawn / f"{case}.gds")
    assert run.returncode == 1, run.stdout + run.stderr
    assert message in run.stdout
    assert run.stdout.splitlines()[-1].startswith("check-layout core: 1 miss") or case == "dummy_far"


def test_missing_and_garbled_inputs_fail(drawn, tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    for gds, cell, reason in ((tmp_path / "none.gds", "core", "no GDS"), (garbled, "core", "does not read as a layout"),
                              (drawn / "clean.gds", "two_stage", "has no cell two_stage")):
        run = check(gds, cell)
        assert run.returncode == 2 and reason in run.stderr, run.stderr


def test_a_kit_without_its_tech_file_fails(drawn, tmp_path):
    run = check(drawn / "clean.gds", env={**os.environ, "PDK_ROOT": str(tmp_path)})
    assert run.returncode == 2 and "the kit's tie width is not readable" in run.stderr


def test_committed_design_passes(tmp_path):
    gds = tmp_path / "two_stage.gds"
    assert layout(DESIGN, gds).returncode == 0
    run = check(gds, "two_stage")
    assert run.returncode == 0, run.stdout + run.stderr
    # every row end of the pair has its dummy, however many rows the sizing takes
    ends = re.search(r"pair dummies: (\d+) row ends of (\d+) with a dummy", run.stdout)
    assert ends and ends[1] == ends[2] and int(ends[1]) >= 2, run.stdout
