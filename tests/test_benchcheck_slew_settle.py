"""The slew and settle benches on the committed blocks against their second figures."""

import math
from pathlib import Path

import numpy as np
import pytest

from cutline.benchcheck import slew_settle as check
from cutline.stability.pz import PoleError

ROOT = Path(__file__).resolve().parents[1]

# The rate in the 0.95 window lies between these fractions of the slew limit. Up to 0.05 of the
# tail current flows on the other side in the window, so the net current is 0.9 to 1.0 of it.
LIMIT_RANGE = (0.8, 1.05)


@pytest.fixture(scope="module")
def rows(tmp_path_factory):
    found = check.checks(ROOT, tmp_path_factory.mktemp("slew_settle"))
    for row in found:
        print(row)
    return {row["kind"]: row for row in found}


def test_rows_name_their_figures(rows):
    kinds = ("slew_rise", "slew_fall", "slew_model")
    assert sorted(rows) == sorted(["settle", *kinds, *(f"{k}:{cell}" for k in kinds for cell in check.OTHER_CELLS)])
    assert [rows[k]["figure"] for k in ("slew_rise", "slew_fall", "settle")] == ["sr_rise_vus", "sr_fall_vus", "ts_ns"]
    for row in rows.values():
        assert row["corner"] == "tt_27"
        if row["kind"] == "settle":
            continue
        assert row["ratio"] == pytest.approx(row["bench"] / row["second"])
        assert math.isfinite(row["ratio"]) and row["ratio"] > 0


@pytest.mark.xfail(strict=True, reason=(
    "listed miss (tests:settle_poles): on the committed two_stage at tt_27 ngspice's zero search gives "
    "up and the nodal matrix's poles and zeros miss the linearised deck's ac points by 2.07 %, over "
    "the 1 % the fallback takes, so the settle row has no second figure"))
def test_the_settle_row_has_its_second_figure(rows):
    settle = rows["settle"]
    assert math.isfinite(settle["ratio"]) and settle["ratio"] == pytest.approx(settle["bench"] / settle["second"]), \
        settle["how"]


@pytest.mark.xfail(strict=True, reason=(
    "listed miss (tests:settle_doublet): 1.16 at tt_27 on the design sized from nothing (1.00 on "
    "the design before it), whose slowest pole and a zero lay 0.5 % apart, so its 0.1 % settling hung "
    "on a gap the nodal matrix's zeros gave only to 0.84 %; on the committed design the row has no "
    "second figure (tests:settle_poles), and NaN is not in range"))
def test_settling_agrees_with_the_poles_and_zeros(rows):
    assert 0.9 < rows["settle"]["ratio"] < 1.1


SLEW_SWING = pytest.mark.xfail(strict=True, reason=(
    "listed miss (model:two_stage:slew_swing): on the committed two_stage the rising edge reads 0.76 of "
    "I5/Cc at tt_27 (18.21 against 23.97 V/us), because Cc takes only part of the switched current"))


@pytest.mark.parametrize("kind", [pytest.param("slew_rise", marks=SLEW_SWING), "slew_fall"])
def test_slew_lies_under_the_slew_limit(rows, kind):
    # the rising edge is bounded by I5/Cc, the falling one by the smaller of I5/Cc and I7/(CL + Cc)
    assert rows[kind]["window_ns"] > 0
    assert LIMIT_RANGE[0] < rows[kind]["ratio"] < LIMIT_RANGE[1], kind


@pytest.mark.xfail(strict=True, reason=(
    "listed miss (tests:slew_edges): on the committed two_stage at tt_27 I7/(CL + Cc) is 23.95 V/us at "
    "slew_lo_v and 26.98 V/us at slew_hi_v against I5/Cc of 23.97 V/us, so M7 can sink I5 (1 + CL/Cc) "
    "and both edges are bounded by I5/Cc; the rising edge (0.76 of I5/Cc) lies as near the formula it "
    "must not follow, and a swapped edge reads alike; buf_5p below tells its edges apart"))
def test_each_edge_matches_its_own_formula(rows):
    for kind in ("slew_rise", "slew_fall"):
        assert rows[kind]["nearer"] == "own", kind
        assert 0.6 < rows[kind]["ratio"] < 1.6, kind
    assert abs(math.log(rows["slew_fall"]["second"] / rows["slew_rise"]["other"])) > math.log(1.2)


