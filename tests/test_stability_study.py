"""The study on two transistor-level points, and its bookkeeping against signoff/pending."""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from cutline.conditions import DesignFiles
from cutline.ngspice import NgspiceError, read_figures
from cutline.spec import Corner
from cutline.stability import pz, study
from cutline.tables.passives import Passives

ROOT = Path(__file__).resolve().parents[1]


def run(point, tmp_path):
    return study.run_point(point, ROOT / "benches" / "two_stage",
                           DesignFiles.beside(ROOT / "tests" / "cases" / "hand" / "two_stage.spice"),
                           tmp_path, Passives(ROOT / "build" / "tables" / "passives.json"))


def test_committed_compensation_is_stable(tmp_path):
    row = run(study.Point(0.73, 2.0, 5.0), tmp_path)
    assert row["pz"]["state"] == "stable", row["pz"]
    assert row["step"]["state"] == "stable"
    assert row["routh"]["state"] == "stable"
    assert row["pz"]["count"] >= 6
    # the linearised deck matches the transistor-level ac
    assert row["pz"]["mismatch"] < study.RESPONSE_TOLERANCE


def test_five_femtofarad_cc_is_unstable(tmp_path):
    row = run(study.Point(0.005, 2.0, 0.0), tmp_path)
    assert row["pz"]["state"] == "unstable", row["pz"]
    assert row["step"]["state"] == "unstable"
    assert row["routh"]["state"] == "unstable"
    assert row["agreement"] == "agree"


def test_point_netlist_resizes_cc_and_rz():
    passives = Passives(ROOT / "build" / "tables" / "passives.json")
    text = (ROOT / "tests" / "cases" / "hand" / "two_stage.spice").read_text()
    shorted = study.point_netlist(text, study.Point(0.1, 2.0, 0.0), passives)
    assert "Vrz n1 nz 0" in shorted and "XRz" not in shorted
    drawn = study.point_netlist(text, study.Point(0.1, 2.0, 20.0), passives)
    length = float(drawn.split("XRz")[1].split("l=")[1].split("u")[0])
    assert passives.rppd_ohm("typ", 27, length) == pytest.approx(20e3, rel=0.01)
    with pytest.raises(Exception):
        study.point_netlist(text.replace("XCc", "XCx"), study.Point(0.1, 2.0, 0.0), passives)


TT = study.DRAW
SS = Corner("ss_125", "ss", 125.0, 1.2, "wcs", "wcs")


def row(name, agreement, corner=TT):
    return {"name": name, "agreement": agreement, "point": {"corner": {"name": corner.name}}}


def test_pending_must_list_exactly_the_points_that_do_not_agree():
    rows = [row("a_tt_27", "agree"), row("b_tt_27", "disagree"), row("c_tt_27", "undecided")]
    key = "stability:pz_agreement:g:"
    listed = f"{key}b_tt_27  disagree\n{key}c_tt_27  undecided\n"
    assert study.check_pending(rows, listed, "g") == []
    assert len(study.check_pending(rows, f"{key}b_tt_27  disagree\n", "g")) == 1
    stale = listed + f"{key}a_tt_27  disagree\n"
    assert len(study.check_pending(rows, stale, "g")) == 1
    assert len(study.check_pending(rows, "", "g")) == 2
    # a row of a point no longer on the grid, at the study's corner, is stale
    gone = listed + f"{key}d_tt_27  undecided\n"
    assert "d_tt_27 is listed" in study.check_pending(rows, gone, "g")[0]
    # rows of another grid, or of this grid at another corner, are not this run's
    other = listed + "stability:pz_agreement:h:a_tt_27  x\n" + f"{key}a_ss_125  x\n"
    assert study.check_pending(rows, other, "g") == []


def test_point_name_carries_its_corner():
    assert study.Point(0.1, 2.0, 5.0).name == "cc0.1p_cl2p_rz5k_tt_27"
    assert study.Point(0.1, 2.0, 5.0, SS).name == "cc0.1p_cl2p_rz5k_ss_125"


