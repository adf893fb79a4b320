"""Phase one: the held rules, the value Optuna minimises, the benched pick and the stored pick."""
import dataclasses
import json
import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest

from cutline.search import phase_one
from cutline.search.rules import MISSING_BANDS, SearchError, Trial, rules
from cutline.spec import SpecError, load_spec

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def spec():
    return load_spec(ROOT / "specs" / "two_stage.yaml")


def with_phase_one(spec, **change):
    return dataclasses.replace(spec, search=dataclasses.replace(
        spec.search, phase_one=dataclasses.replace(spec.search.phase_one, **change)))


# the rules held

def test_the_hold_moves_phase_and_gain_margin_only(spec):
    spec = with_phase_one(spec, hold={"phase_margin": 2.0, "gain_margin": 0.5})
    plain = {r.row: r for r in rules(spec)}
    held = {r.row: r for r in phase_one.held(spec)}
    assert held["phase_margin"].bound() == plain["phase_margin"].bound() + 2.0
    assert held["phase_margin"].bound(crossing=True) == plain["phase_margin"].bound(crossing=True) + 2.0
    assert held["gain_margin"].bound() == plain["gain_margin"].bound() + 0.5
    for name in ("dc_gain", "ugf", "supply_current", "headroom"):
        assert held[name] == plain[name]
    assert held["offset_3sigma"].crossing_guard is None


def test_a_figure_just_inside_the_hold_misses(spec):
    spec = with_phase_one(spec, hold={"phase_margin": 2.0})
    row = next(r for r in phase_one.held(spec) if r.row == "phase_margin")
    assert row.margin(60.01) > 0 and row.margin(59.99) < 0     # 55 + 3 + 2


# the value Optuna minimises

def scored(constraints, box=2000.0, reason=""):
    trial = Trial(0, {}, constraints=constraints, objective=box)
    trial.reason = reason
    return trial


def test_a_miss_just_past_a_rule_sorts_over_every_design_that_meets_all():
    missed = scored({"ugf": 0.001, "stability": 0.0}, box=500.0)
    met = scored({"ugf": -3.0, "stability": 0.0}, box=2900.0)
    assert phase_one.value(missed) > 0 > phase_one.value(met)


@pytest.mark.parametrize("order", [(1500.0, 2500.0), (2500.0, 1500.0)])
def test_the_smaller_box_sorts_first_in_both_orders(order):
    first, second = (phase_one.value(scored({"ugf": -1.0, "stability": 0.0}, box=b)) for b in order)
    assert (first < second) == (order[0] < order[1])


@pytest.mark.parametrize("order", [(0.5, 2.0), (2.0, 0.5)])
def test_the_summed_misses_in_both_orders(order):
    first, second = (phase_one.value(scored({"ugf": m, "dc_gain": m, "stability": 0.0})) for m in order)
    assert first == 2 * order[0] and second == 2 * order[1]


def test_crossings_left_unpredicted_count_as_a_miss(spec):
    crossings = {"ff_wcs_m40", "fs_wcs_m40"}
    trial = scored({"ugf": 0.5, "stability": 0.0})
    trial.prediction = SimpleNamespace(corners={"tt_27": None})
    assert phase_one.value(trial, crossings) == 0.5 + MISSING_BANDS
    trial.prediction = SimpleNamespace(corners={"tt_27": None, "ff_wcs_m40": None, "fs_wcs_m40": None})
    assert phase_one.value(trial, crossings) == 0.5


def test_a_failed_routh_check_or_a_model_error_is_never_a_start():
    assert phase_one.value(scored({"ugf": -1.0, "stability": 1.0})) >= MISSING_BANDS
    assert phase_one.value(scored({"ugf": -1.0, "stability": 0.0}, reason="model: RangeError")) >= MISSING_BANDS
    assert phase_one.value(scored({})) >= MISSING_BANDS


# the eight benched and the pick

def frozen(number, value, box):
    return SimpleNamespace(number=number, value=value, params={"x": float(number)},
                           user_attrs={"box_estimate_um2": box, "misses": {}})


