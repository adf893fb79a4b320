"""The Tian probe of loop.sp against open-loop L/C runs of the hand sizing at tt, 27 C."""

from pathlib import Path

import pytest

from conftest import swap_include
from cutline.ngspice import run_deck

ROOT = Path(__file__).resolve().parents[1]
LOOP = ROOT / "benches" / "two_stage" / "loop.sp"
CASES = ROOT / "tests" / "cases"
LC = {"lc_dc_gain_db": "dc_gain_db", "lc_ugf_mhz": "ugf_mhz", "lc_pm_deg": "pm_deg"}
HAND = CASES / "hand"


def on_hand(deck, folder):
    """A copy of deck in folder that includes the hand sizing, where these figures were measured."""
    text = swap_include(deck.read_text(), "two_stage.spice", HAND / "two_stage.spice")
    folder.mkdir(parents=True, exist_ok=True)
    text = swap_include(text, "bias.spice", HAND / "bias.spice")
    (folder / deck.name).write_text(swap_include(text, "conditions.spice", HAND / "conditions.spice"))
    return folder / deck.name


@pytest.fixture(scope="module")
def probe(tmp_path_factory):
    folder = tmp_path_factory.mktemp("probe")
    return run_deck(on_hand(LOOP, folder / "deck"), folder, want=["dc_gain_db", "ugf_mhz", "pm_deg"],
                    may_fail=["gm_db"], timeout_s=300)


def open_loop(deck, folder):
    figures = run_deck(on_hand(CASES / deck, folder / "deck"), folder, want=list(LC), timeout_s=300)
    return {LC[name]: figures[name] for name in LC}


def compare(probe, other, what):
    for name in LC.values():
        print(f"{name:11s} probe {probe[name]:10.4f}   {what} {other[name]:10.4f}")
    assert other["dc_gain_db"] == pytest.approx(probe["dc_gain_db"], abs=0.5)
    assert other["ugf_mhz"] == pytest.approx(probe["ugf_mhz"], rel=0.05)
    assert other["pm_deg"] == pytest.approx(probe["pm_deg"], abs=2.0)


# A listed miss in signoff/pending (tests:probe_vs_unloaded_lc), because loop_lc.sp leaves the inn
# pin's load (about 0.31 pF at 30 MHz) off out and reads PM 72.0 deg against the probe's 69.2 deg.
@pytest.mark.xfail(strict=True, reason="listed miss: the unloaded L/C run lacks the inn pin's load on out")
def test_probe_matches_open_loop_lc(probe, tmp_path):
    compare(probe, open_loop("loop_lc.sp", tmp_path), "L/C")


def test_probe_matches_open_loop_lc_with_inn_pin_load(probe, tmp_path):
    compare(probe, open_loop("loop_lc_replica.sp", tmp_path), "L/C+replica")
