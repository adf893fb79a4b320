"""The spec's load, common mode and supply in every deck, and a spec refused before its search."""
import re
import subprocess
from pathlib import Path

import pytest

from cutline.conditions import (DesignFiles, conditions_text, corner_deck, read_conditions,
                                write_conditions)
from cutline.models import two_stage
from cutline.ngspice import NgspiceError, run_deck
from cutline.search import reach
from cutline.search import judge, rules, space
from cutline.search.batch import Pool
from cutline.spec import load_spec
from cutline.stability import study as stability
from cutline.tables import mismatch
from cutline.tables.lookup import Tables
from cutline.tables.passives import Passives

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "tables"
BENCHES = ROOT / "benches" / "two_stage"
CASES = ROOT / "tests" / "cases" / "specs"
DESIGN = ROOT / "designs" / "two_stage"
DEFAULT = ROOT / "specs" / "two_stage.yaml"


def inputs_for(spec_path, out, corners=None):
    spec = load_spec(spec_path)
    if corners is not None:
        from test_search import narrowed
        spec = narrowed(spec, corners)
    return space.Inputs(spec, "two_stage", Tables(TABLES), Passives(TABLES / "passives.json"),
                     mismatch.load(TABLES / "mismatch.json"), BENCHES, out)


def committed_trial():
    trial = rules.Trial(0, {})
    trial.sizing = two_stage.from_netlist(DESIGN / "two_stage.spice")
    return trial


# the file

def test_conditions_of_the_default_spec(tmp_path):
    found = read_conditions(write_conditions(load_spec(DEFAULT), "two_stage", tmp_path))
    assert found == {"cload_pf": 2.0, "vcm_v": 0.6, "step_lo_v": 0.6, "step_hi_v": 0.75,
                     "slew_lo_v": 0.3, "slew_hi_v": 0.9}


def test_the_committed_conditions_are_what_the_spec_writes():
    text = conditions_text(load_spec(DEFAULT), "two_stage")
    assert (DESIGN / "conditions.spice").read_text() == text
    assert (ROOT / "tests" / "cases" / "hand" / "conditions.spice").read_text() == text


@pytest.mark.parametrize("text, says", [
    (".param cload_pf=2\n.param vcm_v=0.6\n.param step_lo_v=0.5\n", "no .param step_hi_v"),
    (".param cload_pf=2p\n.param vcm_v=0.6\n.param step_lo_v=0.5\n.param step_hi_v=0.7\n", "cload_pf"),
    (".param cload_pf=1e\n.param vcm_v=0.6\n.param step_lo_v=0.5\n.param step_hi_v=0.7\n", "no number"),
])
def test_garbled_conditions_fail(tmp_path, text, says):
    path = tmp_path / "conditions.spice"
    path.write_text(text)
    with pytest.raises(NgspiceError, match=says):
        read_conditions(path)
    with pytest.raises(NgspiceError, match="No such file"):
        read_conditions(tmp_path / "missing.spice")


@pytest.mark.parametrize("bench", sorted(p.stem for p in BENCHES.glob("*.sp")))
def test_no_bench_holds_a_load_common_mode_or_bias_of_its_own(bench):
    text = (BENCHES / f"{bench}.sp").read_text()
    for line in text.split("\n"):
        fields = line.lower().split()
        if fields and fields[0].startswith("c") and "out" in fields[1:3]:
            assert fields[3] == "{cload_pf", line
        if fields and fields[0] == "vinp":
            # the common mode, or the slew step's ends
            assert "{vcm_v" in line or ("{step_lo_v}" in line and "{step_hi_v}" in line), line
    assert re.search(r"(?m)^\.include \.\./\.\./designs/two_stage/conditions\.spice$", text)
    assert re.search(r"(?m)^\.include \.\./\.\./designs/two_stage/bias\.spice$", text)
    assert not re.search(r"(?mi)^\.param\s+(ibias_ua|vcm|cload)", text)


# decks at a corner

def test_a_bench_without_the_conditions_include_fails():
    spec = load_spec(DEFAULT)
    text = (BENCHES / "loop.sp").read_text().replace(
        ".include ../../designs/two_stage/conditions.spice\n", "")
    with pytest.raises(NgspiceError, match="conditions.spice once each"):
        corner_deck(text, DesignFiles.beside("n.spice"), "two_stage", spec.corners[0])


def test_a_bench_with_two_supply_lines_fails():
    spec = load_spec(DEFAULT)
    text = (BENCHES / "loop.sp").read_text().replace(".param vdd=1.2\n", ".param vdd=1.2\n.param vdd=1.1\n")
    with pytest.raises(NgspiceError, match="2 '.param vdd' lines"):
        corner_deck(text, DesignFiles.beside("n.spice"), "two_stage", spec.corners[0])