def benched(passing):
    def bench(inputs, frozens, jobs, folder):
        out = []
        for f in frozens:
            trial = Trial(f.number, dict(f.params), everywhere=True, runs=105)
            if f.number not in passing:
                trial.infeasible(f"phase_margin 56 at ff_wcs_m40 misses 57.5 (trial {f.number})", "phase_margin")
                trial.constraints = {"phase_margin": 0.6 if f.number == 3 else 2.0}
            out.append(trial)
        return out, 105 * len(out)
    return bench


def inputs_in(tmp_path, spec):
    folder = tmp_path / "two_stage-p1-t4000-x"
    folder.mkdir()
    return SimpleNamespace(out=folder, spec=spec)


@pytest.mark.parametrize("boxes", [(1800.0, 1600.0, 1700.0), (1600.0, 1800.0, 1700.0)])
def test_the_least_box_that_passes_is_picked_in_both_orders(tmp_path, spec, monkeypatch, boxes):
    feasible = sorted((frozen(n, b / 1e6 - 1, b) for n, b in zip((1, 2, 3), boxes)), key=lambda f: f.value)
    monkeypatch.setattr(phase_one, "run", lambda *a, **k: {"study": None, "feasible": feasible, "trials": 50})
    monkeypatch.setattr(phase_one, "bench", benched(passing={1, 2}))
    inputs = inputs_in(tmp_path, spec)
    pick = phase_one.start(inputs, inputs.out.name, 1, log=lambda line: None)
    want = 1 if boxes[0] < boxes[1] else 2
    assert pick["trial"] == want and pick["variables"] == {"x": float(want)}
    assert pick["bench_runs"] == 315 and [e["passed"] for e in pick["benched"]].count(True) == 2
    assert phase_one.read_pick(inputs.out) == pick


def test_none_passing_stops_with_the_closest(tmp_path, spec, monkeypatch):
    feasible = [frozen(n, -0.9, 1000.0 + n) for n in (1, 2, 3)]
    monkeypatch.setattr(phase_one, "run", lambda *a, **k: {"study": None, "feasible": feasible, "trials": 50})
    monkeypatch.setattr(phase_one, "bench", benched(passing=set()))
    inputs = inputs_in(tmp_path, spec)
    with pytest.raises(SearchError, match=r"none of the 3 least box estimates(.|\n)*closest trial 3"):
        phase_one.start(inputs, inputs.out.name, 1, log=lambda line: None)
    assert not (inputs.out / phase_one.PICK).exists()
    assert "closest trial 3" in (inputs.out / phase_one.NO_START).read_text()


def test_a_phase_one_that_finds_nothing_stops_with_its_closest_trial(tmp_path, spec, monkeypatch):
    told = [SimpleNamespace(number=n, value=v, user_attrs={"misses": {"ugf": f"ugf short in trial {n}"}})
            for n, v in ((0, 7.5), (1, 5.6), (2, 9.0))]
    monkeypatch.setattr(phase_one, "run", lambda *a, **k: {"study": None, "feasible": [], "trials": 3})
    monkeypatch.setattr(phase_one.study, "complete", lambda study: told)
    inputs = inputs_in(tmp_path, spec)
    with pytest.raises(SearchError, match=r"no design met every rule(.|\n)*closest trial 1 (.|\n)*ugf short in trial 1"):
        phase_one.start(inputs, inputs.out.name, 1, log=lambda line: None)


# the stored pick

def stored(folder, **change):
    data = {"study": folder.name, "trial": 5, "variables": {"cc_pf": 0.5}, "bench_runs": 840,
            "benched": []} | change
    (folder / phase_one.PICK).write_text(json.dumps(data))


def test_no_pick_is_none_and_a_good_one_is_read(tmp_path):
    folder = tmp_path / "two_stage-p1-t4000-abc"
    folder.mkdir()
    assert phase_one.read_pick(folder) is None
    stored(folder)
    assert phase_one.read_pick(folder)["trial"] == 5


@pytest.mark.parametrize("spoil, says", [
    (lambda f: (f / phase_one.PICK).write_text("{not json"), "not JSON"),
    (lambda f: (f / phase_one.PICK).write_text("[1, 2]"), "not a JSON object"),
    (lambda f: stored(f, trial="5"), "trial"),
    (lambda f: stored(f, variables={"cc_pf": "0.5"}), "finite number"),
    (lambda f: stored(f, study="two_stage-p1-t4000-other"), "written for study"),
])
def test_a_garbled_pick_fails(tmp_path, spoil, says):
    folder = tmp_path / "two_stage-p1-t4000-abc"
    folder.mkdir()
    spoil(folder)
    with pytest.raises(SearchError, match=says):
        phase_one.read_pick(folder)


