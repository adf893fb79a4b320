"""The search: trials judged, infeasible with reasons, the pick, adopt and the make chain."""
import dataclasses
import hashlib
import json
import os
import re
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest

from cutline.conditions import DesignFiles, corner_deck, write_conditions
from cutline.models.common import ModelError
from cutline.models.common import worst
from cutline.search import judge, pick, rules, screen, space, study
from cutline.search.adopt import AdoptError, adopt
from cutline.search.batch import Outcome, Pool, Run, run_one
from cutline.spec import load_spec
from cutline.tables import mismatch
from cutline.tables.lookup import Tables
from cutline.tables.passives import Passives

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "tables"
CORNERS = ("tt_27", "tt_m40", "tt_125", "ss_m40", "ss_125", "ff_m40", "ff_125")
# the hand design's variables (tests/cases/vars/two_stage_hand.yaml) as search parameters
HAND = {"ibias_ua": 10, "ratio_tail": 2, "ratio_second": 10, "cc_pf": 0.73, "rz_gm6": 7.9,
        "gm_id.pair": 14.9, "gm_id.mirror": 11.4, "gm_id.second": 14.3, "gm_id.bias": 10,
        "l_um.pair": 4, "l_um.mirror": 1, "l_um.second": 0.5, "l_um.bias": 4,
        "finger_um.pair": 5, "finger_um.mirror": 5, "finger_um.second": 5, "finger_um.bias": 7}


@pytest.fixture(scope="module")
def spec():
    return load_spec(ROOT / "specs" / "two_stage.yaml")


def narrowed(spec, corners):
    """The spec with only the corners and crossings named."""
    centre = spec.search.centre
    kept = tuple(c for c in centre.crossings if c.name in corners)
    centre = dataclasses.replace(centre, crossings=kept,
                                 simulated=tuple(n for n in centre.simulated if n in corners),
                                 crossing_guard_band=centre.crossing_guard_band if kept else {})
    return dataclasses.replace(spec, corners=tuple(c for c in spec.corners if c.name in corners),
                               search=dataclasses.replace(spec.search, centre=centre))


def inputs_for(spec, out, benches=ROOT / "benches" / "two_stage", corners=None):
    if corners is not None:
        spec = narrowed(spec, corners)
    return space.Inputs(spec, "two_stage", Tables(TABLES), Passives(TABLES / "passives.json"),
                     mismatch.load(TABLES / "mismatch.json"), benches, out)


# rows and worst corners

def test_limits_carry_the_guard_bands(spec):
    rows = {r.row: r for r in rules.limits(spec)}
    assert rows["dc_gain"].guarded == 61 and rows["ugf"].guarded == 22
    assert rows["phase_margin"].guarded == 58 and rows["supply_current"].guarded == 140
    assert rows["offset_3sigma"].guarded == 9 and rows["area"].guarded == 2700
    assert rows["area"].bench == "model" and rows["offset_3sigma"].bench == "model"


@pytest.mark.parametrize("sense, values, want", [
    ("min", {"a": 61.0, "b": 60.5}, ("b", 60.5)),
    ("min", {"b": 60.5, "a": 61.0}, ("b", 60.5)),
    ("max", {"a": 120.0, "b": 131.0}, ("b", 131.0)),
    ("max", {"b": 131.0, "a": 120.0}, ("b", 131.0)),
])
def test_worst_corner_in_both_orders(sense, values, want):
    assert worst(values, sense) == want


def test_worst_of_nothing_fails():
    with pytest.raises(ModelError):
        worst({}, "min")


# judging a trial from printed figures

def fake_prediction(vos_mv=5.0, box=2000.0):
    corners = {c: SimpleNamespace(figures={"vos_mv": vos_mv}) for c in CORNERS}
    return SimpleNamespace(corners=corners, area={"box_estimate_um2": box})


def outcomes(corners=CORNERS, at="ff_125", **change):
    """Figures of a trial that meets every guarded rule at every corner, with change at one."""
    out = []
    for corner in corners:
        op = {name: 100.0 for name in rules.BENCHES["op"]}
        loop = {"dc_gain_db": 65.0, "ugf_mhz": 30.0, "pm_deg": 65.0, "gm_db": 15.0}
        supply = {"idd_ua": 120.0}
        if corner == at:
            for figures in (op, loop, supply):
                figures.update({k: v for k, v in change.items() if k in figures})
        out += [Outcome((0, corner, "op"), op), Outcome((0, corner, "loop"), loop),
                Outcome((0, corner, "supply"), supply)]
    return out


def judged(spec, results, prediction=None, corners=CORNERS):
    spec = narrowed(spec, corners)
    trial = rules.Trial(0, dict(HAND), prediction=prediction or fake_prediction(), stability="stable")
    judge.judge(trial, results, inputs_for(spec, Path("unused")), rules.rules(spec))
    return trial


def test_a_trial_inside_every_row_is_feasible(spec):
    trial = judged(spec, outcomes())
    assert trial.feasible, trial.reason
    assert all(v <= 0 for v in trial.constraints.values())
    assert trial.margins["dc_gain"] == {"corner": "tt_27", "value": 65.0, "margin": 5.0,
                                        "guarded_margin": 4.0, "by": "loop"}