def test_parts_are_drawn_at_tt_27_and_simulated_at_the_corner(tmp_path):
    passives = Passives(ROOT / "build" / "tables" / "passives.json")
    text = (ROOT / "tests" / "cases" / "hand" / "two_stage.spice").read_text()
    typical = study.point_netlist(text, study.Point(0.3, 2.0, 20.0), passives)
    assert study.point_netlist(text, study.Point(0.3, 2.0, 20.0, SS), passives) == typical
    files = DesignFiles.beside(ROOT / "tests" / "cases" / "hand" / "two_stage.spice")
    bench = study.point_bench((ROOT / "benches" / "two_stage" / "pz.sp").read_text(), files,
                              study.Point(0.3, 2.0, 20.0, SS))
    assert ".lib cornerMOSlv.lib mos_ss" in bench and ".lib cornerRES.lib res_wcs" in bench
    assert ".temp 125" in bench


# grid files

def test_grid_file(tmp_path):
    path = tmp_path / "g.grid"
    path.write_text("# a grid\ncc_pf 0.1 0.3  # two\n\ncl_pf 2\nrz_kohm 0 5\n")
    axes = study.read_grid(path)
    assert axes == {"cc_pf": (0.1, 0.3), "cl_pf": (2.0,), "rz_kohm": (0.0, 5.0)}
    points = study.grid(axes, SS)
    assert len(points) == 4 and all(p.corner == SS for p in points)


@pytest.mark.parametrize("text, line", [
    ("cc_pf 0.1\ncl_pf 2\nrz_kohm 0\nrz 5\n", ":4:"),           # not an axis
    ("cc_pf 0.1\ncl_pf two\nrz_kohm 0\n", ":2:"),                # not a number
    ("cc_pf 0.1\ncl_pf 2\ncc_pf 0.3\nrz_kohm 0\n", ":3:"),      # an axis twice
    ("cc_pf 0 0.1\ncl_pf 2\nrz_kohm 0\n", ":1:"),                # Cc not positive
    ("cc_pf 0.1\ncl_pf 2\nrz_kohm -1\n", ":3:"),                 # Rz under 0
    ("cc_pf 0.1\ncl_pf 2\nrz_kohm nan\n", ":3:"),                # not finite
    ("cc_pf 0.1 0.1\ncl_pf 2\nrz_kohm 0\n", ":1:"),              # a repeated value
    ("cc_pf\ncl_pf 2\nrz_kohm 0\n", ":1:"),                      # no value
    ("cc_pf 0.1\ncl_pf 2\n", "rz_kohm"),                         # an axis missing
    ("", "cc_pf"),                                                # empty
])
def test_garbled_grid_file_fails_with_its_line(tmp_path, text, line):
    path = tmp_path / "g.grid"
    path.write_text(text)
    with pytest.raises(study.GridError, match=line):
        study.read_grid(path)


def test_missing_grid_file_fails(tmp_path):
    with pytest.raises(study.GridError):
        study.read_grid(tmp_path / "none.grid")


def cli(*args):
    return subprocess.run([sys.executable, "-m", "cutline", "stability", *args], cwd=ROOT,
                          capture_output=True, text=True)


def test_cli_refuses_an_unknown_corner_and_two_grids(tmp_path):
    done = cli("--study", "study", "--corner", "nokit_27", "--out", str(tmp_path))
    assert done.returncode == 1 and "no corner nokit_27" in done.stderr
    done = cli("--study", "study", "--grid", "x.grid", "--out", str(tmp_path))
    assert done.returncode == 1 and "not both" in done.stderr
    (tmp_path / "bad.grid").write_text("cc_pf 0.1\ncl_pf x\nrz_kohm 0\n")
    done = cli("--grid", str(tmp_path / "bad.grid"), "--out", str(tmp_path))
    assert done.returncode == 1 and "bad.grid:2:" in done.stderr


# a run that fails or reads wrong leaves its point undecided, and the study goes on

def patched_benches(tmp_path, name):
    shutil.copytree(ROOT / "benches", tmp_path / "benches")
    done = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "cases" / "stability" / name)],
                          cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return tmp_path / "benches" / "two_stage"


def hand():
    return DesignFiles.beside(ROOT / "tests" / "cases" / "hand" / "two_stage.spice")


