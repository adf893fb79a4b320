"""loop_ends.sp: the loop gain at both ends of the input range."""

import math
import re
from pathlib import Path

import pytest

from conftest import case_parameters, swap_include
from cutline.conditions import conditions_text
from cutline.ngspice import NgspiceError, run_deck
from cutline.spec import load_spec

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "two_stage"
CASES = ROOT / "tests" / "cases"
DESIGN = ROOT / "designs" / "two_stage"
CL = 2e-12  # F, the default spec's load
ENDS = ("dc_gain_lo_db", "dc_gain_hi_db", "dc_gain_db", "ugf_lo_mhz", "ugf_hi_mhz")


def conditions(tmp_path, vcm_v=None, drop=None):
    text = conditions_text(load_spec(ROOT / "specs" / "two_stage.yaml"), "two_stage")
    if vcm_v is not None:
        text = re.sub(r"(?m)^\.param vcm_v=.*$", f".param vcm_v={vcm_v}", text)
    if drop is not None:
        text = re.sub(rf"(?m)^\.param {drop}=.*\n", "", text)
    path = tmp_path / f"conditions_{vcm_v}_{drop}.spice"
    path.write_text(text)
    return path


def run(bench, netlist, tmp_path, cond, want, bias=None):
    deck = swap_include((BENCHES / f"{bench}.sp").read_text(), "two_stage.spice", netlist)
    deck = swap_include(deck, "conditions.spice", cond)
    if bias is not None:
        deck = swap_include(deck, "bias.spice", bias)
    folder = tmp_path / f"{bench}_{cond.stem}"
    folder.mkdir()
    (folder / f"{bench}.sp").write_text(deck)
    return run_deck(folder / f"{bench}.sp", folder / "run", want=want, timeout_s=120)


@pytest.mark.parametrize("case, worse", [("ends_falling", "hi"), ("ends_rising", "lo")])
def test_the_lesser_end_is_the_figure_in_either_order(tmp_path, case, worse):
    p = case_parameters(CASES / f"{case}.spice")
    got = run("loop_ends", CASES / f"{case}.spice", tmp_path, conditions(tmp_path), ENDS)
    hand = {end: 20 * math.log10(p["gm"] * p[f"r_{end}"]) for end in ("lo", "hi")}
    assert got["dc_gain_lo_db"] == pytest.approx(hand["lo"], abs=0.05)
    assert got["dc_gain_hi_db"] == pytest.approx(hand["hi"], abs=0.05)
    assert abs(hand["lo"] - hand["hi"]) == pytest.approx(10, abs=0.01)
    assert got["dc_gain_db"] == pytest.approx(hand[worse], abs=0.05)
    # one pole at 1 / (2 pi R CL): the crossing is gm / (2 pi CL) = 7.96 MHz at either end
    for end in ("lo", "hi"):
        assert got[f"ugf_{end}_mhz"] == pytest.approx(p["gm"] / (2 * math.pi * CL) / 1e6, rel=0.01)


def test_each_end_equals_loop_sp_with_its_input_there(tmp_path):
    # a second simulation: loop.sp on the committed design with vcm_v moved to each end
    netlist, bias = DESIGN / "two_stage.spice", DESIGN / "bias.spice"
    got = run("loop_ends", netlist, tmp_path, conditions(tmp_path), ENDS, bias)
    for end, vin in (("lo", 0.6), ("hi", 0.75)):
        loop = run("loop", netlist, tmp_path, conditions(tmp_path, vcm_v=vin), ("dc_gain_db", "ugf_mhz"), bias)
        assert got[f"dc_gain_{end}_db"] == pytest.approx(loop["dc_gain_db"], abs=1e-3)
        assert got[f"ugf_{end}_mhz"] == pytest.approx(loop["ugf_mhz"], rel=1e-4)


def test_a_missing_end_fails(tmp_path):
    with pytest.raises(NgspiceError):
        run("loop_ends", CASES / "ends_falling.spice", tmp_path, conditions(tmp_path, drop="step_hi_v"), ENDS)