def test_the_benches_overrule_the_screen_of_a_trial_simulated_everywhere(spec):
    trial = rules.Trial(0, dict(HAND), prediction=fake_prediction(), stability="stable", everywhere=True)
    trial.infeasible("ugf 19.5 by the model (ss_125) misses 20", "ugf")
    trial.infeasible("offset_3sigma 9.5 by the model (tt_27) misses 9", "offset_3sigma")
    judge.judge(trial, outcomes(), inputs_for(narrowed(spec, CORNERS), Path("unused")), rules.rules(spec))
    assert list(trial.misses) == ["offset_3sigma"] and trial.reason.startswith("offset_3sigma 9.5")
    trial = rules.Trial(0, dict(HAND), prediction=fake_prediction(), stability="stable", everywhere=True)
    trial.infeasible("ugf 19.5 by the model (ss_125) misses 20", "ugf")
    judge.judge(trial, outcomes(), inputs_for(narrowed(spec, CORNERS), Path("unused")), rules.rules(spec))
    assert trial.feasible, trial.reason


@pytest.mark.parametrize("figure, inside, past, row", [
    ("dc_gain_db", 61.001, 60.999, "dc_gain"),
    ("ugf_mhz", 22.001, 21.999, "ugf"),
    ("pm_deg", 58.001, 57.999, "phase_margin"),
    ("idd_ua", 139.999, 140.001, "supply_current"),
])
def test_just_past_each_guarded_row(spec, figure, inside, past, row):
    assert judged(spec, outcomes(**{figure: inside})).feasible
    trial = judged(spec, outcomes(**{figure: past}))
    assert not trial.feasible and trial.reason.startswith(row)
    assert "ff_125" in trial.reason and trial.constraints[row] > 0


def test_modelled_rows_just_past(spec):
    assert judged(spec, outcomes(), fake_prediction(vos_mv=8.999, box=2699.9)).feasible
    assert judged(spec, outcomes(), fake_prediction(vos_mv=9.001)).reason.startswith("offset_3sigma")
    assert judged(spec, outcomes(), fake_prediction(box=2700.1)).reason.startswith("area")


@pytest.mark.parametrize("name", ["m5_room_lo_mv", "m1_room_hi_mv", "m7_room_cm_mv"])
def test_headroom_just_past(spec, name):
    # 50 mV and a 5 mV guard band, for every device but the bias diode at each input
    assert judged(spec, outcomes(**{name: 55.001})).feasible
    trial = judged(spec, outcomes(**{name: 54.999}))
    assert trial.reason.startswith("headroom") and "ff_125" in trial.reason
    device, point = name.removesuffix("_mv").split("_room_")
    volts = {"cm": "0.6", "lo": "0.6", "hi": "0.75"}[point]
    assert f"X{device.upper()} at {volts} V" in trial.reason


def test_gain_margin_just_past_and_missing(spec):
    assert judged(spec, outcomes(gm_db=11.001)).feasible
    trial = judged(spec, outcomes(gm_db=10.999))
    assert trial.reason.startswith("gain_margin") and trial.constraints["gain_margin"] > 0
    # a loop that printed gm_db failed has no figure, never a pass
    results = [Outcome(o.key, {k: v for k, v in o.figures.items() if k != "gm_db"})
               if o.key[1:] == ("tt_m40", "loop") else o for o in outcomes()]
    trial = judged(spec, results)
    assert trial.reason == "gain_margin: no gm_db at tt_m40" and trial.constraints["gain_margin"] == 10.0
    # a missing figure reads 10 guard bands past the worst figure there is: 9 dB at ff_125 is 2
    results = [Outcome(o.key, {**o.figures, "gm_db": 9.0}) if o.key[1:] == ("ff_125", "loop") else o
               for o in results]
    assert judged(spec, results).constraints["gain_margin"] == pytest.approx(12.0)


# the crossings: judged with their own guard bands beside the spec's corners

CROSSED = (*CORNERS, "ff_wcs_m40", "ss_125_1v08")


def test_a_trial_whose_only_miss_is_at_a_crossing_is_infeasible(spec):
    assert judged(spec, outcomes(CROSSED), corners=CROSSED).feasible
    # 57.5 deg at a crossing (55 deg and its 2.5 deg band), 58 at a corner of the spec
    assert judged(spec, outcomes(CROSSED, "ff_wcs_m40", pm_deg=57.501), corners=CROSSED).feasible
    trial = judged(spec, outcomes(CROSSED, "ff_wcs_m40", pm_deg=57.499), corners=CROSSED)
    assert not trial.feasible and list(trial.misses) == ["phase_margin"]
    assert "ff_wcs_m40" in trial.reason and "guard band 2.5" in trial.reason
    assert judged(spec, outcomes(CROSSED, "ff_m40", pm_deg=57.9), corners=CROSSED).reason.startswith(
        "phase_margin 57.9 at ff_m40")


def test_a_missing_crossing_figure_fails_the_trial(spec):
    results = [Outcome(o.key, {k: v for k, v in o.figures.items() if k != "idd_ua"})
               if o.key[1:] == ("ss_125_1v08", "supply") else o for o in outcomes(CROSSED)]
    trial = judged(spec, results, corners=CROSSED)
    assert trial.reason == "supply_current: no idd_ua at ss_125_1v08"
    failed = [o if o.key[1:] != ("ff_wcs_m40", "loop") else Outcome(o.key, None, "loop.sp: crashed")
              for o in outcomes(CROSSED)]
    trial = judged(spec, failed, corners=CROSSED)
    assert not trial.feasible and "ff_wcs_m40 loop: loop.sp: crashed" in trial.reason


