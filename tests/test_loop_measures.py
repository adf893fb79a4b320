"""The loop.sp measures on behavioural loops of known loop gain."""

import math
from pathlib import Path

import pytest

from conftest import case_parameters, swap_include
from cutline.conditions import conditions_text, read_conditions
from cutline.ngspice import NgspiceError, run_deck
from cutline.spec import load_spec

ROOT = Path(__file__).resolve().parents[1]
LOOP = ROOT / "benches" / "two_stage" / "loop.sp"
CASES = ROOT / "tests" / "cases"
CL = 2e-12  # F, the default spec's load

# case -> (sign of the DC loop gain, poles, zeros), output pole left out
SHAPES = {
    "pm60": lambda p: (1, [p["fp1"], p["fp2"]], []),
    "pm55p3": lambda p: (1, [p["fp1"], p["fp2"]], []),
    "pm54p7": lambda p: (1, [p["fp1"], p["fp2"]], []),
    "pm_m10": lambda p: (1, [p["fp1"], p["fp2"], p["fp2"]], []),
    "three_cross": lambda p: (1, [p["fp1"], p["fp2"], p["fp3"], p["fp4"]], [p["fz1"], p["fz2"]]),
    "positive": lambda p: (-1, [p["fp1"], p["fp2"]], []),
    "one_pole": lambda p: (1, [], []),
    "top_decade": lambda p: (1, [p["fp1"], p["fp2"]], []),
}


def parameters(case):
    return case_parameters(CASES / f"{case}.spice")


def expected(case):
    """The case's figures from its parameters, with every 0 dB crossing in Hz."""
    p = parameters(case)
    sign, poles, zeros = SHAPES[case](p)
    poles = poles + [1 / (2 * math.pi * p["ro"] * CL)]

    def gain(f):
        t = complex(sign * p["a0"])
        for pole in poles:
            t /= 1 + 1j * f / pole
        for zero in zeros:
            t *= 1 + 1j * f / zero
        return t

    # a sum of arctangents, never wrapped
    def phase(f):
        turn = 0 if sign > 0 else -180
        return turn - sum(math.degrees(math.atan(f / x)) for x in poles) + sum(math.degrees(math.atan(f / x)) for x in zeros)

    # bisect each sign change on a grid of 200 points a decade, 1 Hz to 10 GHz
    def roots(fun):
        grid = [10 ** (k / 200) for k in range(2001)]
        found = []
        for lo, hi in zip(grid, grid[1:]):
            if (fun(lo) >= 0) != (fun(hi) >= 0):
                for _ in range(100):
                    mid = math.sqrt(lo * hi)
                    lo, hi = (mid, hi) if (fun(mid) >= 0) == (fun(lo) >= 0) else (lo, mid)
                found.append(math.sqrt(lo * hi))
        return found

    crossings = roots(lambda f: abs(gain(f)) - 1)
    lags = roots(lambda f: phase(f) + 180)
    figures = {"dc_gain_db": 20 * math.log10(abs(gain(1.0))), "crossings": crossings,
               "ugf_mhz": crossings[-1] / 1e6, "pm_deg": 180 + phase(crossings[-1])}
    if lags:
        figures["gm_db"] = -20 * math.log10(abs(gain(lags[0])))
        figures["gm_bound"] = 0.0
    else:
        figures["gm_db"] = -20 * math.log10(abs(gain(1e10)))
        figures["gm_bound"] = 1.0
    figures["lags"] = lags
    return figures


def measure(case, tmp_path, want=("dc_gain_db", "ugf_mhz", "pm_deg")):
    """Run loop.sp with the case in place of the netlist."""
    conditions = tmp_path / "conditions.spice"
    conditions.write_text(conditions_text(load_spec(ROOT / "specs" / "two_stage.yaml"), "two_stage"))
    assert read_conditions(conditions)["cload_pf"] * 1e-12 == CL, "the cases take the default 2 pF load"
    deck = swap_include(LOOP.read_text(), "two_stage.spice", CASES / f"{case}.spice")
    deck = swap_include(deck, "conditions.spice", conditions)
    (tmp_path / "loop.sp").write_text(deck)
    return run_deck(tmp_path / "loop.sp", tmp_path / "run", want=want, timeout_s=120)


def show(case, got, hand):
    print(f"{case}: measured", {k: round(v, 4) for k, v in got.items()},
          "hand", {k: (round(v, 4) if isinstance(v, float) else [round(x / 1e6, 4) for x in v]) for k, v in hand.items()})


def test_pm60_reads_60_deg_and_its_dc_gain(tmp_path):
    got, hand = measure("pm60", tmp_path, want=("dc_gain_db", "ugf_mhz", "pm_deg", "gm_db")), expected("pm60")
    show("pm60", got, hand)
    assert got["dc_gain_db"] == pytest.approx(60.0, abs=0.1)  # 20 log10(a0), a0 = 1000
    assert got["dc_gain_db"] == pytest.approx(hand["dc_gain_db"], abs=0.01)
    assert got["pm_deg"] == pytest.approx(60.0, abs=1.0)
    assert got["pm_deg"] == pytest.approx(hand["pm_deg"], abs=0.1)
    assert got["ugf_mhz"] == pytest.approx(hand["ugf_mhz"], rel=0.002)
    assert got["gm_db"] == pytest.approx(hand["gm_db"], abs=0.1)


