"""The comparison's figures: runs to the first feasible trial, the least box, the trials the
Routh check stopped."""
from types import SimpleNamespace

import pytest

from cutline.search import compare, study


def told(number, value, runs, ok=True, misses=None):
    return SimpleNamespace(number=number, value=value,
                           user_attrs={"runs": runs, "reason": "" if ok else "a miss",
                                       "misses": misses or {}},
                           constraints={"dc_gain": -1.0 if ok else 2.0})


def test_runs_to_the_first_feasible_trial_count_its_whole_batch():
    trials = [told(0, 900, 21, ok=False), told(1, 800, 21, ok=False), told(2, 700, 21),
              told(3, 600, 0, ok=False), told(4, 500, 21)]
    # batches of 2: the first feasible, trial 2, is in the second batch, which ends at trial 3
    assert compare.first_feasible(trials, 2) == {"trial": 2, "runs": 63}
    assert compare.first_feasible(list(reversed(trials)), 2) == {"trial": 2, "runs": 63}
    # one trial a batch: up to trial 2 itself
    assert compare.first_feasible(trials, 1) == {"trial": 2, "runs": 63}


def test_no_feasible_trial_counts_every_run():
    trials = [told(0, 900, 21, ok=False), told(1, 800, 5, ok=False)]
    assert compare.first_feasible(trials, 8) == {"trial": None, "runs": 26}


def test_a_trial_without_its_runs_fails():
    broken = told(1, 800, 21)
    del broken.user_attrs["runs"]
    with pytest.raises(study.SearchError, match="trial 1"):
        compare.first_feasible([told(0, 900, 21), broken], 8)
    broken.user_attrs["runs"] = "21"
    with pytest.raises(study.SearchError):
        compare.summary([broken], 8)


def test_least_box_in_both_orders():
    a, b, c = told(0, 1200.0, 21), told(1, 1100.0, 21), told(2, 1000.0, 21, ok=False)
    for order in ([a, b, c], [c, b, a]):
        found = compare.summary(order, 8)
        assert (found["least_trial"], found["least_box_estimate_um2"]) == (1, 1100.0)
        assert (found["feasible"], found["complete"]) == (2, 3)


def test_routh_stopped_trials_and_their_corner():
    trials = [told(0, 9e8, 0, ok=False, misses={"routh": "Routh check unstable: ss_125: 2 root(s)"}),
              told(1, 9e8, 0, ok=False, misses={"routh": "Routh check marginal: tt_27: 2 root(s)"}),
              told(2, 9e8, 0, ok=False, misses={"model": "model: ModelError"})]
    assert compare.routh_stopped(trials) == [(0, "unstable", "ss_125"), (1, "marginal", "tt_27")]
    with pytest.raises(study.SearchError, match="trial 3"):
        compare.routh_stopped(trials + [told(3, 9e8, 0, ok=False, misses={"routh": "garbled"})])


def test_table_names_a_search_without_a_feasible_design():
    rows = [{"arm": "plain", "seed": 1, "runs_to_first_feasible": 420, "first_feasible_trial": None,
             "feasible": 0, "complete": 20, "feasible_fraction": 0.0, "least_box_estimate_um2": None,
             "least_trial": None, "runs": 420}]
    assert "| 1 | plain | none in 420 |" in compare.table(rows)


def test_table_names_phase_one_and_a_guided_arm_without_a_start():
    base = {"seed": 2, "feasible": 0, "complete": 0, "feasible_fraction": 0.0, "least_box_estimate_um2": None,
            "least_trial": None, "routh_stopped": 0, "routh_stopped_pz": {"stable": 0, "unstable": 0, "undecided": 0}}
    begun = base | {"arm": "guided", "runs_to_first_feasible": 189, "first_feasible_trial": 0, "runs": 900,
                    "feasible": 5, "complete": 40, "feasible_fraction": 0.125, "least_box_estimate_um2": 1500.0,
                    "least_trial": 7, "phase_one": {"trials": 420, "model_feasible": 24, "passed": 6,
                                                    "benched": 8, "trial": 311}}
    none = base | {"arm": "guided", "runs_to_first_feasible": 168, "first_feasible_trial": None, "runs": 168,
                   "phase_one": {"reason": "phase one: none of the 8 least box estimates passed"}}
    text = compare.table([begun, none])
    assert "| 2 | guided | 189 | 0 |" in text and "420 trials, 24 met every rule, 6 of 8 benched passed, trial 311" in text
    assert "| 2 | guided | none in 168 |" in text and "no start: phase one: none of the 8" in text