@pytest.mark.parametrize("order", [1, -1])
def test_worst_over_corners_and_crossings_in_both_orders(spec, order):
    row = next(r for r in rules.limits(spec) if r.row == "dc_gain")
    crossings = {"ss_125_1v08"}
    # 61.2 dB keeps 0.2 dB over a corner's 61; 60.8 dB keeps 0.3 dB over a crossing's 60.5
    values = dict(list({"ss_125": 61.2, "ss_125_1v08": 60.8}.items())[::order])
    assert rules.assess(row, values, crossings) == ("ss_125", 61.2, pytest.approx(0.2))
    values = dict(list({"ss_125": 61.4, "ss_125_1v08": 60.6}.items())[::order])
    assert rules.assess(row, values, crossings) == ("ss_125_1v08", 60.6, pytest.approx(0.1))


def history(figure, rows):
    return [(corner, temp, figure, bench, model) for corner, temp, bench, model in rows]


def test_offsets_are_learned_per_corner_then_per_band():
    # four figures at ff_wcs_m40 give its own mean; two at ff_m40 leave it to the cold band's
    rows = [("ff_wcs_m40", -40.0, 50.0 - k, 56.0 - k) for k in range(4)] + \
           [("ff_m40", -40.0, 60.0, 61.0), ("ff_m40", -40.0, 60.0, 61.0)]
    learned = screen.learned_offsets(history("pm_deg", rows))
    assert learned == {"pm_deg": {"ff_wcs_m40": pytest.approx(-6.0), "cold": pytest.approx(-13 / 3)}}
    assert screen.offset_of(learned, "pm_deg", "ff_m40", -40.0) == pytest.approx(-13 / 3)
    assert screen.offset_of(learned, "pm_deg", "tt_125", 125.0) == 0.0
    assert screen.offset_of(learned, "gm_db", "ff_m40", -40.0) == 0.0
    # three figures are too few for a band
    assert screen.learned_offsets(history("ugf_mhz", [("ss_125", 125.0, 22.0, 20.0)] * 3)) == {}
    with pytest.raises(rules.SearchError, match="no temperature"):
        screen.offset_of(learned, "pm_deg", "x", None)


@pytest.mark.parametrize("order", [1, -1])
def test_the_history_pairs_each_bench_figure_with_the_model_in_trial_order(order):
    frozens = [SimpleNamespace(number=n, user_attrs={
        "figures": {"ss_125": {"ugf_mhz": 22.0 + n}},
        "model_raw": {"ss_125": {"ugf_mhz": 20.0 + n, "temp_c": 125.0}}}) for n in (3, 5)]
    frozens.append(SimpleNamespace(number=4, user_attrs={"figures": {}, "model_raw": {}}))
    found = screen.history_of(frozens[::order])
    assert found == [("ss_125", 125.0, "ugf_mhz", 25.0, 23.0), ("ss_125", 125.0, "ugf_mhz", 27.0, 25.0)]


def test_the_model_figures_carry_the_offsets_they_were_given(spec):
    row = next(r for r in rules.rules(spec) if r.figure == "pm_deg")
    temps = {"tt_m40": -40.0, "ff_wcs_m40": -40.0, "tt_27": 27.0, "tt_125": 125.0}
    corners = {c: SimpleNamespace(figures={"pm_deg": 50.0}, temp_c=t) for c, t in temps.items()}
    offsets = {"pm_deg": {"ff_wcs_m40": -6.0, "cold": -2.0, "hot": 1.0}}
    trial = rules.Trial(0, {}, prediction=SimpleNamespace(corners=corners, area={}), offsets=offsets)
    values, _ = screen.model_values(trial, row, list(temps), {"ff_wcs_m40"})
    assert values == {"tt_m40": 48.0, "ff_wcs_m40": 44.0, "tt_27": 50.0, "tt_125": 51.0}
    # idd has no offset, whatever the trial holds
    idd = next(r for r in rules.rules(spec) if r.figure == "idd_ua")
    corners = {"tt_27": SimpleNamespace(figures={"idd_ua": 100.0}, temp_c=27.0)}
    trial = rules.Trial(0, {}, prediction=SimpleNamespace(corners=corners, area={}), offsets=offsets)
    assert screen.model_values(trial, idd, ["tt_27"], set())[0] == {"tt_27": 100.0}


