"""The loop-gain testbench of the block's symbol against the loop bench."""
import shutil
import subprocess
import sys
from types import SimpleNamespace

import pytest

from cutline.spec import Corner, load_spec
from cutline.views import loop, xschem

from conftest import ROOT

BLOCKS = ["two_stage", "buf_5p", "amp_lp"]
FAULT = ROOT / "tests" / "faults" / "views_loop_load.patch"


def cutline(*args):
    return subprocess.run([sys.executable, "-m", "cutline", *args], cwd=ROOT, capture_output=True, text=True)


# the drawing

def test_the_committed_testbench_is_what_views_loop_draw_writes(tmp_path):
    done = cutline("views-loop-draw", "--out", str(tmp_path / "loop_tb.sch"))
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "loop_tb.sch").read_text() == (ROOT / loop.TESTBENCH).read_text()


def test_the_testbench_places_the_symbol_and_no_device_of_the_kit():
    text = (ROOT / loop.TESTBENCH).read_text()
    assert text.count("C {../../../designs/two_stage/two_stage.sym} ") == 1
    assert "sg13g2_pr/" not in text


# the testbench beside the loop bench

@pytest.mark.parametrize("cell", BLOCKS)
def test_each_block_gives_the_loop_bench_figures(tmp_path, cell):
    spec = load_spec(ROOT / "specs" / f"{cell}.yaml")
    drawn, simulated, deck = loop.run(spec, cell, ROOT / loop.TESTBENCH, ROOT / "designs", tmp_path, ROOT)

    # the limits of the check, held here on their own
    assert abs(drawn["dc_gain_db"] - simulated["dc_gain_db"]) <= 0.1
    assert abs(drawn["pm_deg"] - simulated["pm_deg"]) <= 0.5
    assert abs(drawn["ugf_mhz"] - simulated["ugf_mhz"]) <= 0.01 * simulated["ugf_mhz"]
    assert loop.differences(drawn, simulated) == []

    text = deck.read_text()
    assert f"Xdut inp inn out vdd 0 ibias {cell}" in text.split("\n")
    assert f"** sch_path: {(ROOT / 'designs' / cell / f'{cell}.sch').resolve()}" in text
    assert loop.control_of(text) == loop.control_of((ROOT / loop.BENCH).read_text())


def test_views_loop_passes_on_two_stage(tmp_path):
    done = cutline("views-loop", "specs/two_stage.yaml", "--out", str(tmp_path))
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.rstrip().endswith("views-loop two_stage: the testbench gives the loop bench's figures")


def test_the_doubled_load_fails_the_check(tmp_path):
    assert FAULT.read_text().startswith("deliberate test bug")
    shutil.copytree(ROOT / "benches" / "two_stage" / "xschem", tmp_path / "benches" / "two_stage" / "xschem")
    done = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    done = cutline("views-loop", "specs/two_stage.yaml", "--testbench",
                   str(tmp_path / loop.TESTBENCH), "--out", str(tmp_path / "build"))
    assert done.returncode == 1, done.stdout + done.stderr
    assert "difference: pm_deg: " in done.stdout and "difference: ugf_mhz: " in done.stdout
    assert "difference: dc_gain_db" not in done.stdout


# the comparison on its own

FIGURES = {"dc_gain_db": 63.84, "ugf_mhz": 32.45, "pm_deg": 67.04, "gm_db": 15.0, "gm_bound": 0.0}


@pytest.mark.parametrize("change, named", [
    ({"dc_gain_db": 63.95}, ["dc_gain_db"]),
    ({"dc_gain_db": 63.93}, []),
    ({"pm_deg": 67.55}, ["pm_deg"]),
    ({"pm_deg": 66.55}, []),
    ({"ugf_mhz": 32.45 * 1.011}, ["ugf_mhz"]),
    ({"ugf_mhz": 32.45 * 0.991}, []),
    ({"gm_bound": 1.0}, ["gm_bound"]),
])
def test_a_figure_past_its_limit_is_named(change, named):
    found = loop.differences(FIGURES | change, FIGURES)
    assert [line.split(":")[0] for line in found] == named


def test_a_figure_failed_on_one_side_is_named():
    drawn = {k: v for k, v in FIGURES.items() if k not in loop.MAY_FAIL}
    assert loop.differences(drawn, FIGURES) == [
        "ugf_mhz: failed or not printed by the testbench, 32.45 in the loop bench",
        "pm_deg: failed or not printed by the testbench, 67.04 in the loop bench"]
    assert loop.differences(drawn, drawn) == []


def test_a_spec_whose_tt_27_is_not_the_drawn_corner_is_refused():
    spec = SimpleNamespace(judged=(Corner("tt_27", "tt", 27.0, 1.32),))
    with pytest.raises(xschem.ViewError, match="vdd_v 1.32"):
        loop.corner_of(spec)


def test_a_block_without_views_stops_the_run(tmp_path):
    (tmp_path / "designs" / "two_stage").mkdir(parents=True)
    for name in ("two_stage.spice", "bias.spice", "conditions.spice"):
        shutil.copy(ROOT / "designs" / "two_stage" / name, tmp_path / "designs" / "two_stage")
    done = cutline("views-loop", "specs/two_stage.yaml", "--designs", str(tmp_path / "designs"),
                   "--out", str(tmp_path / "build"))
    assert done.returncode == 2 and "make views SPEC=specs/two_stage.yaml" in done.stderr
