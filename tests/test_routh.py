"""Routh-Hurwitz verdicts on polynomials with known roots, and the two_stage polynomial."""
import math

import numpy as np
import pytest
import sympy as sp

from cutline.stability import routh
from cutline.stability import smallsignal as ss


# s^3 + 2 s^2 + 3 s + K is stable for 0 < K < 6

@pytest.mark.parametrize("k, state", [
    (6 * (1 - 1e-3), "stable"), (6 * (1 + 1e-3), "unstable"),
    (6 * (1 - 1e-9), "undecided"), (6 * (1 + 1e-9), "undecided"),
    (3.0, "stable"), (-1.0, "unstable"),
])
def test_third_order_by_hand(k, state):
    assert routh.verdict([1, 2, 3, k]).state == state


def test_second_order():
    assert routh.verdict([1, 3, 2]).state == "stable"           # -1, -2
    found = routh.verdict([1, -3, 2])                           # +1, +2
    assert (found.state, found.sign_changes) == ("unstable", 2)


def test_fourth_order():
    stable = np.poly([-1, -2, complex(-0.5, math.sqrt(15) / 2), complex(-0.5, -math.sqrt(15) / 2)])
    assert routh.verdict(list(stable.real)).state == "stable"
    found = routh.verdict(list(np.poly([1, -2, -3, -4])))
    assert (found.state, found.sign_changes) == ("unstable", 1)


def test_zero_coefficient():
    # s^3 + 2 s^2 + 1 has two roots at +0.10 +- 0.67j
    found = routh.verdict([1, 2, 0, 1])
    assert (found.state, found.sign_changes) == ("unstable", 2)


def test_zero_in_the_first_column_is_undecided():
    assert routh.verdict([1, 0, 3, 1]).state == "undecided"
    assert routh.verdict([1, 1, 1, 1]).state == "undecided"     # roots on the imaginary axis


def test_garbled_coefficients_are_undecided():
    assert routh.verdict([1, math.nan, 1]).state == "undecided"
    assert routh.verdict([0, 0, 0]).state == "undecided"
    assert routh.verdict([5]).state == "undecided"


def test_scaling_keeps_si_sized_coefficients_decided():
    # the two_stage polynomial has coefficients from 1e-42 to 1e-7 before scaling
    a = ss.two_stage_coefficients(NOMINAL)
    assert min(abs(x) for x in a) < 1e-40
    assert routh.verdict(a, omega=NOMINAL["gm1"] / NOMINAL["Cc"]).state == "stable"


def test_damping_margin():
    assert routh.damping([1, 3, 2], 0.5).state == "stable"      # roots -0.5, -1.5 after the shift
    assert routh.damping([1, 3, 2], 1.2).state == "unstable"    # root +0.2 after the shift


def test_symbolic_first_column():
    a3, a2, a1, a0 = sp.symbols("a3 a2 a1 a0", positive=True)
    column = routh.first_column([a3, a2, a1, a0])
    assert sp.simplify(column[2] - (a2 * a1 - a3 * a0) / a2) == 0


# the two_stage small-signal circuit

NOMINAL = dict(gm1=146e-6, gm3=112e-6, gm6=1516e-6, g1=4.6e-6, g2=34.6e-6, C1=0.32e-12,
               C2=2.3e-12, C3=0.15e-12, Cc=0.73e-12, Rz=5208.0, Cgd6=0.05e-12,
               Cdg1=0.159e-12, Cdg6=0.134e-12)


def test_order_with_and_without_rz():
    assert len(ss.two_stage_polynomial(False)) - 1 == 3
    assert len(ss.two_stage_polynomial(True)) - 1 == 4


