"""The study on two transistor-level points, and its bookkeeping against signoff/pending."""
from pathlib import Path

import pytest

from cutline.conditions import DesignFiles
from cutline.stability import study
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


def row(name, agreement):
    return {"name": name, "agreement": agreement}


def test_pending_must_list_exactly_the_points_that_do_not_agree():
    rows = [row("a", "agree"), row("b", "disagree"), row("c", "undecided")]
    listed = "stability:pz_agreement:b  disagree\nstability:pz_agreement:c  undecided\n"
    assert study.check_pending(rows, listed) == []
    assert len(study.check_pending(rows, "stability:pz_agreement:b  disagree\n")) == 1
    stale = listed + "stability:pz_agreement:a  disagree\n"
    assert len(study.check_pending(rows, stale)) == 1
    assert len(study.check_pending(rows, "")) == 2