@pytest.mark.parametrize("order", [1, -1])
def test_the_screen_reads_phase_margin_with_its_offset(spec, order):
    # 63.001 deg by the model is 58.001 with the -5 deg offset, inside 58 (55 and 3 of guard band)
    trial = rules.Trial(0, dict(HAND), stability="stable", offsets={"pm_deg": {"cold": -5.0}})
    names = list(CORNERS)[::order]
    figures = {"dc_gain_db": 70.0, "ugf_mhz": 40.0, "pm_deg": 70.0, "gm_db": 20.0, "idd_ua": 100.0,
               "vos_mv": 1.0}
    temps = {c.name: c.temp_c for c in spec.corners}
    corners = {c: SimpleNamespace(figures=dict(figures), rooms={}, violations=[], temp_c=temps[c])
               for c in names}
    corners["ff_m40"].figures["pm_deg"] = 63.001
    trial.prediction = SimpleNamespace(corners=corners, area={"box_estimate_um2": 1000.0})
    rows = [r for r in rules.rules(spec) if r.row != "headroom"]
    inputs = inputs_for(spec, Path("unused"), corners=CORNERS)
    fake = SimpleNamespace(state="stable", reason="")
    import cutline.search.screen as module
    saved = module.check.sizing
    module.check.sizing = lambda *a: fake
    try:
        screen.screen(trial, inputs, rows, [c for c in inputs.spec.corners])
        assert trial.feasible, trial.reason
        corners["ff_m40"].figures["pm_deg"] = 62.999
        screen.screen(trial, inputs, rows, [c for c in inputs.spec.corners])
    finally:
        module.check.sizing = saved
    assert trial.reason == ("phase_margin 58 by the model with its offset -5 (ff_m40) misses 58 "
                            "(limit 55, guard band 3)")


def test_a_rule_with_no_crossing_band_skips_the_crossings(spec):
    offset = next(r for r in rules.limits(spec) if r.row == "offset_3sigma")
    assert offset.crossing_guard is None and not rules.applies(offset, "ff_wcs_m40", {"ff_wcs_m40"})
    with pytest.raises(rules.SearchError):
        offset.bound(True, crossing=True)


def test_a_failed_run_makes_the_trial_infeasible(spec):
    results = [o if o.key[1:] != ("ss_125", "loop") else Outcome(o.key, None, "loop.sp: crashed")
               for o in outcomes()]
    trial = judged(spec, results)
    assert not trial.feasible and "ss_125 loop: loop.sp: crashed" in trial.reason
    # no loop figure at every corner: the loop rows are unknown, never met
    assert trial.constraints["dc_gain"] == 10.0 and "dc_gain" not in trial.margins


def test_a_missing_figure_is_never_a_pass(spec):
    results = [Outcome(o.key, {k: v for k, v in o.figures.items() if k != "idd_ua"})
               if o.key[1:] == ("tt_27", "supply") else o for o in outcomes()]
    trial = judged(spec, results)
    assert not trial.feasible and trial.constraints["supply_current"] == 10.0


# trials against the real model and ngspice

def test_lookup_past_the_table_edge_is_infeasible_and_runs_nothing(spec, tmp_path):
    inputs = inputs_for(spec, tmp_path)
    trial = rules.Trial(0, HAND | {"gm_id.pair": 40.0})
    with Pool(1) as pool:
        judge.evaluate([trial], inputs, pool, rules.rules(spec))
        assert pool.count == 0
    assert not trial.feasible and trial.reason.startswith("model: ")
    assert "gm_id" in trial.reason or "range" in trial.reason
    assert trial.constraints["stability"] == 1.0


def test_a_broken_bench_gives_an_infeasible_trial(spec, tmp_path):
    benches = tmp_path / "benches"
    shutil.copytree(ROOT / "benches" / "two_stage", benches)
    loop = benches / "loop.sp"
    loop.write_text(loop.read_text().replace(".control", ".include /nonexistent/missing.lib\n.control", 1))
    inputs = inputs_for(spec, tmp_path / "out", benches, corners=("tt_27",))
    trial = rules.Trial(0, dict(HAND), everywhere=True)
    with Pool(2) as pool:
        judge.evaluate([trial], inputs, pool, rules.rules(inputs.spec))
        assert pool.count == 3 and pool.failed == 1
    assert not trial.feasible and "tt_27 loop" in trial.misses["runs"]
    # the other benches still ran and gave figures
    assert "idd_ua" in trial.figures["tt_27"]


def test_the_hand_design_at_one_corner(spec, tmp_path):
    inputs = inputs_for(spec, tmp_path, corners=("tt_27",))
    # the hand design misses rules by the model, so it is simulated as CI's trial 0 is
    trial = rules.Trial(3, dict(HAND), everywhere=True)
    with Pool(2) as pool:
        judge.evaluate([trial], inputs, pool, rules.rules(inputs.spec))
    assert trial.stability == "stable" and not trial.failed
    # figures as doc/model-fidelity.md gives for tt_27, to within a few per cent
    assert 60 < trial.figures["tt_27"]["dc_gain_db"] < 66
    assert 100 < trial.figures["tt_27"]["idd_ua"] < 140
    assert (tmp_path / "runs" / "0003" / "tt_27" / "loop" / "run.log").is_file()
    assert "ibias_ua=10" in (tmp_path / "runs" / "0003" / "bias.spice").read_text()


def test_run_one_reports_a_crash_as_a_reason(tmp_path):
    outcome = run_one(Run(("x",), "* bad\nR1 a 0\n.end\n", tmp_path / "bad", "bad", ("v",)))
    assert not outcome.ok and outcome.reason


# the pick

def candidate(number, box, reason=""):
    return pick.Candidate(number, 0.0, Path("n"), Path("b"), box=box, reason=reason)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_box_in_both_orders(order):
    found = [candidate(5, 1500.0), candidate(9, 1400.0)]
    assert pick.least_box([found[k] for k in order]).number == 9


def test_least_box_ties_and_drops():
    assert pick.least_box([candidate(9, 1400.0), candidate(4, 1400.0)]).number == 4
    assert pick.least_box([candidate(9, 1000.0, "offset"), candidate(4, 1400.0)]).number == 4
    assert pick.least_box([candidate(9, None)]) is None
    assert pick.least_box([]) is None