def test_buf_5p_tells_the_edges_apart(rows):
    # buf_5p's M7 cannot sink I5 (1 + CL/Cc) into 5 pF, so it falls at I7/(CL + Cc), 0.75 of I5/Cc
    rise, fall = rows["slew_rise:buf_5p"], rows["slew_fall:buf_5p"]
    assert fall["second"] < 0.8 * rise["second"]
    assert rise["nearer"] == fall["nearer"] == "own"
    assert 0.85 < rise["ratio"] < 1.05 and 0.85 < fall["ratio"] < 1.05
    swapped = check.slew_rows({"sr_rise_vus": fall["bench"], "sr_fall_vus": rise["bench"]},
                              {"lo_i5_a": 1, "lo_i7_a": 1, "hi_i5_a": 1, "hi_i7_a": 1, "cc_f": 1, "cl_f": 1} |
                              rows_point(rise, fall), "tt_27")
    assert [row["nearer"] for row in swapped] == ["other", "other"]


def rows_point(rise, fall):
    """An operating point with the two formulas of the rows, I5/Cc and I7/(CL + Cc), at both ends."""
    cc, cl = 1e-12, 1e-12
    i5, i7 = rise["second"] * 1e6 * cc, fall["second"] * 1e6 * (cl + cc)
    return {"lo_i5_a": i5, "lo_i7_a": i7, "hi_i5_a": i5, "hi_i7_a": i7, "cc_f": cc, "cl_f": cl}


@pytest.mark.parametrize("kind", [pytest.param("slew_model", id="two_stage", marks=SLEW_SWING),
                                  pytest.param("slew_model:buf_5p", id="buf_5p")])
def test_sr_vus_near_the_models_slew_limit(rows, kind):
    assert 0.8 < rows[kind]["ratio"] < 1.25, kind


@pytest.mark.xfail(strict=True, reason=(
    "listed miss (model:two_stage:slew_swing): on amp_lp the model's min(I5/Cc, I7/(CL + Cc)) reads "
    "7.52 V/us at tt_27 where the bench reads 4.58 V/us in its 0.95 window (0.61); its rising edge "
    "reads 0.61 of I5/Cc"))
def test_amp_lp_sr_vus_near_the_models_slew_limit(rows):
    assert 0.8 < rows["slew_model:amp_lp"]["ratio"] < 1.25


@pytest.mark.xfail(strict=True, reason=(
    "listed miss (tests:slew_large_fall): the slew bench's 0.3 to 0.9 V output step is this case's "
    "large step; on the committed two_stage at tt_27 the rising edge reads 0.76 of I5/Cc (under the "
    "0.8 this case holds) and the falling edge 0.91 of I7/(CL + Cc) (over its 0.75), because M7's "
    "limit lies only 1.13 times above I5/Cc"))
def test_a_large_step_slews_at_i5_over_cc(rows):
    # Both edges slew at I5/Cc, and the falling edge stays well under I7/(CL + Cc).
    rise, fall = rows["slew_rise"], rows["slew_fall"]
    i7 = max(fall["second"], fall["other"])
    assert 0.8 < rise["ratio"] < 1.05
    assert 0.8 < fall["bench"] / min(fall["second"], fall["other"]) < 1.05
    assert fall["bench"] / i7 < 0.75


# slew helpers

def test_slew_limits():
    assert check.slew_limits_vus(10e-6, 60e-6, 1e-12, 2e-12) == pytest.approx((10.0, 20.0))


@pytest.mark.parametrize("bad", [0.0, -1e-12, math.nan, math.inf, "1p", None, True])
def test_slew_limits_refuse_garbled_values(bad):
    with pytest.raises(ValueError):
        check.slew_limits_vus(10e-6, 60e-6, bad, 2e-12)


def point(i5=10e-6, i7=60e-6):
    # I5/Cc = 10 V/us and I7/(CL + Cc) = 20 V/us at both ends of the step, 5 V/us with i7=15e-6
    return {"lo_i5_a": i5, "lo_i7_a": i7, "hi_i5_a": i5, "hi_i7_a": i7, "cc_f": 1e-12, "cl_f": 2e-12}


