"""supply.sp and offset.sp on behavioural cells of known current and offset."""

from pathlib import Path

import pytest

from conftest import swap_include
from cutline.ngspice import NgspiceError, run_deck

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "two_stage"
CASES = ROOT / "tests" / "cases"


def measure(bench, case, tmp_path, want, bias=None):
    """Run the bench with the case in place of the netlist and, if given, bias for the bias file."""
    deck = swap_include((BENCHES / f"{bench}.sp").read_text(), "two_stage.spice", CASES / f"{case}.spice")
    deck = swap_include(deck, "conditions.spice", CASES / "hand" / "conditions.spice")
    if bias:
        deck = swap_include(deck, "bias.spice", CASES / f"{bias}.spice")
    (tmp_path / f"{bench}.sp").write_text(deck)
    return run_deck(tmp_path / f"{bench}.sp", tmp_path / "run", want=want, timeout_s=120)


def test_supply_counts_the_bias_current(tmp_path):
    got = measure("supply", "supply_110u", tmp_path, ["idd_ua"], bias="hand/bias")
    # 1.2 V / 12 kohm = 100 uA in the cell, plus the bench's 10 uA bias current fed from vdd
    assert got["idd_ua"] == pytest.approx(110.0, rel=1e-3)


@pytest.mark.parametrize("case, bias", [("supply_110u", "bias_in_5u"), ("supply_110u_pbias", "bias_out_5u")])
def test_supply_follows_the_bias_file_in_both_directions(tmp_path, case, bias):
    # 100 uA in the cell plus 5 uA of bias, which reaches the 1.2 V source either way
    got = measure("supply", case, tmp_path, ["idd_ua"], bias=bias)
    assert got["idd_ua"] == pytest.approx(105.0, rel=1e-3)


@pytest.mark.parametrize("case, vos", [("offset_p3m", 3e-3), ("offset_m3m", -3e-3)])
def test_offset_is_signed(tmp_path, case, vos):
    got = measure("offset", case, tmp_path, ["vos_mv"])
    a0, vinp = 1e5, 0.6
    hand_mv = (a0 * vos - vinp) / (1 + a0) * 1e3
    assert got["vos_mv"] == pytest.approx(hand_mv, abs=1e-3)
    assert (got["vos_mv"] > 0) == (vos > 0)


@pytest.mark.parametrize("bench, want", [("supply", "idd_ua"), ("offset", "vos_mv")])
def test_missing_cell_fails(tmp_path, bench, want):
    # ngspice cannot open the include of a missing case file, and the run must fail
    with pytest.raises(NgspiceError):
        measure(bench, "no_such_case", tmp_path, [want])