def test_offset_statistics_by_hand():
    stats = pick.offset_statistics([1.0, 2.0, 3.0, 4.0])
    # mean 2.5, sample sigma sqrt(5/3) = 1.291
    assert stats["mean_mv"] == 2.5 and abs(stats["sigma_mv"] - 1.2910) < 1e-4
    assert abs(stats["vos_mv"] - (2.5 + 3 * 1.2910)) < 1e-3
    with pytest.raises(rules.SearchError):
        pick.offset_statistics([1.0])


def test_offset_just_past_and_a_failed_sample(spec):
    row = next(r for r in rules.limits(spec) if r.row == "offset_3sigma")

    def run(values, fail=False):
        c = candidate(1, None)
        results = [Outcome((1, "tt_27", k), {"vos_mv": v}) for k, v in enumerate(values)]
        if fail:
            results.append(Outcome((1, "tt_27", 99), None, "no convergence"))
        pick.judge_offset(c, results, row, ["tt_27"])
        return c

    # sigma 1 mV about a 5.99 mV mean: 8.99 mV, inside 9; 6.01 mV: 9.01 mV, past it
    assert not run([4.99, 5.99, 6.99]).reason
    assert "misses 9" in run([5.01, 6.01, 7.01]).reason
    assert "failed" in run([4.99, 5.99, 6.99], fail=True).reason


def test_measured_box_against_the_gds(tmp_path):
    """The box read from the layout script's line against the GDS read back by KLayout."""
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    c = pick.Candidate(0, 0.0, ROOT / "designs" / "two_stage" / "two_stage.spice", Path("b"))
    pick.lay_out(c, ROOT, tmp_path, 3000)
    assert not c.reason, c.reason
    read = subprocess.run([python, "-c", "import klayout.db as db, sys; l = db.Layout(); "
                           f"l.read('{tmp_path / 'two_stage.gds'}'); b = l.top_cell().dbbox(); "
                           "print(b.width(), b.height())"], capture_output=True, text=True)
    width, height = map(float, read.stdout.split())
    assert abs(c.box - width * height) < 0.01 * width * height
    assert abs(c.box_wh[0] - width) < 0.01 and abs(c.box_wh[1] - height) < 0.01


def test_a_layout_that_fails_drops_the_candidate(tmp_path):
    c = pick.Candidate(0, 0.0, tmp_path / "missing.spice", Path("b"))
    pick.lay_out(c, ROOT, tmp_path, 3000)
    assert c.box is None and c.reason.startswith("layout failed")


def test_a_box_over_the_limit_drops_the_candidate(tmp_path):
    c = pick.Candidate(0, 0.0, ROOT / "designs" / "two_stage" / "two_stage.spice", Path("b"))
    pick.lay_out(c, ROOT, tmp_path, 1000)
    assert c.box > 1000 and "over 1000" in c.reason


# study name

def test_a_changed_spec_gives_a_new_study_name(tmp_path):
    path = tmp_path / "two_stage.yaml"
    path.write_text((ROOT / "specs" / "two_stage.yaml").read_text())
    benches = ROOT / "benches" / "two_stage"
    first = study.study_name("two_stage", load_spec(path), TABLES, benches, 300)
    assert first == study.study_name("two_stage", load_spec(path), TABLES, benches, 300)
    assert first != study.study_name("two_stage", load_spec(path), TABLES, benches, 24)
    path.write_text(path.read_text().replace("phase_margin: 3", "phase_margin: 4"))
    assert first != study.study_name("two_stage", load_spec(path), TABLES, benches, 300)


def test_a_changed_table_header_model_or_bench_gives_a_new_study_name(tmp_path, spec):
    import shutil

    import numpy as np
    tables = tmp_path / "tables"
    tables.mkdir()
    for name in ("mismatch.json", "passives.json"):
        shutil.copy(TABLES / name, tables / name)
    np.savez(tables / "sg13_lv_nmos_tt_27.npz", header=np.array("sweep 1"))
    source = tmp_path / "cutline"
    shutil.copytree(ROOT / "src" / "cutline", source)
    benches = tmp_path / "benches"
    shutil.copytree(ROOT / "benches" / "two_stage", benches)

    def name():
        return study.study_name("two_stage", spec, tables, benches, 300, source=source)

    first = name()
    assert first == name()
    np.savez(tables / "sg13_lv_nmos_tt_27.npz", header=np.array("sweep 2"))
    second = name()
    assert second != first
    model = source / "models" / "two_stage.py"
    model.write_text(model.read_text() + "\n# an edit\n")
    third = name()
    assert third != second
    floorplan = source / "layout" / "plan.py"
    floorplan.write_text(floorplan.read_text() + "\n# an edit\n")
    assert name() != third
    third = name()
    deck = benches / "loop.sp"
    deck.write_text(deck.read_text().replace(".end", "* an edit\n.end", 1))
    assert name() != third