@pytest.mark.parametrize("change, expect", [
    ({}, "stable"), ({"Rz": 0.0}, "stable"), ({"Cc": 0.3e-12, "Rz": 0.0}, "stable"),
    ({"Cc": 0.1e-12, "Rz": 0.0, "Cdg1": 0.0}, "stable"),
    ({"Cc": 0.1e-12, "Rz": 0.0}, "unstable"), ({"Cc": 0.05e-12}, "unstable"), ({"Rz": 20e3}, "unstable"),
    ({"Cc": 1e-15, "Rz": 0.0}, "unstable"),
    ({"Cc": 0.1e-12, "C3": 1e-12, "C2": 20e-12}, "unstable"),
])
def test_verdict_agrees_with_the_roots(change, expect):
    values = NOMINAL | change
    a = ss.two_stage_coefficients(values)
    roots = np.roots(a)
    assert ("stable" if max(r.real for r in roots) < 0 else "unstable") == expect
    assert routh.verdict(a, omega=values["gm1"] / values["Cc"]).state == expect


def test_missing_parameter_fails():
    with pytest.raises(KeyError, match="gm6"):
        ss.two_stage_coefficients({k: v for k, v in NOMINAL.items() if k != "gm6"})


# the verdict band: stable left of -0.01 |p|, unstable right of +0.01 |p|, marginal between

@pytest.mark.parametrize("k, band, plain", [
    (6 * (1 - 1e-3), "marginal", "stable"), (6 * (1 + 1e-3), "marginal", "unstable"),
    (6 * (1 - 0.05), "stable", "stable"), (6 * (1 + 0.05), "unstable", "unstable"),
])
def test_band_on_the_third_order_by_hand(k, band, plain):
    assert routh.band([1, 2, 3, k]).state == band
    assert routh.verdict([1, 2, 3, k]).state == plain


def test_band_on_roots_a_decade_and_more_apart():
    # (s + 1)(s^2 + s + 1e4): the pair at Re/|p| = -0.005; with 4 s, -0.02
    assert routh.band(list(np.polymul([1, 1], [1, 1, 1e4]))).state == "marginal"
    assert routh.band(list(np.polymul([1, 1], [1, 4, 1e4]))).state == "stable"


def pair(ratio, magnitude=1.0):
    """A conjugate pair at Re/|p| = ratio."""
    root = magnitude * complex(ratio, math.sqrt(1 - ratio ** 2))
    return [root, root.conjugate()]


@pytest.mark.parametrize("ratio, state", [
    (-0.0101, "stable"), (-0.0099, "marginal"), (0.0099, "marginal"), (0.0101, "unstable"),
])
def test_band_just_past_each_edge(ratio, state):
    roots = pair(ratio, 1e3) + [-2.0, -5e4]
    assert routh.band(list(np.poly(roots).real), omega=560.0).state == state


def test_sector_polynomial_turns_the_roots():
    p = list(np.poly([-1.0] + pair(-0.3, 10.0)).real)
    theta = math.asin(0.01)
    q_roots = sorted(np.roots(routh.sector(p, 0.01)), key=lambda r: (r.real, r.imag))
    turned = sorted([r * complex(math.cos(t), math.sin(t)) for r in np.roots(p) for t in (theta, -theta)],
                    key=lambda r: (r.real, r.imag))
    assert np.allclose(q_roots, turned, rtol=1e-9)


def test_clear_pair_and_two_marginal_pairs_give_equal_routh_counts():
    # one pair right of the band beside a damped pair, and two pairs inside the band, one each
    # side of the axis: the plain and the sector test count alike (DR22), and the band tells
    # them apart by the roots
    clear = list(np.poly(pair(0.02) + pair(-0.3, 2.0)).real)
    inside = list(np.poly(pair(0.005) + pair(-0.005, 2.0)).real)
    for test in (lambda p: routh.verdict(p), lambda p: routh.verdict(routh.sector(p, 0.01))):
        assert test(clear).sign_changes == test(inside).sign_changes
    assert routh.band(clear).state == "unstable"
    assert routh.band(inside).state == "marginal"


def test_band_of_garbled_coefficients_is_undecided():
    assert routh.band([1, math.nan, 1]).state == "undecided"
    assert routh.band([0, 0, 0]).state == "undecided"
    assert routh.band([1, 1, 1, 1]).state == "undecided"      # roots on the imaginary axis
