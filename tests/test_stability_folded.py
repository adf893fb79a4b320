"""The folded_cascode small-signal circuit and its Routh check."""
import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest
import sympy as sp

from cutline.models import folded_cascode as fc
from cutline.models.common import Conditions, CornerResult, loop_figures
from cutline.spec import load_spec
from cutline.stability import check, routh
from cutline.stability import smallsignal as ss
from cutline.tables import mismatch
from cutline.tables.lookup import Tables
from cutline.tables.passives import Passives

ROOT = Path(__file__).resolve().parents[1]
VARS = ROOT / "tests" / "cases" / "vars" / "folded_cascode.yaml"

# the committed sizing at tt_27, rounded
TYPICAL = dict(gm1=784e-6, gm5=270e-6, gds5=1.6e-6, gm7=286e-6, gds7=9.1e-6, gm9=75e-6,
               gf=43e-6, gs=7.4e-6, Cf=0.33e-12, Cd1=0.081e-12, Cs=0.29e-12, Cout=2.33e-12)

# A light load (0.2 pF on 0.3 pF of parasitics) puts gm1 / Cout near 250 MHz, past folding
# and cascode-source nodes made three times slower: two roots near +7 MHz +- j81 MHz.
UNSTABLE = TYPICAL | dict(Cout=0.5e-12, Cf=1e-12, Cs=1e-12)


@pytest.fixture(scope="module")
def prediction():
    folder = ROOT / "build" / "tables"
    spec = load_spec(ROOT / "specs" / "folded_cascode.yaml")
    tables, passives = Tables(folder), Passives(folder / "passives.json")
    tt = next(c for c in spec.corners if c.name == "tt_27")
    sizing = fc.size(fc.read(VARS), tables, passives, Conditions.from_spec(spec), tt)
    return fc.predict(sizing, spec, tables, passives, mismatch.load(folder / "mismatch.json"))


def by_roots(coefficients) -> str:
    return "stable" if max(r.real for r in np.roots(coefficients)) < 0 else "unstable"


def by_routh(values) -> routh.Verdict:
    return routh.verdict(ss.folded_cascode_coefficients(values), values["gm1"] / values["Cout"])


# polynomial

def test_sixth_order_with_positive_coefficients():
    coefficients = ss.folded_cascode_polynomial()
    assert len(coefficients) - 1 == 6
    assert all(c > 0 for c in ss.folded_cascode_coefficients(TYPICAL))
    # every term is positive, so positive values can never make a coefficient negative
    terms = [x for c in coefficients for x in sp.expand(c).as_coefficients_dict().values()]
    assert all(x > 0 for x in terms)


def test_missing_parameter_fails():
    with pytest.raises(KeyError, match="gm9"):
        ss.folded_cascode_coefficients({k: v for k, v in TYPICAL.items() if k != "gm9"})


# verdicts on value sets

@pytest.mark.parametrize("change, expect", [
    ({}, "stable"),
    ({"Cd1": 5e-12}, "stable"),                         # slow mirror: a doublet, no more
    ({"Cout": 0.5e-12}, "stable"),
    ({"Cf": 1e-12, "Cs": 1e-12}, "stable"),
    ({"Cout": 0.5e-12, "Cf": 1e-12, "Cs": 1e-12}, "unstable"),
    ({"Cout": 0.33e-12, "Cf": 1e-12, "Cs": 1e-12}, "unstable"),
])
def test_verdict_agrees_with_the_roots(change, expect):
    values = TYPICAL | change
    assert by_roots(ss.folded_cascode_coefficients(values)) == expect
    assert by_routh(values).state == expect


@pytest.mark.parametrize("order", [(TYPICAL, UNSTABLE), (UNSTABLE, TYPICAL)])
def test_verdict_does_not_depend_on_the_order(order):
    found = [by_routh(values).state for values in order]
    assert found == [by_roots(ss.folded_cascode_coefficients(values)) for values in order]
    assert sorted(found) == ["stable", "unstable"]


def test_unstable_set_has_two_right_half_plane_roots():
    roots = np.roots(ss.folded_cascode_coefficients(UNSTABLE))
    right = [r for r in roots if r.real > 0]
    assert by_routh(UNSTABLE).sign_changes == len(right) == 2
    assert right[0].real / (2 * math.pi) == pytest.approx(6.9e6, rel=0.05)


def test_garbled_values_are_undecided():
    for value in (math.nan, 0.0):
        assert by_routh(TYPICAL | {"Cd1": value}).state == "undecided"


# the committed sizing

def test_committed_sizing_is_stable_at_every_corner(prediction):
    verdicts = check.corners(prediction, 2e-12)
    assert set(verdicts) == {"tt_27", "tt_m40", "tt_125", "ss_m40", "ss_125", "ff_m40", "ff_125"}
    assert all(v.state == "stable" for v in verdicts.values()), verdicts


def test_loop_gain_agrees_with_the_model(prediction):
    # the UGF comes out 4.1 to 5.6 % high, the DC gain within 0.03 dB
    for result in prediction.corners.values():
        values = check.folded_cascode_values(result, 2e-12)
        ours = loop_figures(fc.FREQ, ss.folded_cascode_loop_gain(values, fc.FREQ))
        assert ours["ugf_mhz"] == pytest.approx(result.figures["ugf_mhz"], rel=0.10)
        assert ours["dc_gain_db"] == pytest.approx(result.figures["dc_gain_db"], abs=0.5)


def test_bad_operating_point_is_undecided(prediction):
    result = prediction.corners["tt_27"]
    found = check.folded_cascode(result, -1e-9)
    assert (found.state, found.reason) == ("undecided", "tt_27: Cout not positive")

    ops = dict(result.ops)
    op = ops["XM9"]
    ops["XM9"] = dataclasses.replace(op, point=dataclasses.replace(op.point, gm_id=math.nan))
    garbled = CornerResult(result.corner, result.vcm, result.figures, [], ops)
    found = check.folded_cascode(garbled, 2e-12)
    assert (found.state, found.reason) == ("undecided", "tt_27: gm9 not positive")

    found = check.folded_cascode(CornerResult("tt_27", 0.6), 2e-12)
    assert (found.state, found.stable) == ("undecided", False)