# the spec's phase_one table

def spec_with(tmp_path, block):
    text = (ROOT / "specs" / "two_stage.yaml").read_text().replace(
        "  batch: 8                # trials asked and simulated together\n",
        "  batch: 8                # trials asked and simulated together\n" + block)
    path = tmp_path / "two_stage.yaml"
    path.write_text(text)
    return path


def test_the_phase_one_table_and_its_defaults(tmp_path, spec):
    assert spec.search.phase_one == phase_one_defaults()
    got = load_spec(spec_with(tmp_path, "  phase_one: {feasible: 12, trials: 300, benched: 4, hold: {phase_margin: 1}}\n"))
    assert (got.search.phase_one.feasible, got.search.phase_one.trials, got.search.phase_one.benched) == (12, 300, 4)
    assert got.search.phase_one.hold == {"phase_margin": 1}


def phase_one_defaults():
    from cutline.spec import PhaseOne
    return PhaseOne()


@pytest.mark.parametrize("block, says", [
    ("  phase_one: {feasible: 4, benched: 8}\n", "benched"),
    ("  phase_one: {trials: 0}\n", "trials"),
    ("  phase_one: {hold: {slew: 1}}\n", "unknown key"),
    ("  phase_one: {hold: {phase_margin: -1}}\n", "not below 0"),
    ("  phase_one: {seconds: 60}\n", "unknown key"),
])
def test_a_bad_phase_one_table_is_refused(tmp_path, block, says):
    with pytest.raises(SpecError, match=says):
        load_spec(spec_with(tmp_path, block))


# the CLI: the phase-two study is named by the stored pick, and adopt needs one

def cutline(*args):
    return subprocess.run([str(ROOT / "build" / "venv" / "bin" / "python"), "-m", "cutline", *args],
                          cwd=ROOT, capture_output=True, text=True)


def test_the_stored_pick_names_the_study_and_adopt_needs_it(tmp_path):
    done = cutline("size", "specs/two_stage.yaml", "--name", "--out", str(tmp_path))
    first = Path(done.stdout.strip())
    assert done.returncode == 0 and first.name.startswith("two_stage-p1-t"), done.stdout + done.stderr
    refused = cutline("adopt", "specs/two_stage.yaml", "--out", str(tmp_path), "--designs", str(tmp_path / "d"))
    assert refused.returncode == 1 and "phase one has picked no start" in refused.stderr
    first.mkdir(parents=True)
    stored(first, trial=17, variables=json.loads((ROOT / "designs/two_stage/sizing.json").read_text())["variables"])
    named = cutline("size", "specs/two_stage.yaml", "--name", "--out", str(tmp_path))
    assert named.returncode == 0 and Path(named.stdout.strip()).name.endswith("-p1t17"), named.stdout
    seeded = cutline("size", "specs/two_stage.yaml", "--name", "--seed", "2", "--out", str(tmp_path))
    assert Path(seeded.stdout.strip()).name.startswith("two_stage-p1-t") and seeded.stdout != done.stdout


def test_phase_one_alone_fails_when_no_trial_meets_every_rule(tmp_path):
    done = cutline("phase-one", "specs/two_stage.yaml", "--trials", "8", "--jobs", "2", "--out", str(tmp_path))
    assert done.returncode == 1, done.stdout + done.stderr
    assert "no design met every rule by the model in 8 trials" in done.stderr
    assert "closest trial" in done.stderr and "phase one: 8 trials on the model, 0 meet" in done.stdout


def test_phase_one_alone_stops_where_asked_and_refuses_none(tmp_path):
    done = cutline("phase-one", "specs/two_stage.yaml", "--trials", "8", "--stop", "1", "--jobs", "2",
                   "--out", str(tmp_path))
    assert "stopping at 1 that meet every rule" in done.stdout
    assert done.returncode == 1 and "in 8 trials" in done.stderr
    refused = cutline("phase-one", "specs/two_stage.yaml", "--trials", "8", "--stop", "0", "--out", str(tmp_path))
    assert refused.returncode == 1 and "--stop 0" in refused.stderr
