"""make klayout-lvs: the kit's run_lvs.py, passed only on its match line, and the netlist it is given."""
import subprocess
import sys

import pytest

from conftest import ROOT
from cutline.layout import klayout_lvs
from cutline.layout.klayout_lvs import LvsError, lvs_netlist, verdict
from layout_run import DESIGN, layout

PRINTOUTS = ROOT / "tests" / "fixtures" / "klayout_lvs"


def test_match_line_passes():
    assert verdict(0, (PRINTOUTS / "match.txt").read_text()) == (True, "netlists match")


def test_stored_mismatch_fails_although_the_kit_exits_0():
    assert verdict(0, (PRINTOUTS / "mismatch.txt").read_text()) == (False, "netlists differ")


@pytest.mark.parametrize("code", [0, 1])
def test_stored_crash_fails(code):
    # the kit's summary of this run reads "Status PASS" beside KLayout's stream error
    assert "Status           | PASS" in (PRINTOUTS / "crash.console.txt").read_text()
    passed, reason = verdict(code, (PRINTOUTS / "crash.txt").read_text())
    assert not passed
    assert reason == ("the kit's run_lvs.py exited 1" if code else "the kit's layout log has no match line")


def test_no_log_and_a_cut_log_fail():
    assert verdict(0, None) == (False, "the kit's run left no layout log")
    cut = (PRINTOUTS / "match.txt").read_text().replace("Congratulations! Netlists match.", "")
    assert verdict(0, cut)[0] is False


def test_lvs_netlist_of_the_committed_design():
    lines = lvs_netlist(DESIGN, "two_stage").splitlines()
    assert lines[0] == ".subckt two_stage inp inn out vdd vss ibias" and lines[-1] == ".ends two_stage"
    assert "MM1 mir inn tail vss sg13_lv_nmos w=32.8u l=2u ng=8" in lines
    assert "RRz n1 nz 0 $SUB=vss $[rppd] w=1u l=11.47u b=0" in lines
    assert "CCc nz out cap_cmim w=25.77u l=25.77u" in lines
    assert len(lines) == 12


@pytest.mark.parametrize("text, reason", [
    (".subckt two_stage a b\nXQ1 a b a sg13_lv_npn\n.ends\n", "has no LVS form here"),
    (".subckt two_stage a b\nR1 a b 1k\n.ends\n", "is not an instance of a kit device"),
    (".subckt other a b\n.ends\n", "no subcircuit two_stage"),
])
def test_netlist_without_an_lvs_form_is_refused(tmp_path, text, reason):
    path = tmp_path / "bad.spice"
    path.write_text(text)
    with pytest.raises(LvsError, match=reason):
        lvs_netlist(path, "two_stage")


def test_committed_design_matches_and_a_missing_gds_fails(tmp_path):
    gds = tmp_path / "two_stage.gds"
    assert layout(DESIGN, gds).returncode == 0
    command = [sys.executable, "-m", "cutline", "klayout-lvs", str(gds), "--netlist", str(DESIGN), "--cell",
               "two_stage", "--out", str(tmp_path / "lvs")]
    run = subprocess.run(command, capture_output=True, text=True, cwd=ROOT, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.startswith("klayout-lvs: netlists match (two_stage")

    command[4] = str(tmp_path / "none.gds")
    run = subprocess.run(command, capture_output=True, text=True, cwd=ROOT, timeout=600)
    assert run.returncode == 2 and "no GDS" in run.stderr


def test_a_log_left_by_an_earlier_run_decides_nothing(tmp_path, monkeypatch):
    # a stand-in for the kit's script that exits 0 and writes no log
    script = tmp_path / "run_lvs.py"
    script.write_text("import sys\nsys.exit(0)\n")
    monkeypatch.setattr(klayout_lvs, "kit_script", lambda: script)
    gds = tmp_path / "two_stage.gds"
    gds.write_bytes(b"")
    folder = tmp_path / "lvs"
    (folder / "run").mkdir(parents=True)
    (folder / "run" / "two_stage.log").write_text((PRINTOUTS / "match.txt").read_text())
    passed, lines = klayout_lvs.run(gds, DESIGN, "two_stage", folder)
    assert not passed and lines[0].startswith("the kit's run left no layout log")