@pytest.mark.parametrize("line", [".include ../models/extra.spice", ".lib ../../lib/cornerMOSlv.lib mos_tt",
                                  ".inc 'near.spice'"])
def test_a_bench_reading_a_file_by_a_relative_path_fails(line):
    spec = load_spec(DEFAULT)
    text = (BENCHES / "loop.sp").read_text().replace(".param vdd=1.2\n", f".param vdd=1.2\n{line}\n")
    with pytest.raises(NgspiceError, match="relative path"):
        corner_deck(text, DesignFiles.beside("n.spice"), "two_stage", spec.corners[0])


def test_a_stray_designs_folder_above_the_run_folder_is_not_read(tmp_path):
    # ngspice would find the one-pole decoy at ../../designs from the run folder; the deck names
    # the committed files by absolute paths instead
    spec = load_spec(DEFAULT)
    decoy = tmp_path / "designs" / "two_stage"
    decoy.mkdir(parents=True)
    (decoy / "two_stage.spice").write_text((CASES.parent / "one_pole.spice").read_text())
    folder = tmp_path / "a" / "run"
    folder.mkdir(parents=True)
    deck = folder / "loop.sp"
    deck.write_text(corner_deck((BENCHES / "loop.sp").read_text(), DesignFiles.beside(DESIGN / "two_stage.spice"),
                                "two_stage", spec.corners[0]))
    assert "../" not in "".join(line for line in deck.read_text().split("\n") if line.startswith((".inc", ".lib")))
    figures = run_deck(deck, folder, want=("dc_gain_db",), timeout_s=120)
    # the decoy's gain of 38 reads 31.6 dB
    assert figures["dc_gain_db"] > 55


def test_a_corner_at_1v08_reaches_the_search_decks_at_1v08(tmp_path):
    inputs = inputs_for(CASES / "two_stage.yaml", tmp_path, corners=("tt_27", "ss_m40_1v08"))
    runs = judge.runs_of(committed_trial(), inputs)
    for run in runs:
        supplies = re.findall(r"(?m)^\.param vdd=(\S+)$", run.deck)
        assert supplies == (["1.08"] if run.key[1] == "ss_m40_1v08" else ["1.2"]), run.key
    # the supply bench draws less at 1.08 V than at 1.2 V at the same process
    chosen = [r for r in runs if r.key[2] == "supply"]
    with Pool(2) as pool:
        found = {o.key[1]: o.figures["idd_ua"] for o in pool.run(chosen)}
    assert found["ss_m40_1v08"] < found["tt_27"]


def test_dr12_a_5pf_load_reaches_the_decks_and_lowers_the_phase_margin(tmp_path):
    figures = {}
    for name, spec_path in (("2p", DEFAULT), ("5p", CASES / "load_5p.yaml")):
        inputs = inputs_for(spec_path, tmp_path / name, corners=("ff_m40",))
        runs = [r for r in judge.runs_of(committed_trial(), inputs) if r.key[2] == "loop"]
        (conditions,) = re.findall(r"(?m)^\.include (\S*conditions\.spice)$", runs[0].deck)
        figures[name] = read_conditions(conditions)["cload_pf"]
        with Pool(1) as pool:
            (outcome,) = pool.run(runs)
        assert outcome.ok, outcome.reason
        figures[name + "_pm"] = outcome.figures["pm_deg"]
    assert figures["2p"] == 2 and figures["5p"] == 5
    # the same netlist: a heavier load moves the output pole down, so the margin falls
    assert figures["5p_pm"] < figures["2p_pm"] - 5, figures


def test_the_stability_study_gives_each_point_its_load(tmp_path):
    base = (ROOT / "tests" / "cases" / "hand" / "conditions.spice").read_text()
    text = stability.point_conditions(base, stability.Point(0.5, 10.0, 0.0))
    assert ".param cload_pf=10\n" in text and ".param cload_pf=2\n" not in text
    with pytest.raises(NgspiceError, match="cload_pf"):
        stability.point_conditions(base.replace("cload_pf", "load_pf"), stability.Point(0.5, 10.0, 0.0))


# the model at each corner's own supply