@pytest.mark.parametrize("rise, fall, nearer", [(9.0, 4.5, "own"), (4.5, 9.0, "other")])
def test_slew_rows_tell_the_edges_apart(rise, fall, nearer):
    # M7 limits the falling edge at 5 V/us
    found = {r["kind"]: r for r in check.slew_rows({"sr_rise_vus": rise, "sr_fall_vus": fall},
                                                   point(i7=15e-6), "tt_27")}
    assert found["slew_rise"]["second"] == pytest.approx(10.0) and found["slew_rise"]["other"] == pytest.approx(5.0)
    assert found["slew_fall"]["second"] == pytest.approx(5.0) and found["slew_fall"]["other"] == pytest.approx(10.0)
    assert found["slew_rise"]["ratio"] == pytest.approx(rise / 10) and found["slew_fall"]["ratio"] == pytest.approx(fall / 5)
    assert found["slew_rise"]["nearer"] == found["slew_fall"]["nearer"] == nearer


@pytest.mark.parametrize("i7, fall_own", [(60e-6, 10.0), (15e-6, 5.0), (30.3e-6, 10.0), (29.7e-6, 9.9)])
def test_the_falling_edge_takes_the_smaller_limit(i7, fall_own):
    # I7/(CL + Cc) passes I5/Cc at I7 = 30 uA
    found = {r["kind"]: r for r in check.slew_rows({"sr_rise_vus": 9.0, "sr_fall_vus": 9.0}, point(i7=i7), "tt_27")}
    assert found["slew_fall"]["second"] == pytest.approx(fall_own)
    assert found["slew_rise"]["second"] == pytest.approx(10.0)


@pytest.mark.parametrize("bench, own, other, expected", [(11, 10, 20, "own"), (11, 20, 10, "other"),
                                                         (14.5, 10, 20, "other"), (14.5, 20, 10, "own")])
def test_nearer_by_ratio(bench, own, other, expected):
    # 14.5 lies over sqrt(10 x 20), nearer 20 by ratio, where a difference would place it nearer 10
    assert check.nearer(bench, own, other) == expected


@pytest.mark.parametrize("bench, where", [({"sr_rise_vus": 9.0}, point()),
                                          ({"sr_rise_vus": 9.0, "sr_fall_vus": math.nan}, point()),
                                          ({"sr_rise_vus": -9.0, "sr_fall_vus": 9.0}, point()),
                                          ({"sr_rise_vus": 9.0, "sr_fall_vus": 9.0}, point(i7=0.0)),
                                          ({"sr_rise_vus": 9.0, "sr_fall_vus": 9.0},
                                           {k: v for k, v in point().items() if k != "cc_f"})])
def test_slew_rows_refuse_missing_or_garbled_figures(bench, where):
    with pytest.raises(ValueError):
        check.slew_rows(bench, where, "tt_27")


# settling helpers

def test_first_order_settles_in_tau_ln_1000():
    assert check.settling_time([-1 / 10e-9]) == pytest.approx(10e-9 * math.log(1000), rel=1e-6)


def test_second_order_settling_against_its_closed_form():
    zeta, wn = 0.5, 2 * math.pi * 10e6
    wd = wn * math.sqrt(1 - zeta ** 2)
    t = np.linspace(0, 1e-6, 2_000_001)
    error = np.exp(-zeta * wn * t) * np.abs(np.cos(wd * t) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * t))
    hand = t[np.nonzero(error > 1e-3)[0][-1]]
    poles = [complex(-zeta * wn, wd), complex(-zeta * wn, -wd)]
    assert check.settling_time(poles) == pytest.approx(hand, abs=1e-12)


@pytest.mark.parametrize("poles", [[-1e7, -1e8], [-1e8, -1e7]])
def test_a_doublet_settles_on_its_residue_in_either_order(poles):
    # The zero 1 % above the slow pole leaves it a residue of (1 - 1/1.01)/0.9, near 0.011, so
    # the slow pole ends the settling at ln(1000 x 0.011)/1e7 s, not at ln(1000)/1e7 s.
    zero = -1.01e7
    terms = check.step_terms(poles, [zero])
    slow = terms[poles.index(-1e7)]
    assert abs(slow) == pytest.approx((1 - 1 / 1.01) / 0.9, rel=1e-9)
    found = check.settling_time(poles, [zero])
    assert found == pytest.approx(math.log(1000 * abs(slow)) / 1e7, rel=1e-3)
    assert found < math.log(1000) / 1e7 / 2