def test_a_start_file_gives_the_search_parameters_and_a_study_of_its_own(spec):
    from cutline.models import two_stage
    params = space.start_params(two_stage.read(ROOT / "tests" / "cases" / "vars" / "two_stage_hand.yaml"))
    assert params == HAND
    with pytest.raises(rules.SearchError, match="NMOS pair only"):
        space.start_params(two_stage.read(ROOT / "tests" / "cases" / "vars" / "two_stage_pmos.yaml"))
    benches = ROOT / "benches" / "two_stage"
    names = {study.study_name("two_stage", spec, TABLES, benches, 10, start)
             for start in (None, HAND, {**HAND, "cc_pf": 0.74})}
    assert len(names) == 3


def test_yaml_and_toml_of_one_spec_give_one_study():
    benches = ROOT / "benches" / "two_stage"
    yaml_spec = load_spec(ROOT / "specs" / "two_stage.yaml")
    toml_spec = load_spec(ROOT / "tests" / "cases" / "spec_two_stage.toml")
    assert yaml_spec == toml_spec
    assert study.study_name("two_stage", yaml_spec, TABLES, benches, 300) == \
        study.study_name("two_stage", toml_spec, TABLES, benches, 300)


# adopt

def sized(folder: Path) -> Path:
    """A sizing.json whose files match, with every margin met."""
    folder.mkdir(parents=True)
    netlist, bias = folder / "two_stage.spice", folder / "bias.spice"
    netlist.write_text("* two_stage\n.subckt two_stage inp inn out vdd vss ibias\n.ends\n")
    bias.write_text(".param ibias_ua=10\n")
    spec = load_spec(ROOT / "specs" / "two_stage.yaml")
    conditions = write_conditions(spec, "two_stage", folder)
    margins = {row: {"margin": 1.0} for row in ("dc_gain", "ugf", "phase_margin", "supply_current",
                                                "offset_3sigma", "area")}
    data = {"written_by": "cutline size", "cell": "two_stage", "spec": "specs/two_stage.yaml",
            "spec_read_sha256": spec.digest(), "seed": 1, "trials": 24,
            "study": "two_stage-t24-x", "trial": 3, "variables": {}, "objective_box_estimate_um2": 1.0,
            "measured_box_um2": 1.0, "figures": {}, "margins": margins,
            "netlist_sha256": hashlib.sha256(netlist.read_bytes()).hexdigest(),
            "bias_sha256": hashlib.sha256(bias.read_bytes()).hexdigest(),
            "conditions_sha256": hashlib.sha256(conditions.read_bytes()).hexdigest()}
    (folder / "sizing.json").write_text(json.dumps(data))
    return folder


def test_adopt_copies_a_good_sizing(tmp_path):
    copied = adopt(sized(tmp_path / "size"), tmp_path / "designs", "two_stage",
                   ROOT / "specs" / "two_stage.yaml")
    assert sorted(p.name for p in copied) == ["bias.spice", "conditions.spice", "sizing.json",
                                              "two_stage.spice"]
    assert (tmp_path / "designs" / "two_stage" / "bias.spice").read_text() == ".param ibias_ua=10\n"


@pytest.mark.parametrize("spoil, says", [
    (lambda f: (f / "sizing.json").write_text('{"written_by": "cutline size", "cell": '), "not JSON"),
    (lambda f: (f / "sizing.json").write_text("[]"), "not a JSON object"),
    (lambda f: (f / "sizing.json").unlink(), "No such file"),
    (lambda f: (f / "bias.spice").write_text(".param ibias_ua=-10\n"), "differs"),
    (lambda f: (f / "two_stage.spice").unlink(), "No such file"),
    (lambda f: edit(f, lambda d: d.pop("margins")), "margins"),
    (lambda f: edit(f, lambda d: d["margins"].pop("area")), "margins.area"),
    (lambda f: edit(f, lambda d: d["margins"]["ugf"].update(margin=-0.01)), "misses"),
    (lambda f: edit(f, lambda d: d.update(cell="buf_a")), "cell"),
    (lambda f: edit(f, lambda d: d.update(seed="1")), "seed"),
    (lambda f: edit(f, lambda d: d.update(spec_read_sha256="0" * 64)), "another version"),
    (lambda f: (f / "conditions.spice").unlink(), "No such file"),
    (lambda f: (f / "conditions.spice").write_text(".param cload_pf=5\n"), "differs"),
    (lambda f: rewrite_conditions(f, ".param cload_pf=5\n.param vcm_v=0.6\n"), "what .* writes"),
])
def test_adopt_refuses_a_garbled_sizing(tmp_path, spoil, says):
    folder = sized(tmp_path / "size")
    spoil(folder)
    with pytest.raises(AdoptError, match=says):
        adopt(folder, tmp_path / "designs", "two_stage", ROOT / "specs" / "two_stage.yaml")
    assert not (tmp_path / "designs").exists()


def rewrite_conditions(folder, text):
    """conditions.spice changed, with sizing.json naming the new file."""
    (folder / "conditions.spice").write_text(text)
    edit(folder, lambda d: d.update(conditions_sha256=hashlib.sha256(text.encode()).hexdigest()))


def edit(folder, change):
    data = json.loads((folder / "sizing.json").read_text())
    change(data)
    (folder / "sizing.json").write_text(json.dumps(data))


# the commands

def designs_digest():
    digest = hashlib.sha256()
    for path in sorted((ROOT / "designs").rglob("*")):
        if path.is_file():
            digest.update(str(path.relative_to(ROOT)).encode() + path.read_bytes())
    return digest.hexdigest()


