"""Pole lists, the verdict read from them, the step verdict and the study's bookkeeping."""
import math

import pytest

from cutline.stability import pz, study

UGF = 30e6
LIMIT = 10 * 2 * math.pi * UGF


def listing(*poles):
    return "\n".join(f"pole({k}) = {p.real:.6e},{p.imag:.6e}" for k, p in enumerate(poles, 1))


# reading

def test_reads_a_complete_list():
    found = pz.read_poles(listing(-1e8, complex(-2e8, 4e8), complex(-2e8, -4e8)))
    assert found.count == 3 and not found.partial
    assert found.poles[1] == complex(-2e8, 4e8)


@pytest.mark.parametrize("text", [
    "",
    "Note: Simulation executed from .control section",
    "pole(1) = -1.0e8",
    "pole(1) = -1.0e8,0.0\npole(1) = -2.0e8,0.0",
    "pole(1) = -1.0e8,0.0\npole(3) = -2.0e8,0.0",
    "pole(1) = nan,0.0",
    "pole(1) = -1.0e8,abc",
])
def test_garbled_or_empty_list_fails(text):
    with pytest.raises(pz.PoleError):
        pz.read_poles(text)


def test_iteration_limit_makes_the_list_partial():
    text = "Warning: Pole-zero iteration limit reached; giving up after 448 trials\n" + listing(-1e8)
    found = pz.read_poles(text)
    assert found.partial
    assert pz.verdict(found, UGF).state == "undecided"


def test_complex_pole_without_its_conjugate_is_partial():
    found = pz.read_poles(listing(-1e8, complex(-3.98e7, 1e8)))
    assert found.partial


# verdict

def test_stable_and_unstable_lists():
    assert pz.verdict(pz.Poles([-1e8, complex(-5e7, 4e8), complex(-5e7, -4e8)]), UGF).state == "stable"
    unstable = pz.Poles([-1e8, complex(5e7, 4e8), complex(5e7, -4e8)])
    assert pz.verdict(unstable, UGF).state == "unstable"


@pytest.mark.parametrize("order", [1, -1])
def test_growth_threshold_just_either_side(order):
    size = 4e8
    below = complex(0.9e-6 * size, size)
    above = complex(1.1e-6 * size, size)
    poles = [below, below.conjugate(), above, above.conjugate()][::order]
    assert pz.verdict(pz.Poles(poles), UGF).state == "unstable"
    assert pz.verdict(pz.Poles([below, below.conjugate()]), UGF).state == "stable"


def test_only_dominant_poles_count():
    fast_growing = complex(1e8, 1e12)
    found = pz.Poles([-1e8, fast_growing, fast_growing.conjugate()])
    assert pz.verdict(found, UGF).state == "stable"
    # the same pole just under the limit counts
    near = complex(1e-4 * LIMIT, 0.99 * LIMIT)
    assert pz.verdict(pz.Poles([-1e8, near, near.conjugate()]), UGF).state == "unstable"


@pytest.mark.parametrize("ugf", [0.0, math.nan, -1.0])
def test_no_ugf_is_undecided(ugf):
    assert pz.verdict(pz.Poles([-1e8]), ugf).state == "undecided"


def test_no_dominant_pole_is_undecided():
    assert pz.verdict(pz.Poles([complex(-1e12, 0)]), UGF).state == "undecided"


# transient

@pytest.mark.parametrize("early, late, state", [
    (1.2e-3, 0.0, "stable"),
    (1.2e-3, 0.59e-3, "stable"),
    (1.2e-3, 0.61e-3, "undecided"),
    (1.2e-3, 1.33e-3, "unstable"),
    (0.835, 0.835, "unstable"),           # an oscillation at full swing from the start
    (math.nan, 0.0, "undecided"),
    (-1.0, 0.0, "undecided"),
])
def test_step_verdict(early, late, state):
    assert study.step_verdict(early, late).state == state


# bookkeeping

@pytest.mark.parametrize("pole_state, step_state, verdict", [
    ("stable", "stable", "stable"),
    ("unstable", "unstable", "unstable"),
    ("stable", "unstable", "undecided"),
    ("unstable", "stable", "undecided"),
    ("undecided", "stable", "undecided"),
    ("stable", "undecided", "undecided"),
])
def test_transient_that_contradicts_pz_is_undecided(pole_state, step_state, verdict):
    assert study.combined(pole_state, step_state) == verdict


def test_agreement():
    assert study.agreement("stable", "stable") == "agree"
    assert study.agreement("stable", "unstable") == "disagree"
    assert study.agreement("unstable", "stable") == "disagree"
    assert study.agreement("undecided", "stable") == "undecided"
    assert study.agreement("stable", "undecided") == "undecided"


def test_response_mismatch_reads_every_point():
    real = {f"ac_{part}_{k}": 1.0 for part in ("re", "im") for k in range(5)}
    linear = dict(real, ac_re_3=1.02)
    assert pz.response_mismatch(real, linear) == pytest.approx(0.02 / math.sqrt(2))
    del linear["ac_im_4"]
    with pytest.raises(pz.PoleError):
        pz.response_mismatch(real, linear)
