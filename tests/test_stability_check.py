"""The Routh check of a sized design at every corner."""
from pathlib import Path
from types import SimpleNamespace

import pytest

from cutline.models import two_stage as ts
from cutline.models.common import CornerResult
from cutline.spec import load_spec
from cutline.stability import check
from cutline.tables import mismatch
from cutline.tables.lookup import Tables
from cutline.tables.passives import Passives


@pytest.fixture(scope="module")
def prediction():
    root = Path(__file__).resolve().parents[1]
    folder = root / "build" / "tables"
    spec = load_spec(root / "specs" / "two_stage.yaml")
    sizing = ts.from_netlist(root / "tests" / "cases" / "hand" / "two_stage.spice")
    return ts.predict(sizing, spec, Tables(folder), Passives(folder / "passives.json"),
                      mismatch.load(folder / "mismatch.json"))


def test_hand_design_is_stable_at_every_corner(prediction):
    verdicts = check.corners(prediction, 2e-12)
    assert set(verdicts) == {"tt_27", "tt_m40", "tt_125", "ss_m40", "ss_125", "ff_m40", "ff_125"}
    assert all(v.state == "stable" for v in verdicts.values()), verdicts


def test_damping_margin_at_tt_27(prediction):
    result = prediction.corners["tt_27"]
    # slowest closed-loop pole near -2 pi 25 MHz: 2 pi 10 MHz of damping holds, 2 pi 40 MHz not
    assert check.two_stage(result, 2e-12, sigma=6.3e7).state == "stable"
    assert check.two_stage(result, 2e-12, sigma=2.5e8).state == "unstable"


def test_tiny_cc_is_unstable(prediction):
    result = prediction.corners["tt_27"]
    small = CornerResult(result.corner, result.vcm, dict(result.figures, cc_pf=0.001, rz_kohm=0),
                         [], result.ops)
    assert check.two_stage(small, 2e-12).state == "unstable"


def test_no_operating_point_is_undecided(prediction):
    empty = CornerResult("tt_27", 0.6)
    found = check.two_stage(empty, 2e-12)
    assert (found.state, found.stable) == ("undecided", False)


def test_worst_over_corners_in_both_orders():
    from cutline.stability.routh import Verdict
    stable, unstable = Verdict("stable", "a: fine"), Verdict("unstable", "b: two roots")
    undecided = Verdict("undecided", "c: zero row")
    for order in ((stable, unstable, undecided), (undecided, unstable, stable)):
        verdicts = dict(zip("abc", order))
        assert check.worst(verdicts).state == "unstable"
        assert "b: two roots" in check.worst(verdicts).reason
    assert check.worst({"a": stable, "c": undecided}).state == "undecided"
    assert check.worst({"c": undecided, "a": stable}).state == "undecided"
    assert check.worst({"a": stable}).state == "stable"
    assert check.worst({}).state == "undecided"


def test_sizing_check_of_the_committed_design(prediction):
    assert check.sizing(prediction, 2e-12).state == "stable"