def cutline(*args):
    return subprocess.run([str(ROOT / "build" / "venv" / "bin" / "python"), "-m", "cutline", *args],
                          cwd=ROOT, capture_output=True, text=True)


def test_a_short_search_leaves_designs_as_it_was(tmp_path):
    before = designs_digest()
    done = cutline("size", "specs/two_stage.yaml", "--smoke", "--start", "none", "--trials", "2", "--jobs", "2",
                   "--out", str(tmp_path))
    assert "size: 2/2 trials" in done.stdout, done.stdout + done.stderr
    assert designs_digest() == before
    (folder,) = tmp_path.iterdir()
    assert folder.name.startswith("two_stage-t2-") and (folder / "study.db").is_file()


def test_size_refuses_an_output_under_designs(tmp_path):
    done = cutline("size", "specs/two_stage.yaml", "--trials", "1", "--out", "designs/x")
    assert done.returncode == 1 and "never writes under designs/" in done.stderr
    assert not (ROOT / "designs" / "x").exists()


def test_an_extra_corner_stops_make_before_the_search(tmp_path):
    case = ROOT / "tests" / "cases" / "specs" / "two_stage.yaml"
    done = subprocess.run(["make", "-s", f"SPEC={case}", f"SIZE_OUT={tmp_path}", "size"], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "corners.ss_m40_1v08" in done.stderr and "nothing is sized" in done.stderr
    assert "size: study" not in done.stdout and not any(tmp_path.iterdir())


def test_the_default_spec_equals_its_limits():
    done = cutline("check-spec", "specs/two_stage.yaml", "--limits", "signoff/two_stage.limits.toml")
    assert done.returncode == 0, done.stderr


def test_check_spec_reads_no_centre_but_refuses_an_extra_row(tmp_path):
    # DR20: the gain margin lives in the search section, which check-spec does not read
    text = (ROOT / "specs" / "two_stage.yaml").read_text()
    path = tmp_path / "two_stage.yaml"
    path.write_text(text.replace("gain_margin_db: 10 ", "gain_margin_db: 12 "))
    done = cutline("check-spec", str(path), "--limits", "signoff/two_stage.limits.toml")
    assert done.returncode == 0, done.stderr
    row = "  gain_margin:    {figure: loop.gm_db,         min: 10,   unit: dB}\n"
    path.write_text(text.replace("  noise_1m:", row + "  noise_1m:"))
    done = cutline("check-spec", str(path), "--limits", "signoff/two_stage.limits.toml")
    assert done.returncode != 0 and "gain_margin" in done.stderr


def test_a_smoke_search_whose_trial_0_misses_a_rule_fails_naming_it(tmp_path):
    # DR18: a rule tightened past the committed design, inside what the space can reach
    text = (ROOT / "specs" / "two_stage.yaml").read_text()
    folder = tmp_path / "spec"
    folder.mkdir()
    path = folder / "two_stage.yaml"
    path.write_text(text.replace("gain_margin_db: 10 ", "gain_margin_db: 13 "))
    before = designs_digest()
    done = cutline("size", str(path), "--smoke", "--trials", "1", "--jobs", "2",
                   "--out", str(tmp_path / "out"))
    assert done.returncode == 1, done.stdout + done.stderr
    assert "trial 0, the committed design, is infeasible" in done.stderr
    assert re.search(r"gain_margin [\d.]+ .* misses 14 \(limit 13, guard band 1\)", done.stderr), done.stderr
    assert "size: 1/1 trials" in done.stdout and designs_digest() == before


@pytest.mark.parametrize("bench", [*rules.BENCHES, "offset"])
def test_every_bench_runs_at_the_corner_temperature(spec, bench):
    corner = next(c for c in spec.corners if c.name == "ss_125")
    text = (ROOT / "benches" / "two_stage" / f"{bench}.sp").read_text()
    deck = corner_deck(text, DesignFiles.beside("n.spice"), "two_stage", corner)
    temps = [line for line in deck.split("\n") if line.lower().startswith(".temp")]
    assert temps == [".temp 125"]


def test_the_op_bench_sees_the_temperature(spec, tmp_path):
    inputs = inputs_for(spec, tmp_path, corners=("ss_m40", "ss_125"))
    trial = rules.Trial(0, dict(HAND))
    screen.model_step(trial, inputs, rules.rules(inputs.spec))
    # the hand variables miss the guarded UGF by the model, so the benches are run here directly
    with Pool(2) as pool:
        judge.judge(trial, pool.run(judge.runs_of(trial, inputs)), inputs, rules.rules(inputs.spec))
    cold, hot = trial.figures["ss_m40"], trial.figures["ss_125"]
    # VDSsat of the tail rises with temperature at a fixed current, so its headroom falls
    assert hot["m5_room_cm_mv"] < cold["m5_room_cm_mv"] - 20


def test_saturation_margin_against_the_model(spec, tmp_path):
    """The op bench's tail margin (VDS - VDSsat) beside the model's, on the hand sizing."""
    from cutline.models import two_stage
    inputs = inputs_for(spec, tmp_path, corners=("tt_27", "ss_125"))
    trial = rules.Trial(0, {})
    trial.sizing = two_stage.from_netlist(ROOT / "tests" / "cases" / "hand" / "two_stage.spice")
    trial.prediction = two_stage.predict(trial.sizing, inputs.spec, inputs.tables, inputs.passives,
                                         inputs.mismatch)
    trial.stability = "stable"
    with Pool(2) as pool:
        judge.judge(trial, pool.run(judge.runs_of(trial, inputs)), inputs, rules.rules(inputs.spec))
    for corner in ("tt_27", "ss_125"):
        f = trial.figures[corner]
        rooms = trial.prediction.corners[corner].rooms
        # doc/two_stage-hand.md: 31 mV by op.sp and 28 mV by the model at ss_125, vcm 0.6 V
        for point in ("cm", "lo", "hi"):
            simulated, modelled = f[f"m5_room_{point}_mv"], rooms[point]["XM5"]
            assert abs(simulated - modelled) < 10, (corner, point, simulated, modelled)
        # the step's top end lifts the tail, so M5 gains headroom there
        assert f["m5_room_hi_mv"] > f["m5_room_cm_mv"] + 50


# the space drawn from the spec, and what stopped a search

def test_the_space_of_the_default_spec():
    found = space.space(load_spec(ROOT / "specs" / "two_stage.yaml"))
    # bias current: 140 uA of guarded budget over 1 + 1 + 2 at the least mirror ratios
    assert found["ibias_ua"] == (4.4, 35.0, 0.2)
    assert found["cc_pf"] == (0.3, 1.2, 0.01)
    for group in ("pair", "mirror", "second", "bias"):
        assert found[f"l_um.{group}"] == space.FLOATS[f"l_um.{group}"]


def test_the_space_follows_the_load_and_the_gain_row():
    found = space.space(load_spec(ROOT / "specs" / "amp_lp.yaml"))
    # 0.5 pF: Cc from 0.075 pF to the least top, 1.2 pF, over 0.6 times the load (0.3 pF);
    # 67 dB guarded: lengths 10^(6/40) = 1.41 times longer
    low, high, step = found["cc_pf"]
    assert low == pytest.approx(0.08) and high == pytest.approx(1.2) and step == 0.01
    # 2 pF and 5 pF: 0.6 times the load, 1.2 pF and 3 pF
    assert space.space(load_spec(ROOT / "specs" / "two_stage.yaml"))["cc_pf"][:2] == pytest.approx((0.3, 1.2))
    assert space.space(load_spec(ROOT / "specs" / "buf_5p.yaml"))["cc_pf"][:2] == pytest.approx((0.76, 3.0))
    assert found["l_um.second"][1] == pytest.approx(1.5 * 10 ** (6 / 40), abs=0.01)
    assert found["l_um.pair"][1] == pytest.approx(5 * 10 ** (6 / 40), abs=0.01)
    # 27 uA of guarded budget over 4
    assert found["ibias_ua"][1] == pytest.approx(6.75)


def test_the_supply_floor_just_either_side(tmp_path):
    text = (ROOT / "specs" / "two_stage.yaml").read_text()
    for budget, refused in ((2.01, False), (1.99, True)):
        path = tmp_path / "floor.yaml"
        path.write_text(text.replace("max: 150,  unit: uA}", f"max: {budget + 10},  unit: uA}}"))
        if refused:
            with pytest.raises(rules.SearchError, match="supply_current"):
                space.space(load_spec(path))
        else:
            assert space.space(load_spec(path))["ibias_ua"][0] == pytest.approx(0.5)


def test_every_miss_of_a_trial_is_kept(spec):
    trial = judged(spec, outcomes(dc_gain_db=60.0, pm_deg=50.0))
    assert trial.reason.startswith("dc_gain")
    assert sorted(trial.misses) == ["dc_gain", "phase_margin"]
    assert "pm" not in trial.misses["dc_gain"] and "ff_125" in trial.misses["phase_margin"]


def frozen(number, misses, constraints):
    return SimpleNamespace(number=number, user_attrs={"misses": misses, "reason": next(iter(misses.values()))},
                           constraints=constraints)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_shortfall_names_the_row_that_stopped_most_and_the_closest_trial(order):
    trials = [frozen(4, {"dc_gain": "dc_gain 59 misses 61", "ugf": "ugf 20 misses 22"},
                     {"dc_gain": 2.0, "ugf": 1.0, "stability": 0.0}),
              frozen(7, {"dc_gain": "dc_gain 60.8 misses 61"}, {"dc_gain": 0.2, "ugf": -1.0}),
              frozen(9, {"routh": "Routh check unstable"}, {"dc_gain": 1.0, "stability": 1.0})]
    text = study.shortfall([trials[k] for k in order])
    first, closest, *misses = text.split("\n")
    assert first == "stopped 3 trials: dc_gain 2, routh 1, ugf 1"
    assert closest.startswith("closest trial 7 (misses summed 0.2 guard bands)")
    assert misses == ["  dc_gain 60.8 misses 61"]


def test_the_signoff_configuration_holds_every_crossing():
    import tomllib
    spec = load_spec(ROOT / "specs" / "two_stage.yaml")
    data = tomllib.loads((ROOT / "signoff" / "two_stage.toml").read_text())
    found = {c["name"]: (c["process"], float(c["temp"]), float(c["vdd"]), c.get("res", "typ"),
                         c.get("cap", "typ")) for c in data["corner"]}
    want = {c.name: (c.process, c.temp_c, c.vdd_v, c.res, c.cap) for c in spec.search.centre.crossings}
    assert found == want