@pytest.mark.parametrize("poles, zeros", [([], []), ([1e6], []), ([-1e6, complex(0, 1e6), complex(0, -1e6)], []),
                                          ([math.nan], []), ([-1e6], [0.0]), ([-1e6, -1e6], []),
                                          ([complex(-1e6, 1e6)], []), ([-1e6], [math.inf])])
def test_settling_refuses_a_garbled_list(poles, zeros):
    with pytest.raises(ValueError):
        check.settling_time(poles, zeros)


def test_read_zeros():
    text = "pole(1) = -1.0e+07,0.0\nzero(1) = -2.0e+07,0.0e+00\nzero(2) = 3.0e+08,-4.0e+08\n"
    assert check.read_zeros(text) == [complex(-2e7, 0), complex(3e8, -4e8)]


@pytest.mark.parametrize("text", ["pole(1) = -1e7,0\n", "zero(1) = -2e7\n", "zero(1) = -2e7,abc\n",
                                  "zero(1) = -2e7,0\nzero(1) = -3e7,0\n", "zero(2) = -2e7,0\n",
                                  "zero(1) = nan,0\n",
                                  "zero(1) = -2e7,0\nError: Pole-zero iteration limit reached; giving up\n"])
def test_read_zeros_refuses_garbled_text(text):
    with pytest.raises(PoleError):
        check.read_zeros(text)


def test_zeros_deck_needs_its_one_pz_line():
    text = "* linear\n.control\npz inp 0 out 0 vol pol\nprint all\n.endc\n"
    assert "pz inp 0 out 0 vol pz\n" in check.zeros_deck(text)
    with pytest.raises(check.NgspiceError):
        check.zeros_deck(text.replace("vol pol", "cur pol"))
    with pytest.raises(check.NgspiceError):
        check.zeros_deck(text + "pz inp 0 out 0 vol pol\n")


# a zero list checked against the deck's ac points

def deck_of(poles, zeros, scale=1.0):
    from cutline.benchcheck.slew_settle import AC_HZ, transfer
    h = scale * transfer(poles, zeros, AC_HZ)
    return {f"ac_{part}_{k}": v.real if part == "re" else v.imag for k, v in enumerate(h) for part in ("re", "im")}


POLES = [-8e7, -2.1e8 + 3.7e8j, -2.1e8 - 3.7e8j, -7.6e8]
ZEROS = [-3.4e8, 9e8 + 1.7e9j, 9e8 - 1.7e9j]


def test_the_full_zero_list_meets_the_deck_and_a_short_one_does_not():
    from cutline.benchcheck.slew_settle import response_mismatch
    deck = deck_of(POLES, ZEROS, scale=0.999)
    assert response_mismatch(POLES, ZEROS, deck) < 1e-12
    assert response_mismatch(POLES, ZEROS[:1], deck) > 0.01
    assert response_mismatch(POLES, ZEROS[1:], deck) > 0.01


@pytest.mark.parametrize("error, over", [(0.009, False), (0.011, True)])
def test_an_ac_point_just_either_side_of_the_tolerance(error, over):
    from cutline.benchcheck.slew_settle import response_mismatch
    from cutline.stability.study import RESPONSE_TOLERANCE
    deck = deck_of(POLES, ZEROS)
    deck["ac_re_3"] += error * abs(complex(deck["ac_re_3"], deck["ac_im_3"]))
    assert (response_mismatch(POLES, ZEROS, deck) > RESPONSE_TOLERANCE) == over


def test_a_missing_or_zero_ac_point_fails():
    from cutline.benchcheck.slew_settle import response_mismatch
    from cutline.stability.pz import PoleError
    deck = deck_of(POLES, ZEROS)
    with pytest.raises(PoleError, match="no ac point"):
        response_mismatch(POLES, ZEROS, {k: v for k, v in deck.items() if k != "ac_im_4"})
    with pytest.raises(PoleError, match="zero"):
        response_mismatch(POLES, ZEROS, deck | {"ac_re_2": 0.0, "ac_im_2": 0.0})