def test_the_model_runs_each_corner_at_its_own_supply():
    spec = load_spec(CASES / "corner_1v32.yaml")
    sizing = two_stage.from_netlist(DESIGN / "two_stage.spice")
    prediction = two_stage.predict(sizing, spec, Tables(TABLES), Passives(TABLES / "passives.json"),
                                   mismatch.load(TABLES / "mismatch.json"))
    high, nominal = prediction.corners["ff_125_1v32"], prediction.corners["ff_125"]
    assert not [v for v in prediction.violations if "outside the swept range" in v]
    # XM6 takes the extra 0.12 V of supply across its drain
    assert high.ops["XM6"].vds == pytest.approx(nominal.ops["XM6"].vds + 0.12, abs=1e-9)
    assert high.figures["out_hi_v"] > nominal.figures["out_hi_v"] + 0.1
    assert reach.covered(spec, Tables(TABLES)) == []


def test_a_supply_past_the_tables_is_refused():
    spec = load_spec(CASES / "corner_1v5.yaml")
    found = reach.covered(spec, Tables(TABLES))
    assert found and all(line.startswith("corners.ff_125_1v5: a supply of 1.5 V is past") for line in found)


# refusals before the first trial

def cutline(*args):
    return subprocess.run([str(ROOT / "build" / "venv" / "bin" / "python"), "-m", "cutline", *args],
                          cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("case, says", [
    ("supply_1u", r"supply_current: the guarded budget of 1 uA is under the space's least supply"),
    ("corner_1v5", r"corners.ff_125_1v5: a supply of 1.5 V is past the tables"),
])
def test_a_spec_out_of_reach_is_refused_before_any_trial(tmp_path, case, says):
    done = cutline("size", f"tests/cases/specs/{case}.yaml", "--trials", "2", "--jobs", "2",
                   "--out", str(tmp_path))
    assert done.returncode == 1 and re.search(says, done.stderr), done.stdout + done.stderr
    assert not re.search(r"size: \d+/2 trials", done.stdout) and not list(tmp_path.rglob("study.db"))


def test_a_row_the_space_cannot_reach_is_refused_with_its_best(tmp_path):
    path = tmp_path / "gain_90.yaml"
    path.write_text(DEFAULT.read_text().replace("min: 60,   unit: dB}", "min: 90,   unit: dB}", 1))
    inputs = inputs_for(path, tmp_path / "out")
    found = reach.reach(inputs, jobs=2, count=2)
    assert not found.ok
    (line,) = [line for line in found.refused if line.startswith("dc_gain")]
    assert re.fullmatch(r"dc_gain: the model's best over 9 designs of the space is 6\d\.\d+ .* misses "
                        r"(91 \(limit 90, guard band 1\)|90.5 \(limit 90, guard band 0.5\))", line), line


def test_a_step_no_design_can_hold_is_refused_naming_device_corner_and_volts(tmp_path):
    # DR17: at 0.95 V the pair's drains have no 50 mV left at any corner
    path = tmp_path / "step_95.yaml"
    path.write_text(DEFAULT.read_text().replace("slew_step_v: [0.6, 0.75]", "slew_step_v: [0.6, 0.95]", 1))
    found = reach.reach(inputs_for(path, tmp_path / "out"), jobs=2, count=2)
    (line,) = [line for line in found.refused if line.startswith("headroom")]
    # either a figure that misses, or an operating point that leaves the tables, by name
    assert re.fullmatch(r"headroom: the model's best over 9 designs of the space is -?\d+\.?\d* "
                        r"\(worst corner \w+, XM\d at 0\.95 V, design '[\w ]+'\), which misses 55 "
                        r"\(limit 50, guard band 5\)|headroom: the model gave no figure .*; design '[\w ]+' "
                        r"at \w+, step end 0\.95 V: XM\d: V(DS|SB) .* is outside .*", line), line


@pytest.mark.parametrize("sense, first, second, want", [
    ("min", 61.0, 62.0, 62.0), ("min", 62.0, 61.0, 62.0),
    ("max", 20.0, 19.0, 19.0), ("max", 19.0, 20.0, 19.0),
])
def test_the_best_probe_in_both_orders(sense, first, second, want):
    held = None
    for value in (first, second):
        if reach.better(sense, value, held):
            held = (value,)
    assert held == (want,)


def test_a_failed_simulate_run_exits_non_zero(tmp_path):
    # a file where the loop bench's run folder goes makes that run fail
    blocked = tmp_path / "runs" / "tt_27" / "loop"
    blocked.parent.mkdir(parents=True)
    blocked.write_text("")
    done = cutline("model", "specs/two_stage.yaml", "--netlist", "tests/cases/hand/two_stage.spice",
                   "--simulate", str(tmp_path), "--jobs", "4")
    assert done.returncode == 1, done.stdout + done.stderr
    assert "runs failed" in done.stderr and "failed run: tt_27: loop" in done.stdout
