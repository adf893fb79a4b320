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


def test_worst_with_a_marginal_corner_in_both_orders():
    stable = check.routh.Verdict("stable", "a: fine")
    marginal = check.routh.Verdict("marginal", "b: within the band")
    unstable = check.routh.Verdict("unstable", "c: growing")
    undecided = check.routh.Verdict("undecided", "d: zero row")
    assert check.worst({"a": stable, "b": marginal}).state == "marginal"
    assert check.worst({"b": marginal, "a": stable}).state == "marginal"
    assert check.worst({"b": marginal, "c": unstable}).state == "unstable"
    assert check.worst({"c": unstable, "b": marginal}).state == "unstable"
    assert check.worst({"b": marginal, "d": undecided}).state == "marginal"
    assert check.worst({"d": undecided, "b": marginal}).state == "marginal"


def test_knife_edge_cc_is_marginal_for_the_search(prediction):
    # Cc walked down to the model's edge at tt_27: the plain test still calls the loop stable,
    # the band calls it marginal, and the search's check (check.sizing) does not pass it
    result = prediction.corners["tt_27"]

    def at(cc_pf, plain=False):
        changed = CornerResult(result.corner, result.vcm, dict(result.figures, cc_pf=cc_pf), [],
                               result.ops)
        return check.two_stage(changed, 2e-12, plain=plain).state

    low, high = 0.001, 0.73
    assert at(low, plain=True) == "unstable" and at(high, plain=True) == "stable"
    for _ in range(60):
        middle = (low * high) ** 0.5
        low, high = (middle, high) if at(middle, plain=True) == "unstable" else (low, middle)
    edge = high * 1.0001
    assert at(edge, plain=True) == "stable"
    assert at(edge) == "marginal"
    one = SimpleNamespace(sizing=prediction.sizing, corners={"tt_27": CornerResult(
        result.corner, result.vcm, dict(result.figures, cc_pf=edge), [], result.ops)})
    assert check.sizing(one, 2e-12).state == "marginal"


def test_every_overlap_stands_whole_on_its_nodes():
    # each device part a distinct power of two, so each sum names its parts
    parts = ("cgg", "cgsol", "cgd", "cgdol", "cdd", "cjd", "cdg", "cgs", "cgb")
    devices = [f"XM{k}" for k in range(1, 8)]
    weight = {(d, p): 2.0 ** (len(parts) * i + j) for i, d in enumerate(devices) for j, p in enumerate(parts)}

    def cap(device, *names):
        return sum(weight[(device, n)] for n in names)

    v = check.two_stage_nodes(cap, lambda d: 1e-4, lambda d: 1e-6, 0.0, 1e-12, 0.0)
    assert v["C1"] == cap("XM6", "cgg", "cgsol") - cap("XM6", "cgd") + cap("XM2", "cdd", "cjd", "cgdol") \
        + cap("XM4", "cdd", "cjd", "cgdol")
    assert v["C2"] == cap("XM6", "cdd", "cjd") + cap("XM7", "cdd", "cjd", "cgdol") \
        + 0.5 * cap("XM1", "cgs", "cgsol") + cap("XM1", "cgd", "cgdol", "cgb")
    assert v["C3"] == cap("XM3", "cgg", "cgsol", "cgdol") + cap("XM4", "cgg", "cgsol", "cgdol") \
        + cap("XM1", "cdd", "cjd", "cgdol") + cap("XM3", "cdd", "cjd")

    # a PMOS pair in its own well on tail: the gate's charge to the body follows the source
    tied = check.two_stage_nodes(cap, lambda d: 1e-4, lambda d: 1e-6, 0.0, 1e-12, 0.0, body_on_source=True)
    assert tied["C2"] == cap("XM6", "cdd", "cjd") + cap("XM7", "cdd", "cjd", "cgdol") \
        + 0.5 * cap("XM1", "cgs", "cgsol", "cgb") + cap("XM1", "cgd", "cgdol")