def test_pz_run_that_prints_no_pole_leaves_the_point_undecided(tmp_path):
    benches = patched_benches(tmp_path, "pz_prints_constants.patch")
    points = [study.Point(0.73, 2.0, 5.0), study.Point(0.005, 2.0, 0.0)]
    rows = study.run_study(points, benches, hand(), tmp_path / "out",
                           Passives(ROOT / "build" / "tables" / "passives.json"), jobs=2)
    assert len(rows) == 2
    for r in rows:
        assert (r["verdict"], r["agreement"]) == ("undecided", "undecided")
        assert "i = 0" in r["error"] and "pz.sp: pz.sp:" not in r["error"]
    found = study.counts(rows)
    assert (found["undecided"], found["failed"]) == (2, 2)
    listed = study.pending_rows(rows, "g")
    assert len(listed) == 2 and all("undecided: pz.sp:" in line for line in listed)
    assert study.check_pending(rows, "\n".join(listed), "g") == []
    assert "undecided (pz.sp:" in study.table(rows)


def test_no_transistor_pole_list_still_judges_the_point(tmp_path):
    benches = patched_benches(tmp_path, "pz_no_search.patch")
    r = study.run_point(study.Point(0.73, 2.0, 5.0), benches, hand(), tmp_path,
                        Passives(ROOT / "build" / "tables" / "passives.json"))
    assert "no poles" in r["pz_transistor"]["error"]
    assert (r["pz"]["state"], r["agreement"]) == ("stable", "agree")


def test_linearised_deck_without_poles_leaves_the_point_undecided(tmp_path, monkeypatch):
    written = pz.linear_deck

    def without_search(*args, **kwargs):
        return written(*args, **kwargs).replace("pz inp 0 out 0 vol pol\n", "")

    monkeypatch.setattr(pz, "linear_deck", without_search)
    r = run(study.Point(0.73, 2.0, 5.0), tmp_path)
    assert r["pz"]["state"] == "undecided" and "no poles" in r["pz"]["reason"]
    assert (r["verdict"], r["agreement"]) == ("undecided", "undecided")


# a pole search that gives up before its first pole (committed design, ss_125, Cc 0.9 pF,
# CL 0.5 pF, Rz 2.7 kOhm): ngspice leaves plot pz1 empty

CASES = ROOT / "tests" / "cases" / "stability"
GAVE_UP = Corner("ss_125", "ss", 125.0, 1.2, "wcs", "wcs")


def printout(name):
    text = (CASES / name).read_text()
    out, _, err = text.partition("\n* stderr\n")
    return text, out, err


def test_an_empty_pz_plot_prints_its_marker_and_no_pole():
    _, out, err = printout("pz_gave_up_empty.out")
    figures = read_figures(out, err, want=("cc_f", "rz_ohm", "xm1_cgb", "ac_re_4"))
    assert figures["cc_f"] > 0
    with pytest.raises(pz.PoleError, match="no poles"):
        pz.read_poles(out, "pz.sp")


def test_print_all_on_an_empty_plot_read_as_figures_fails():
    # the printout before pz.sp gave pz1 a vector of its own: ngspice's constants, i among them
    _, out, err = printout("pz_gave_up_constants.out")
    with pytest.raises(NgspiceError, match="'i = 0"):
        read_figures(out, err, want=("cc_f",))


def test_a_point_whose_pole_search_gives_up_keeps_its_routh_verdict(tmp_path, monkeypatch):
    text, out, err = printout("pz_gave_up_empty.out")
    real = study.run_deck

    def stored(deck, folder, want=(), **kwargs):
        if Path(deck).name != "pz.sp":
            return real(deck, folder, want=want, **kwargs)
        (Path(folder) / "run.log").write_text(text)
        return read_figures(out, err, want=want)

    monkeypatch.setattr(study, "run_deck", stored)
    point = study.Point(0.9, 0.5, 2.7, GAVE_UP)
    row = study.run_point(point, ROOT / "benches" / "two_stage",
                          DesignFiles.beside(ROOT / "designs" / "two_stage" / "two_stage.spice"),
                          tmp_path, Passives(ROOT / "build" / "tables" / "passives.json"))
    assert "error" not in row
    assert row["routh"]["state"] in ("stable", "unstable")
    assert row["pz_transistor"] == {"error": "pz.sp: no poles"}