def test_pm_minus_10_prints_negative(tmp_path):
    got, hand = measure("pm_m10", tmp_path, want=("dc_gain_db", "ugf_mhz", "pm_deg", "gm_db")), expected("pm_m10")
    show("pm_m10", got, hand)
    assert hand["pm_deg"] == pytest.approx(-10.0, abs=0.1)
    assert got["pm_deg"] < 0
    assert got["pm_deg"] == pytest.approx(hand["pm_deg"], abs=0.1)
    assert got["ugf_mhz"] == pytest.approx(hand["ugf_mhz"], rel=0.002)
    # the phase reaches -180 deg below the crossing, where |T| > 1
    assert got["gm_db"] < 0 and got["gm_db"] == pytest.approx(hand["gm_db"], abs=0.1)


def test_three_crossings_read_at_the_last(tmp_path):
    got, hand = measure("three_cross", tmp_path), expected("three_cross")
    show("three_cross", got, hand)
    assert len(hand["crossings"]) == 3
    assert got["ugf_mhz"] == pytest.approx(hand["crossings"][-1] / 1e6, rel=0.002)
    assert got["ugf_mhz"] > 10 * hand["crossings"][1] / 1e6
    assert got["pm_deg"] == pytest.approx(hand["pm_deg"], abs=0.1)
    assert got["gm_db"] == pytest.approx(hand["gm_db"], abs=0.1)


@pytest.mark.parametrize("case, above", [("pm55p3", True), ("pm54p7", False)])
def test_phase_margin_either_side_of_55_deg(tmp_path, case, above):
    got, hand = measure(case, tmp_path), expected(case)
    show(case, got, hand)
    assert (hand["pm_deg"] > 55) == above
    assert (got["pm_deg"] > 55) == above
    assert got["pm_deg"] == pytest.approx(hand["pm_deg"], abs=0.1)


def test_positive_feedback_gives_negative_pm(tmp_path):
    got, hand = measure("positive", tmp_path), expected("positive")
    show("positive", got, hand)
    assert got["pm_deg"] < 0
    assert got["pm_deg"] == pytest.approx(hand["pm_deg"], abs=0.1)
    assert got["ugf_mhz"] == pytest.approx(hand["ugf_mhz"], rel=0.002)


@pytest.mark.parametrize("case", ["below", "rising"])
def test_no_downward_last_crossing_fails(tmp_path, case):
    with pytest.raises(NgspiceError, match="failed"):
        measure(case, tmp_path)
    log = (tmp_path / "run" / "run.log").read_text()
    assert "ugf_mhz = failed" in log and "pm_deg = failed" in log


def test_no_minus_180_crossing_prints_a_bound(tmp_path):
    # the positive-feedback loop starts below -180 deg and never crosses it
    got, hand = measure("positive", tmp_path, want=("gm_db", "gm_bound")), expected("positive")
    assert not hand["lags"] and got["gm_bound"] == 1
    assert got["gm_db"] == pytest.approx(hand["gm_db"], abs=0.1)


def test_one_pole_block_reads_its_attenuation_as_a_bound(tmp_path):
    got, hand = measure("one_pole", tmp_path, want=("dc_gain_db", "ugf_mhz", "pm_deg", "gm_db", "gm_bound")), \
        expected("one_pole")
    show("one_pole", got, hand)
    assert got["dc_gain_db"] == pytest.approx(20 * math.log10(38), abs=0.01)
    # gm / (2 pi cl) = 7.96 MHz, and |T| = gm / (2 pi f cl) at 10 GHz, 62.0 dB down
    assert got["ugf_mhz"] == pytest.approx(7.96, rel=0.01)
    assert got["pm_deg"] == pytest.approx(hand["pm_deg"], abs=0.1)
    assert got["gm_bound"] == 1
    assert got["gm_db"] == pytest.approx(-20 * math.log10(100e-6 / (2 * math.pi * 1e10 * CL)), abs=0.05)
    assert got["gm_db"] == pytest.approx(hand["gm_db"], abs=0.05)


def test_crossing_in_the_top_decade_is_a_margin_not_a_bound(tmp_path):
    got, hand = measure("top_decade", tmp_path, want=("gm_db", "gm_bound")), expected("top_decade")
    show("top_decade", got, hand)
    assert len(hand["lags"]) == 1 and 1e9 < hand["lags"][0] < 1e10
    assert got["gm_bound"] == 0
    assert got["gm_db"] == pytest.approx(hand["gm_db"], abs=0.1)


def test_the_model_reads_the_same_bound():
    from cutline.models.common import FREQ, loop_figures
    one_pole = 38 / (1 + 1j * FREQ / (1 / (2 * math.pi * 380e3 * CL)))
    found = loop_figures(FREQ, one_pole)
    assert found["gm_bound"] == 1
    assert found["gm_db"] == pytest.approx(-20 * math.log10(abs(one_pole[-1])), abs=1e-9)
    three_poles = one_pole / (1 + 1j * FREQ / 1e8) ** 2
    crossed = loop_figures(FREQ, three_poles)
    assert crossed["gm_bound"] == 0 and crossed["gm_db"] < found["gm_db"]
