"""The open-loop second check of psrr.sp and cmrr.sp."""

import math
import shutil
from pathlib import Path

import pytest

from conftest import case_parameters
from cutline.benchcheck.psrr_cmrr import OPEN_LOOP, checks, linear_ratio, rejection_db
from cutline.conditions import DesignFiles, conditions_text, corner_deck
from cutline.ngspice import NgspiceError, run_deck
from cutline.spec import load_spec

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "two_stage"
CASES = ROOT / "tests" / "cases" / "benches"
SPEC = ROOT / "specs" / "two_stage.yaml"
KINDS = {"psrr": "psrr_1k_db", "psrr_vss": "psrr_vss_1k_db", "cmrr": "cmrr_1k_db"}


def agrees(row):
    # about 1.4 dB either way, so a factor of 2 (6 dB) or a swapped sense falls outside
    return 0.85 <= row["ratio"] <= 1.18


def parameters(case):
    return case_parameters(CASES / f"{case}.spice")


def own_root(tmp_path, case, psrr=None, cmrr=None):
    """A project root whose two_stage is the case, with the benches as given or as committed."""
    root = tmp_path / "root"
    (root / "specs").mkdir(parents=True)
    shutil.copy(SPEC, root / "specs" / "two_stage.yaml")
    design = root / "designs" / "two_stage"
    design.mkdir(parents=True)
    shutil.copy(CASES / f"{case}.spice", design / "two_stage.spice")
    (design / "bias.spice").write_text(".param ibias_ua=10\n")
    (design / "conditions.spice").write_text(conditions_text(load_spec(SPEC), "two_stage"))
    (root / OPEN_LOOP).parent.mkdir(parents=True)
    shutil.copy(ROOT / OPEN_LOOP, root / OPEN_LOOP)
    (root / "benches" / "two_stage" / "psrr.sp").write_text(psrr or (BENCHES / "psrr.sp").read_text())
    (root / "benches" / "two_stage" / "cmrr.sp").write_text(cmrr or (BENCHES / "cmrr.sp").read_text())
    return root


# the committed design

def test_bench_and_second_agree_at_tt_27(tmp_path):
    rows = checks(ROOT, tmp_path)
    for row in rows:
        print(row)
    assert [row["kind"] for row in rows] == list(KINDS)
    for row in rows:
        assert row["figure"] == KINDS[row["kind"]]
        assert row["corner"] == "tt_27"
        assert row["how"]
        assert math.isfinite(row["bench"]) and math.isfinite(row["second"])
        assert row["ratio"] == pytest.approx(linear_ratio(row["bench"], row["second"]))
        assert agrees(row), row


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(ValueError, match="no corner"):
        checks(ROOT, tmp_path, "tt_99")


# the open-loop deck on behavioural cells

@pytest.mark.parametrize("case", ["psrr_vss_worse", "psrr_pole", "cmrr_66"])
def test_open_loop_gains_match_the_hand_values(tmp_path, case):
    p = parameters(case)
    conditions = tmp_path / "conditions.spice"
    conditions.write_text(conditions_text(load_spec(SPEC), "two_stage"))
    bias = tmp_path / "bias.spice"
    bias.write_text(".param ibias_ua=10\n")
    corner = {c.name: c for c in load_spec(SPEC).judged}["tt_27"]
    deck = tmp_path / OPEN_LOOP.name
    files = DesignFiles(CASES / f"{case}.spice", bias, conditions)
    deck.write_text(corner_deck((ROOT / OPEN_LOOP).read_text(), files, "two_stage", corner))
    gains = run_deck(deck, tmp_path / "run", want=("adm_1k", "acm_1k", "avdd_1k", "avss_1k"), timeout_s=120)
    hand = {"adm_1k": abs(p["ad"] / (1 + 1j * 1e3 / p["fp"])), "acm_1k": abs(p["acm"]),
            "avdd_1k": abs(p["add"]), "avss_1k": abs(p["ass"])}
    for name, value in hand.items():
        assert gains[name] == pytest.approx(value, rel=1e-4), name


def test_behavioural_cell_agrees(tmp_path):
    rows = checks(own_root(tmp_path, "psrr_vdd_worse"), tmp_path / "out")
    assert all(agrees(row) for row in rows)


# benches broken on purpose, which the second check must flag

PSRR_TEXT = (BENCHES / "psrr.sp").read_text()
CMRR_TEXT = (BENCHES / "cmrr.sp").read_text()
RAILS = "let d = {$run2}.leak\nlet s = leak_vss\n"
BROKEN = {
    "rails swapped": (("psrr", "psrr_vss"), PSRR_TEXT.replace(RAILS, "let d = leak_vss\nlet s = {$run2}.leak\n"), None),
    "psrr halved": (("psrr",), PSRR_TEXT.replace("db(a[0] / d[0])", "db(a[0] / d[0] / 2)"), None),
    "cmrr inverted": (("cmrr",), None, CMRR_TEXT.replace("db(rejection)", "db(1 / rejection)")),
}


@pytest.mark.parametrize("broken", list(BROKEN))
def test_broken_bench_is_flagged(tmp_path, broken):
    kinds, psrr, cmrr = BROKEN[broken]
    assert (psrr or cmrr) not in (PSRR_TEXT, CMRR_TEXT), "the break must change the bench"
    rows = {row["kind"]: row for row in checks(own_root(tmp_path, "psrr_vdd_worse", psrr, cmrr), tmp_path / "out")}
    for kind, row in rows.items():
        assert agrees(row) == (kind not in kinds), row


def test_failed_run_raises(tmp_path):
    with pytest.raises(NgspiceError, match="failed"):
        checks(own_root(tmp_path, "psrr_dead"), tmp_path / "out")


# helpers

def test_rejection_and_ratio():
    assert rejection_db(1000, 1) == pytest.approx(60.0)
    assert rejection_db(1, 1000) == pytest.approx(-60.0)
    assert linear_ratio(66.0206, 60.0) == pytest.approx(2.0, rel=1e-5)
    assert linear_ratio(60.0, 60.0) == 1.0


@pytest.mark.parametrize("signal, leak", [("1000", 1), (1000, None), (math.nan, 1), (1000, math.inf),
                                          (1000, 0), (-1000, 1), (True, 1)])
def test_rejection_of_garbled_gains_fails(signal, leak):
    with pytest.raises(ValueError):
        rejection_db(signal, leak)


@pytest.mark.parametrize("bench, second", [("59.9 dB", 60.0), (59.9, None), (math.nan, 60.0), (59.9, -math.inf)])
def test_ratio_of_garbled_figures_fails(bench, second):
    with pytest.raises(ValueError):
        linear_ratio(bench, second)
